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
     - lock and loop benches at every corner; model bench, whose model holds the same two steps and agrees with the transistors' lock within 0.047, 0.085 and 0.071 percent at tt, ss and ff (signoff sim of bench model on commit 2cadeac)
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

Review of the corners and the drawn core
----------------------------------------

The design with 13 of 23 items met in CI was read netlist by netlist against its own recorded runs, with one DC run of the integrator's offset against supply. The fixes marked planned belong to the work that follows the lock bench and the controller.

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Lock error at ff_1v32_125C is -1.93 percent. The centre segment's drive edges arrive 7.3 ns after its chopper edges, because p0 and p180 carry the seven-finger drive inverter and a strobe NAND while p90 and p270 carry one chopper inverter. The OTA's systematic offset (2.2 mV) drives current into the buffer's differential output resistance of 0.16 to 0.5 MOhm.
     - breaks lock_error_corners
     - Built: cascoded class-A sources in keet_cb with a fixed common-mode reference (cb_output_resistance, 85.7, 42.0 and 51.2 MOhm at tt, ss and ff, bench cb in the CI rehearsal of commit c3bcfc3). Not built: equal loads on the eight phase lines (two attempts, pending row lock_skew) and an OTA sink for zero systematic offset (two attempts, pending row integrator_offset).
     - lock_error_corners (bench lock): -0.284, -0.147 and -1.061 percent at tt, ss and ff in the CI rehearsal of commit c3bcfc3, met; the skew bench and the held and integrator-loaded detector zeros are not in CI (pending rows lock_skew and integrator_detector_zero)
   * - D2
     - The mismatch bench held op and on with sources, so the OTA's random offset never entered lock_error_sigma. With a 4u/1u input pair the offset sigma is about 2.6 mV (estimate), about 0.48 percent of lock-error sigma.
     - false pass of a binding row
     - The mismatch bench loads the detector with keet_ota, whose out is reset to the loop's control level for the first drive period. The cascode of D1 cuts the term (built).
     - lock_error_sigma (bench mismatch, 30 samples): 0.243 percent in the CI rehearsal of commit c3bcfc3, met
   * - D3
     - supply_sensitivity was not run, because the locked row gave no reason for a bench that sets its own supply. The supply deck also started every supply from vctrl = 0.6 V and averaged over 40 to 60 us, before the loop had settled and over less than one ringing cycle.
     - the main figure unmeasured
     - The locked row carries the reason. The deck holds 1.08, 1.20 and 1.32 V in turn in one run, so each level starts from the lock of the one before, and averages over 24 whole drive periods (three ringing cycles) with the spread printed beside each.
     - supply_sensitivity at every corner in CI (bench supply): 0.079, 0.065 and 0.197 percent at tt, ss and ff in the CI rehearsal of commit abe57b0, met
   * - D4
     - Ripple shift is 1.07 percent at tt. The 8 um divider's edges take 55 to 94 ns, and 25 mV of ripple moves each by 2 to 4 ns, which keeps the loop's ringing mode going. The 20 us window read a phase of that wander.
     - breaks ripple_shift
     - Windows of 24 drive periods, clean and with ripple, in one run (built), and a loop gain of 0.3 a drive period (built). Faster phase edges or a filtered divider supply with the skew fix of D1 (not built, pending row ripple_path).
     - ripple_shift at every corner in CI (bench ripple): 0.207, 0.084 and 0.043 percent in the CI rehearsal of commit c3bcfc3, pending at tt after three attempts
   * - D5
     - Settling could not be judged on the co-simulated deck, whose drive-period frequency carries 0.34 percent of numerical jitter at reltol 1e-3. The gain per drive period of 0.59 also leaves the sampled loop ringing for about eight drive periods.
     - settling unmeasured
     - The lock bench runs the whole IP without the controller from a 10 us supply ramp at reltol 1e-4, and the lock-error rows and settling read it. The gain per drive period from a z-domain model of the sampled loop (doc/loop_dynamics.rst), 0.2 to 0.35 with Cint of 20 pF (built, project row loop_gain).
     - settling, lock_error_typical and lock_error_corners (bench lock), with the in-window spread printed: settling 87.4, 136.9 and 57.3 us at tt, ss and ff in the CI rehearsal of commit c3bcfc3, met
   * - D6
     - The lock-error rows are judged with the bridge as a lumped view (+1.03 percent centre) while the drawn bridge sits at +0.38 percent extracted.
     - the extracted-core condition unmet
     - Built: four rhigh units a segment in the same pattern (extracted centre +0.22 percent). Not built: the layout key in signoff/keet.toml, because the extracted bridge doubled the lock bench's CPU (31.9 against 17.0 minutes at tt, signoff sim of bench lock, doc/failures.rst, 'Bridge redrawn with four units a segment').
     - pending row extracted_loop
   * - D7
     - The bias start-up figure clamps a negative time to zero, so a reference that never starts prints 0 us, a pass.
     - a check that cannot fail
     - The bias bench prints the reference current at the end of its run, and the project row bias_current holds it at 0.4 uA or more.
     - bias_current (bench bias, both ramps, every corner): 1.43, 0.82 and 3.10 uA in the CI rehearsal of commit abe57b0, met
   * - D8
     - The buffer's common-mode sense joins op and on in one pair, so it follows the higher node once they split, and nothing restores the lower one.
     - start-up hazard
     - Built: two sense pairs, op and on each against a fixed reference, summed.
     - lock bench from the supply ramp at every corner (settled at all three in the CI rehearsal of commit c3bcfc3)
   * - D9
     - The open-loop detector benches feed ck with 1 ns edges where the VCO's own take 4 to 18 ns, and hold op and on at 0.82 V where the loop sits at 1.01 V at ff.
     - benches off the operating point
     - Built in the loopgain bench: ck through a copy of the VCO's output stage. Not built: op and on at the common-mode reference, and the mismatch bench's ck (pending row bench_operating_point).
     - loopgain and mismatch benches
   * - D10
     - The measurement tests passed with the ripple shift doubled and its runs swapped, and with settle_us doubled.
     - tests that cannot catch a factor of 2
     - Known-answer tests of the lock, supply and ripple post steps on synthetic runs, with unequal levels in both orders and tolerances that fail a doubled shift, swapped runs or a doubled settling time.
     - pytest (tests/test_measure.py, 39 cases); each of a doubled shift, swapped runs and a doubled settle_us planted in a scratch copy of measure/post.py failed two or three of them

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 12 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The supply figure was named "supply sensitivity, 1.08 to 1.32 V", which reads as the whole movement over that range.
     - misleads a supply budget
     - Named as the largest shift from 1.20 V, with the movement beside it.
     - bench supply
