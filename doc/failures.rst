Design failures
===============

Each entry is a failure met while building KEET, with its cause and the fix. Runs are named by their deck and corner. All figures here are from the schematic.

Two-step hold with a 1:10 charge-sharing ratio
----------------------------------------------

The first cut of keet_ota sampled the integrator onto 1 pF and shared it with a 10 pF vctrl capacitor. Each transfer then moves vctrl only 1/11 of the way, which adds a pole at z = 0.91 to a loop whose own gain per drive period is near 0.7. The two together ring with a pole radius of 0.95 per drive period, so settling to 0.1 percent would take about 120 drive periods (500 us at typical), far beyond the 150 us row. The ota bench's hold case showed the slow part alone as 205 us.

The fix inverts the ratio: a 4 pF sample capacitor and a 1 pF vctrl capacitor, so a transfer moves vctrl 80 percent of the way. With a gain per period k between 0.35 and 1.5, the poles stay inside a radius of 0.6.

Transient runs stopping with 'timestep too small'
-------------------------------------------------

Closed-loop runs at tt_1v20_27C stop after 2 to 154 us with 'Timestep too small', where the bench needs 1.2 ms. The node that ngspice names changes with the netlist (vdd, ck, nbias, nres, the VCO's output buffer) and looks like the first node of the list rather than the cause. A deck of the bias, the VCO and the divider alone stops at 17.0 us every time, and the divider alone with a pulse clock stops within 150 us at reltol=1e-3.

The following were tried on these decks, and each only moved the stop: gear and trapezoidal integration, maxord=1, reltol from 1e-3 down to 3e-5, trtol from 1 to 70, chgtol, abstol and vntol looser and tighter, itl4=50, gmin from 1e-12 to 1e-9, rshunt from 1e8 to 1e12 ohm, cshunt from 1 aF to 1 fF, pivtol and pivrel, KLU, a maximum step from 20 ns down to 2 ns, a supply with and without 1 ohm in series, plain capacitors instead of cap_cmim, plain resistors instead of rhigh in the bias, a C2MOS flip-flop instead of the transmission-gate one, and a freshly compiled PSP model. reltol=1e-5 ran the loop past 120 us, at about 5 s of CPU per simulated microsecond, which would make the loop deck take about 100 minutes.

The cause was found by loading the kit's compiled models through a small pass-through library that checks every evaluation. PSP103, as compiled for OSDI, has no voltage limiting, so on a switching edge a Newton iterate can run away (divider clock gates at -4.4 V, then millions of volts), and PSP's internal values overflow to NaN. After a rejected step, ngspice 45 evaluates an OSDI device at the last failed iterate rather than at a prediction from the last accepted point, so every smaller step starts from the NaN and fails too, down to the minimum step. The node that ngspice names is simply the first node that its NaN check meets.

The fix that works is to pull each iterate back into a window (-0.6 V to 1.9 V) before the model sees it. Accepted time points are unchanged by this, because a point is only accepted once the iterates stop moving, and the first 16 us of a clamped and an unclamped run give the same VCO period. tools/osdi_clamp.c builds such a library for PSP103 and R3-CMC, and `make loop-clamped` runs the loop bench at typical with it. Sign-off loads the kit's models itself, ahead of any library that a configuration adds, so the signoff runs cannot use the clamp. Their transient rows stay in the pending list with a 'tool:' reason, and `make loop-clamped` stands in at typical.

Bridge simulated as one rhigh per segment
-----------------------------------------

The first keet_bridge built every segment from 10 to 14 series units of rhigh, 152 devices in all, ready for a common-centroid row. Each rhigh is a compiled three-terminal model, and a 30 us loop run took 67 s against 44 s with one device per segment. The schematic now has one rhigh per segment with the summed length, which keeps the resistance and the body capacitance. The layout will draw each segment as its units, and LVS merges series resistors. Whether one long device draws the same mismatch sigma as its units was not checked.

Bridge zero-phase frequency 7.6 percent low
-------------------------------------------

With 135 kOhm of rhigh 2 um wide and 5 pF capacitors, the .ac zero-phase frequency of the bridge with its drive and buffer loads came out at 218.0 kHz at typical, 7.6 percent below 236 kHz. The design review had estimated 4 percent, but the kit's rhigh model also charges the head area and the perimeter. The first cut made the capacitors 4.59 pF to pull the centre back, which departs from the 5 pF of the specification.

The fix keeps 5 pF (57.68 um square, 4.9997 pF with the kit's sidewall term) and narrows every segment to 0.9 um (units of 0.9 um by 19.76 um, 32.79 kOhm). A width sweep of the bridge with its drive alone at typical gave 232.28 kHz at 0.9 um, 231.62 kHz at 1.0 um, 229.32 kHz at 1.3 um and 222.41 kHz at 2 um, so the 2 percent window ends near 1.05 um. 0.9 um leaves room for the harmonic trim (0.23 percent) and for the wiring of the drawn bridge. The mismatch cost was recomputed from the kit's mismatch libraries: 0.107 percent of f0 sigma by hand and 0.095 percent over 30 seeds of .ac at 0.9 um, against 0.046 and 0.042 percent at 2 um. The bridge_centre row of the project's configuration holds the typical centre (bench bridge).

Lock error measured against a loaded bridge
-------------------------------------------

The loop and vco benches took f0 from a second bridge loaded by the current buffer and a second bias (241.4 kHz at typical), so the buffer's own phase error was hidden from the lock-error rows, and the second bias could start at its zero-current state in an .ac after the transient (122.7 kHz in one run). f0 now comes from keet_bridge_reference, the bridge with its drive inverters and every buffer input held at the buffer's input level (0.31 V) by a source. It has no bias and no buffer. The .ac result does not depend on the held level, because the series capacitor blocks DC (0 to 0.6 V gave the same 232.277 kHz at typical).

Negative input resistance of the current buffer at ff
-----------------------------------------------------

The cb bench read -279 ohm (outer slice) and -122 ohm (middle) at ff. The booster loops do not peak (56.6 to 58.3 degrees of phase margin, crossover 54 to 71 MHz, a loop gain of 37.7 at 236 kHz). The probe was wrong: it drove the whole bridge and divided V(ip1) by the current of one segment, so the other five inputs' currents came back through the shared commutator nodes and the common-mode loop, and the bench's open integrator let op drift away from a virtual ground. The bench now drives one input at a time with an AC current and leaves the bridge quiet as the source impedance. It reads 244 ohm on both slices at tt, 202 ohm at ff and 376 ohm at ss, against 311 ohm for a lone slice with an ideal drain and a hand figure of about 300 ohm.

Loop not locking at typical
---------------------------

The one complete loop run so far (make loop-clamped at tt_1v20_27C, 1.135 ms) did not lock. After the ramp the VCO's drive-period average wandered between 356 and 653 kHz instead of settling near 943 kHz, the OTA output swung from -0.04 to 0.79 V, and the supply current was 69.2 uA. Early scratch runs of 70 to 150 us showed the same wandering, with the integrator output slewing at about 1 uA into Cint (ten times the detector's expected output), the commutator nodes op and on spiking at every switching edge, and the node on drifting down to 0.45 V while op stayed at 0.82 V, which rails the OTA. The common-mode loop of the current buffer, which alone sets the level of on, is the first suspect. The cause is not found yet and no fix is made.

Co-simulator restarted by an analysis ahead of the transient
------------------------------------------------------------

The loop bench first ran its .ac of the bridge and then the transient. d_cosim starts Icarus for the first analysis and cannot start it again, so the controller came up with no ports in the transient ('mismatched XSPICE/co-simulator input counts: 5/0') and a test deck hung. The loop bench now runs the transient first and the .ac after it.

Bridge f0 from .ac after the transient
--------------------------------------

In the clamped loop run, the .ac of the second bridge after the transient gave a zero-phase frequency of 122.7 kHz, while a separate .ac of the same keet_bridge_load at typical gives 241.4 kHz. The cause is not found yet. One possibility is that the operating point of the whole loop starts the second bias reference at its zero-current state.

Loop bench ending before its gate closes
----------------------------------------

With the VCO at 450 kHz the gate opened at 158 us and had not closed when the run ended at 1135 us, because the 32nd RTC edge after it falls at 1130 us and the synchroniser adds two to three VCO periods. The loop bench now runs to 1145 us.
