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
     - loop bench at every corner; model bench (not built yet)
   * - R4
     - The drive inverters' output resistance follows 1/(vdd - Vt). At 1 percent of its segment it moves the lock by -0.10 to -0.17 percent between 1.08 and 1.32 V.
     - can break supply_sensitivity at ff
     - Output resistance at most 0.1 percent of its segment at ff, 125 C and 1.08 V, and the term is in the supply budget.
     - supply bench at every corner; the drive's DC output-resistance run of its first cut
   * - R5
     - The VCO range covered only paired corners. ss MOS with bcs passives at 125 C needs 1.93 MHz, ff MOS with wcs passives at -35 C needs 536 kHz, and the loop would stick at a rail.
     - breaks the loop at a crossing
     - The VCO floor and gain currents come from a current through rhigh, so the free-running frequency follows rhigh.
     - vco bench at both temperature ends of every corner; the crossing runs outside CI (not run yet)
   * - R6
     - A plain transmission-gate hold switch hardly conducts near mid-rail at ss, 1.08 V and -35 C, because Vtn + abs(Vtp) is near the supply. The loop would ring and settle in more than 1 ms.
     - breaks settling at ss
     - Hold switches that conduct over the whole vctrl range.
     - ota bench hold case (hold_settle_us); loop bench settling at ss
   * - R7
     - The VCO range rows were to be measured at the OTA output limits, but the integrator carries about 0.12 V of ripple, so a lock near a range end clips the OTA while the rows still pass.
     - gives false assurance
     - The range rows are measured at vctrl = 0.3 V and vdd - 0.3 V, inside the OTA swing of 0.15 V to vdd - 0.15 V. The loop bench prints the OTA output extremes.
     - vco bench; loop bench (ota_out_min_v, ota_out_max_v)
   * - R8
     - A 1.2 ms loop deck takes about twice as long at the fast corner as at typical, and a 1.2 ms ripple deck would pass the 30-minute run limit.
     - misses the CI aim
     - Only the loop deck is long. The supply and ripple decks lock for 150 us and measure over 200 us.
     - CI time and the loop deck's time at each corner, in the README
   * - R9
     - rhigh's body capacitance lowers the .ac zero-phase frequency by about 4 percent at 2 um width, which eats the VCO's low margin if the VCO is sized to the ideal table.
     - costs margin
     - Every f0 comes from .ac of the drawn sizes, and the typical centre stays within 2 percent of 236 kHz.
     - loop and vco benches print f0_khz from .ac
   * - R10
     - 42 pF of cap_cmim and 2.8 MOhm of rhigh alone fill a 0.04 mm2 area budget.
     - costs margin
     - Area budget 0.07 mm2.
     - layout area figure once drawn (not drawn yet)
