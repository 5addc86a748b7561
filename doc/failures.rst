Design failures
===============

Each entry is a failure met while building KEET, with its cause and the fix. Runs are named by their deck and corner. All figures here are from the schematic.

Two-step hold with a 1:10 charge-sharing ratio
----------------------------------------------

The first cut of keet_ota sampled the integrator onto 1 pF and shared it with a 10 pF vctrl capacitor. Each transfer then moves vctrl only 1/11 of the way, which adds a pole at z = 0.91 to a loop whose own gain per drive period is near 0.7. The two together ring with a pole radius of 0.95 per drive period, so settling to 0.1 percent would take about 120 drive periods (500 us at typical), far beyond the 150 us row. The ota bench's hold case showed the slow part alone as 205 us.

The fix inverts the ratio: a 4 pF sample capacitor and a 1 pF vctrl capacitor, so a transfer moves vctrl 80 percent of the way. With a gain per period k between 0.35 and 1.5, the poles stay inside a radius of 0.6.

Transient runs stopping with 'timestep too small'
-------------------------------------------------

The first closed-loop runs at tt_1v20_27C stopped after 3 to 150 us with 'Timestep too small', blaming a different node each time (vdd, ck, vctrl, nbias). Gear integration with reltol=1e-4, a smaller time step, and a stiffer supply each moved the stop but did not remove it. A 10 us open-loop case of the divider and current buffer stopped the same way and ran through once every node was given a shunt capacitance of 1 aF (cshunt=1e-18), so some node of the kit's compiled models has no capacitance of its own. The configuration sets cshunt=1e-18 for every simulation. 1 aF is far below any wire load in the schematics, so no figure moves by a visible amount.

The same cases also ran through with a plain supply source instead of one with 1 Ohm in series. The benches now feed vdd straight from the source, and signals and clocks keep their source resistance.

Bridge simulated as one rhigh per segment
-----------------------------------------

The first keet_bridge built every segment from 10 to 14 series units of rhigh, 152 devices in all, ready for a common-centroid row. Each rhigh is a compiled three-terminal model, and a 30 us loop run took 67 s against 44 s with one device per segment. The schematic now has one rhigh per segment with the summed length, which keeps the resistance and the body capacitance. The layout will draw each segment as its units, and LVS merges series resistors. Whether one long device draws the same mismatch sigma as its units was not checked.
