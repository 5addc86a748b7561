Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by reading and small calculations, and ran no circuit simulation. Each finding below was checked against the kit's model files and the plan's own numbers, and the plan was changed as the fix column says. The last column names the bench or run of this project that covers the finding, and whether it runs yet.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 5:7:5 detector weights were transistor width ratios. An outer common-gate slice at 1.76 uA and a gm/Id of 25 /V has a current-split sigma of 4.4 percent, and the commutation swaps sides rather than paths, so the error is not chopped. Lock-error sigma comes out at 1.2 to 2.4 percent.
     - breaks lock_error_sigma
     - The shunt rhigh is split into 459, 328 and 459 kOhm segments, each into its own common-gate slice and commutator, so rhigh sets the weights.
     - keet_bridge and keet_cb as built; mismatch bench (30 seeds, clocks running)
   * - R2
     - The class-A sources and the common-mode loop sat on op and on, after the commutator. A 6 uA source pair mismatched by 0.16 to 0.6 percent gives 14 to 38 nA of DC offset, that is 1.3 to 3.5 percent of lock error.
     - breaks lock_error_sigma
     - The sources and the common-mode loop sit on the common-gate drains ahead of the switches, so every source mismatch is chopped.
     - keet_cb as built; mismatch bench
   * - R3
     - A hold strobe made of divider phases is at least 45 degrees wide. vctrl follows the 0.12 V integrator ripple during it and shifts the lock by -0.5 to -1.6 percent, which an ideal-sampler model misses.
     - breaks model_agreement, costs corner lock error
     - Two-step hold: the integrator output is sampled onto a small capacitor while vctrl is held, then transferred. The model holds the same two steps.
     - lock and loop benches at every corner; model bench (not built yet)
   * - R4
     - The drive inverters' output resistance follows 1/(vdd - Vt). At 1 percent of its segment it moves the lock by -0.10 to -0.17 percent between 1.08 and 1.32 V.
     - can break supply_sensitivity at ff
     - Output resistance at most 0.1 percent of its segment at ff, 125 C and 1.08 V, and the term is in the supply budget.
     - supply_sensitivity at every corner in CI (bench supply, which sets 1.08, 1.20 and 1.32 V itself)
   * - R5
     - The VCO range covered only paired corners. ss MOS with bcs passives at 125 C needs 1.93 MHz, ff MOS with wcs passives at -35 C needs 536 kHz, and the loop would stick at a rail.
     - breaks the loop at a crossing
     - The VCO floor and gain currents come from a current through rhigh, so the free-running frequency follows rhigh.
     - vco_range_low and vco_range_high at both temperature ends of every corner in CI; the vco bench at the crossings outside CI (doc/crossings.rst)
   * - R6
     - A plain transmission-gate hold switch hardly conducts near mid-rail at ss, 1.08 V and -35 C, because Vtn + abs(Vtp) is near the supply. The loop would ring and settle in more than 1 ms.
     - breaks settling at ss
     - Hold switches that conduct over the whole vctrl range.
     - ota bench hold case (hold_settle_us); settling row at ss (bench lock)
   * - R7
     - The VCO range rows were to be measured at the OTA output limits, but the integrator carries about 0.12 V of ripple, so a lock near a range end clips the OTA while the rows still pass.
     - gives false assurance
     - The range rows are measured at vctrl = 0.3 V and vdd - 0.3 V, inside the OTA swing of 0.15 V to vdd - 0.15 V. The loop bench prints the OTA output extremes.
     - vco bench; loop bench (ota_out_min_v, ota_out_max_v)
   * - R8
     - A 1.2 ms loop deck takes about twice as long at the fast corner as at typical, and a 1.2 ms ripple deck would pass the 30-minute run limit.
     - misses the CI aim
     - Only the loop deck is long. The loop deck runs at reltol 1e-3 with trapezoidal integration and xtrtol 5, because ngspice lowers trtol to 1 for a circuit with an XSPICE device. The lock deck runs without the controller at reltol 1e-4. The supply and ripple decks start near the lock point and average over windows of 24 drive periods (three ringing cycles), because a 20 us window read a phase of the loop's wander under ripple.
     - CI time and the loop deck's CPU time at each corner, in the README
   * - R9
     - rhigh's body capacitance lowers the .ac zero-phase frequency by about 4 percent at 2 um width, which eats the VCO's low margin if the VCO is sized to the ideal table.
     - costs margin
     - Every f0 comes from .ac of the drawn sizes, and the typical centre stays within 2 percent of 236 kHz.
     - loop, vco and loopgain benches print f0_khz from .ac; bridge_centre row
   * - R10
     - 42 pF of cap_cmim and 2.8 MOhm of rhigh alone fill a 0.04 mm2 area budget.
     - costs margin
     - Area budget 0.07 mm2.
     - the drawn blocks' areas from signoff run of their configurations (keet_bridge 27,832 um2, keet_cb 3,182 um2 with a goal of 4,000 um2)

Second review of the plan
-------------------------

A second reading of the plan and the specification found two more cases. Nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The handshake between the controller and its user is undefined, and only rtc is synchronised. With the VCO at 600 kHz, a 1 us start pulse from a host on another clock can be missed, a host that holds start and polls done reads the old count, a one-clock done pulse is missed by a host sampling on the RTC, and a change of fine during a gate leaves the gate length undefined.
     - breaks the function for a real host
     - Four-phase handshake: start stays high until done rises, done and count hold until start falls, and a new start waits for done low. start is synchronised, and fine is latched when start is accepted.
     - logic_bench and logic_reset (bench logic, Icarus, with a host clock unrelated to the VCO)
   * - S2
     - The rule that rhigh be at least 2 um wide for matching contradicts the rule that the typical centre stay within 2 percent of 236 kHz. At 2 um the bridge centres near 222 kHz with 5 pF, and every row passes because lock error and VCO range are measured against the bridge's own .ac.
     - costs the centre, hidden by the other rows
     - One segment width of 0.9 um, with the mismatch recomputed (0.107 percent of f0 sigma by hand and 0.107 percent over 30 seeds of .ac of the units, against 0.11 percent in the budget).
     - bridge_centre row (bench bridge, typical, before layout and after extraction)

Review of the first cut
-----------------------

The first cut was read cell by cell, and the cases below were run on it with the kit's models as signoff loads them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - keet_div alone with a 943 kHz pulse clock stops with 'timestep too small' at 183 us with 0.13 um devices, and runs 400 us at every corner with 0.5 um devices. The vco bench still stops at ss and at tt 125 C with 0.5 um devices.
     - blocks every transient row
     - No minimum-length device in the IP. The clamp, used as a diagnostic, showed that a 2 ns ck edge switched the whole divider inside one time step, so the VCO's ck driver is now 4 um long (edges of 4 to 18 ns). The loop deck runs at reltol 1e-3 with trapezoidal integration. It then stopped at ss after 33.8 us on the divider's master latch, so the divider's logic devices are 8 um long (a W/L four times smaller than at 2 um, and about a quarter of the current in its inner nodes).
     - every transient bench at every corner in CI
   * - C2
     - The clamped loop at tt wandered between 356 and 653 kHz with about 1 uA into Cint and the OTA at a rail, which fits a gain per drive period far above 2 or a wrong sign.
     - breaks the loop
     - Detector gain and sign and VCO gain measured open-loop. At tt Kd is +1.10 uA and the gain per drive period 0.63. With the 0.5 um devices the loop locks.
     - detector_sign and loop_gain rows (bench loopgain) at every corner; loop bench
   * - C3
     - The lock-error reference was the bridge loaded by the real drive and buffer (241.4 kHz), which hides the buffer's own phase error.
     - false assurance
     - f0 from keet_bridge_reference, the bridge with its drive and every buffer input held by a source.
     - loop, vco and loopgain benches; bridge_centre row
   * - C4
     - The bridge capacitors were 4.59 pF where 5 pF is specified, to offset rhigh's body capacitance at 2 um.
     - departs from the specification
     - 5 pF and 0.9 um segments. The drawn bridge puts each half segment in an n-well tied to its port, so the centre is +0.95 percent with the units on the schematic and +0.38 percent extracted at typical.
     - bridge_centre row; bridge_centre_extracted row of signoff/keet_bridge.toml
   * - C5
     - The cb bench read a negative input resistance at ff (-279 and -122 ohm).
     - unexplained figure
     - The probe was wrong (it drove the whole bridge, so the other inputs' currents came back through op, on and the common-mode loop). Each input is now driven alone, and reads 202 to 376 ohm at every corner.
     - cb bench (rin_ohm, rin_middle_ohm)
