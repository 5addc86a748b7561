Design failures
===============

Each entry is a failure met while building KEET, with its cause and the fix. Runs are named by their deck and corner. In every bench that instantiates keet_cb whole, keet_cb is simulated extracted from its layout, and keet_bridge is simulated as its schematic view of one rhigh a half segment (spice/keet_bridge_lumped.spice). Every other cell is its schematic. A figure from another view says so in its entry.

Two-step hold with a 1:10 charge-sharing ratio
----------------------------------------------

The first cut of keet_ota sampled the integrator onto 1 pF and shared it with a 10 pF vctrl capacitor. Each transfer then moves vctrl only 1/11 of the way, which adds a pole at z = 0.91 to a loop whose own gain per drive period is near 0.7. The two together ring with a pole radius of 0.95 per drive period, so settling to 0.1 percent would take about 120 drive periods (500 us at typical), far beyond the 150 us row. The ota bench's hold case showed the slow part alone as 205 us.

The fix inverts the ratio: a 4 pF sample capacitor and a 1 pF vctrl capacitor, so a transfer moves vctrl 80 percent of the way. With a gain per period k between 0.35 and 1.5, the poles stay inside a radius of 0.6.

Transient runs stopping with 'timestep too small'
-------------------------------------------------

Closed-loop runs at tt_1v20_27C stop after 2 to 154 us with 'Timestep too small', where the bench needs 1.2 ms. The node that ngspice names changes with the netlist (vdd, ck, nbias, nres, the VCO's output buffer) and looks like the first node of the list rather than the cause. A deck of the bias, the VCO and the divider alone stops at 17.0 us every time, and the divider alone with a pulse clock stops within 150 us at reltol=1e-3.

The following were tried on these decks, and each only moved the stop: gear and trapezoidal integration, maxord=1, reltol from 1e-3 down to 3e-5, trtol from 1 to 70, chgtol, abstol and vntol looser and tighter, itl4=50, gmin from 1e-12 to 1e-9, rshunt from 1e8 to 1e12 ohm, cshunt from 1 aF to 1 fF, pivtol and pivrel, KLU, a maximum step from 20 ns down to 2 ns, a supply with and without 1 ohm in series, plain capacitors instead of cap_cmim, plain resistors instead of rhigh in the bias, a C2MOS flip-flop instead of the transmission-gate one, and a freshly compiled PSP model. reltol=1e-5 ran the loop past 120 us, at about 5 s of CPU per simulated microsecond, which would make the loop deck take about 100 minutes.

The cause was found by loading the kit's compiled models through a small pass-through library that checks every evaluation. PSP103, as compiled for OSDI, has no voltage limiting, so on a switching edge a Newton iterate can run away (divider clock gates at -4.4 V, then millions of volts), and PSP's internal values overflow to NaN. After a rejected step, ngspice 45 evaluates an OSDI device at the last failed iterate rather than at a prediction from the last accepted point, so every smaller step starts from the NaN and fails too, down to the minimum step. The node that ngspice names is simply the first node that its NaN check meets.

A pass-through library that pulls each iterate back into a window (-0.6 V to 1.9 V) before the model sees it removes the stops, and accepted time points are unchanged by it (tools/osdi_clamp.c, since removed, see 'Newton clamp retired'). Sign-off loads the kit's models itself, ahead of any library that a configuration adds, so the clamp cannot act inside a signoff run. It now serves as a diagnostic only, and logs the time, instance, terminal and iterate of every pull.

The repair was made in the circuit, in two steps.

1. Every 0.13 um device was lengthened to 0.5 um, and the drive was re-sized to the same W/L (fingers of 2.3 um and 4.6 um). A 1 MHz loop needs no 30 ps edges. keet_div alone with a pulse clock then ran 400 us at every corner, and bias with VCO ran 60 us at tt -35 C, ss -35 C and tt 125 C. The vco bench (bias, VCO and divider) still stopped, at tt 125 C after 7.43 us and at ss -35 C after 56.4 us, and the whole loop at reltol 1e-3 stopped within 7 to 36 us.
2. The clamp, run in watch mode (logging without pulling back) on those two vco runs, showed where they start. No bias or VCO-core node left the window before the stop. In the first attempt of the failing step, the divider's internal clock went to 2.7 V, and on the retried step clock and clock_bar went to -74 and -84 V and ck to +175 V, then NaN. ngspice named xvco.pstarve and xbias.mirror only because its NaN check met them first. The ring's slow stage edge, amplified by the two output inverters, gave ck a 2 ns edge that arrived inside a 3 to 10 ns step chosen by the ring nodes, so all 96 divider devices switched in one Newton solve. The divider alone survives because its pulse clock places a breakpoint at every edge. The VCO's ck driver is now 4 um long, so ck edges take 4 to 18 ns and about 50 time points fall on each. The cap_cmim series resistor, the decoupling, the start-up branch and the rhigh substrate terminal showed no part in these stops.

With both steps, the vco bench ran 60 us at all six cases (tt, ss and ff, each at -35 and 125 C) at reltol 1e-4, and the whole loop ran 100 us at tt at reltol 1e-3, 3e-4 and 1e-4 (scratch decks of the loop bench without its .ac). In CI the loop deck at reltol 1e-3 still stops at ss_1v08_m35C, after 4.96 us of its supply ramp.

Run time of the loop deck
-------------------------

PSP103 evaluation takes about 70 percent of the CPU time (a profile of a 12 us loop run), so the cost is the number of MOS devices times the Newton iterations. The nine-stage ring keeps an edge in flight at all times and sets most of the time points, and the slow ck edges add about 50 points each. At tt the whole loop took 9.6 s of CPU per simulated microsecond at reltol 1e-4 (a 150 us run), which would make the 1.09 ms loop deck take about three hours. At reltol 1e-3 it took 3.9 s/us. The loop deck therefore sets reltol 1e-3 in the deck, and every other bench stays at the configuration's 1e-4. The supply and ripple decks were tried at 1e-3 and stopped at tt after 9 to 45 us, so they stay at 1e-4. The VCO frequency over 60 to 100 us of a 100 us loop run at tt was 932.333 kHz at 1e-3, 932.306 kHz at 3e-4 and 932.308 kHz at 1e-4, so the looser tolerance moves it by 0.003 percent (scratch decks of the loop bench without its .ac, run outside signoff). The free-running VCO alone is another matter: bias with VCO at vctrl = 0.9 V ran at 1171.3 kHz at 1e-3, 1179.9 kHz at 1e-4 and 1182.6 kHz at 1e-5, so the vco bench stays at 1e-4. The second bridge of the old f0 load (99 MOS devices, used only for the .ac) was also removed from the transient decks.

Bridge simulated as one rhigh per segment
-----------------------------------------

The first keet_bridge built every segment from 10 to 14 series units of rhigh, 152 devices in all, ready for a common-centroid row. Each rhigh is a compiled three-terminal model, and a 30 us loop run took 67 s against 44 s with one device per segment. The schematic then had one rhigh per segment with the summed length, on the assumption that this keeps the resistance and the body capacitance. It does not. Each unit carries its own two heads (177.8 ohm a unit at typical, from an .op of single units of 19.66 um and 39.32 um at 27 C, so a 14-unit segment is 461.3 kOhm against 459.0 kOhm as one device), and the kit's model puts half of the body capacitance on each terminal of a device, where the drawn units spread it along the segment. With the drawn units in series, the typical centre (bench bridge) moves from 232.28 kHz (-1.58 percent) to 229.79 kHz (-2.63 percent), outside the 2 percent row. About -0.49 percent of this is the heads and the rest the distributed body capacitance, for which a hand figure of omega R C / 6, about 4 mrad a segment, gives about -0.6 percent. The schematic of the bridge (spice/keet_bridge.spice, which LVS compares) is back to one device a unit. The loop benches cannot afford 152 units twice over (the bridge and the f0 reference), so signoff/keet.toml simulates the view spice/keet_bridge_lumped.spice, one device a half segment with the heads of the units it replaces added to its length. At typical its centre is +1.03 percent against +0.95 percent for the units (bench bridge through signoff sim, each view), and one device a segment gave +1.42 percent. Whether one long device draws the same mismatch sigma as its units was not checked.

Bridge centre of the drawn layout
---------------------------------

The extracted keet_bridge (signoff run signoff/keet_bridge.toml) gives -3.58 percent at typical. Of the extra -0.95 percent, about -0.76 percent comes from the capacitance on the four bridge nodes, mostly the Metal5 bottom plate of each series cap_cmim to the substrate (46.8 fF on positive_mid and on negative_mid). Turning the series capacitors over puts that plate on the top node and gives -6.00 percent, so they stay as drawn.

A first layout interdigitated all twelve segments unit by unit along both rows. Every segment then spanned the whole row, its chain needed about 200 um of metal2, and the extracted centre was -5.60 percent (-5.28 percent with 0.2 um tracks, and no better with track pitches of 0.8 and 1.0 um). The drawn layout keeps the halves of each segment together, one in each row at mirrored places, and crosses between them on one track. Positive and negative crossings run over the same columns in opposite phase, and side by side they alone cost 1.4 percent (-5.00 against -3.58 percent), so the positive crossings lie above a vss track and the negative ones below it.

The unit size sets the rest. Holding 32.79 kOhm a unit with its heads, the schematic centre is -2.13 percent for 0.9 um by 19.66 um (signoff sim of bench bridge on the units with every well pin on vss, a scratch copy of commit f2ad7d7), -1.45 percent for 0.7 um by 14.84 um and -0.95 percent for 0.5 um by 10.03 um (bench bridge, typical). None of these was drawn, and the narrower units raise the mismatch sigma.

A third attempt drew the units 0.5 um by 10.03 um in the same floorplan. It gave -0.95 percent on the schematic and -1.84 percent extracted, inside the row, but it nearly doubles the bridge's mismatch sigma. At 0.9 um the sigma is 0.107 percent (30 seeds of .ac of the bridge with its drive, signoff sim of bench bridge on the units schematic with a scratch sigma row, commit f2ad7d7), and the smaller unit area scales it by about 1.9 (an estimate), which would take the lock-error sigma to about 0.3 percent. Of its extra -0.89 percent, the mid nodes take -0.55, the top nodes -0.28 and the chain nodes -0.16 percent.

The drawn layout keeps 0.9 um, at 19.66 um a unit so that each unit holds 32.79 kOhm with its heads, and puts each half segment in an n-well of its own, tapped on its outer side and tied to the segment's port (its drive input or its buffer input). The body capacitance of the units then goes to a driven node instead of the substrate, where it leads rather than lags. The schematic centre moves from -2.13 to +0.95 percent and the extracted one is +0.38 percent (bench bridge at typical). The two wells of a segment join on a track of their own. With these tracks in chain order, a dn2 track ran beside an ip2 track (13.3 fF), fed the negative drive straight into a positive buffer input and gave -0.48 percent, so the detector wells and the drive wells lie in two groups, each followed by a vss track. Because every well must hold its units together, the units of a segment cannot be interdigitated one by one. The well junctions load the drive and buffer ports, and Magic does not extract them.

Bridge zero-phase frequency 7.6 percent low
-------------------------------------------

With 135 kOhm of rhigh 2 um wide and 5 pF capacitors, the .ac zero-phase frequency of the bridge with its drive and buffer loads came out at 218.0 kHz at typical, 7.6 percent below 236 kHz. The design review had estimated 4 percent, but the kit's rhigh model also charges the head area and the perimeter. The first cut made the capacitors 4.59 pF to pull the centre back, which departs from the 5 pF of the specification.

The fix keeps 5 pF (57.68 um square, 4.9997 pF with the kit's sidewall term) and narrows every segment to 0.9 um (units of 0.9 um by 19.76 um, 32.79 kOhm). A width sweep of the bridge with its drive alone at typical gave 232.28 kHz at 0.9 um, 231.62 kHz at 1.0 um, 229.32 kHz at 1.3 um and 222.41 kHz at 2 um, so the 2 percent window ends near 1.05 um. 0.9 um leaves room for the harmonic trim (0.23 percent) and for the wiring of the drawn bridge. The mismatch cost was recomputed from the kit's mismatch libraries: 0.107 percent of f0 sigma by hand at 0.9 um and 0.046 percent at 2 um. Over 30 seeds of .ac of the bridge with its drive at 0.9 um the sigma is 0.107 percent on the units schematic and 0.109 percent on the view of one rhigh a half segment (signoff sim of bench bridge with a scratch sigma row, commit f2ad7d7). The bridge_centre row of the project's configuration holds the typical centre (bench bridge).

Lock error measured against a loaded bridge
-------------------------------------------

The loop and vco benches took f0 from a second bridge loaded by the current buffer and a second bias (241.4 kHz at typical), so the buffer's own phase error was hidden from the lock-error rows, and the second bias could start at its zero-current state in an .ac after the transient (122.7 kHz in one run). f0 now comes from keet_bridge_reference, the bridge with its drive inverters and every buffer input held at the buffer's input level (0.31 V) by a source. It has no bias and no buffer. The .ac result does not depend on the held level, because the series capacitor blocks DC (0 to 0.6 V gave the same 232.277 kHz at typical).

Negative input resistance of the current buffer at ff
-----------------------------------------------------

The cb bench read -279 ohm (outer slice) and -122 ohm (middle) at ff. The booster loops do not peak (56.6 to 58.3 degrees of phase margin, crossover 54 to 71 MHz, a loop gain of 37.7 at 236 kHz). The probe was wrong: it drove the whole bridge and divided V(ip1) by the current of one segment, so the other five inputs' currents came back through the shared commutator nodes and the common-mode loop, and the bench's open integrator let op drift away from a virtual ground. The bench now drives one input at a time with an AC current and leaves the bridge quiet as the source impedance. It reads 244 ohm on both slices at tt, 202 ohm at ff and 376 ohm at ss, against 311 ohm for a lone slice with an ideal drain and a hand figure of about 300 ohm.

Loop not locking at typical
---------------------------

The one complete loop run of the first cut (the loop deck through the Newton clamp outside signoff at tt_1v20_27C, 1.135 ms, with 0.13 um devices) did not lock. After the ramp the VCO's drive-period average wandered between 356 and 653 kHz instead of settling near 943 kHz, the OTA output swung from -0.04 to 0.79 V, and the node on drifted down to 0.45 V while op stayed at 0.82 V.

Before the loop was closed again, the detector and the VCO were measured open-loop with ck from a source (bench loopgain). At tt the detector gain is +1.10 uA per unit fractional frequency error with the correct sign, the VCO gain at the lock point is 1.55 MHz/V, and the gain per drive period is 0.63, against a hand figure of 0.59 (2 x 1.56 uA x 2/pi x 0.828 x 2/3 = 1.10 uA). The detector into the real keet_ota held op and on at 0.822 and 0.824 V. With the 0.5 um devices the loop locks at tt, through the clamp (967.9 kHz with the old 4.59 pF bridge) and without it (931.28 kHz over 80 to 100 us with the 5 pF bridge, +0.23 percent against 4 f0). The common-mode sense pair of keet_cb follows the higher of op and on once they split, so once the OTA rails nothing holds on. That fits the first cut's symptoms but was not simulated, and it is listed as open.

Co-simulator restarted by an analysis ahead of the transient
------------------------------------------------------------

The loop bench first ran its .ac of the bridge and then the transient. d_cosim starts Icarus for the first analysis and cannot start it again, so the controller came up with no ports in the transient ('mismatched XSPICE/co-simulator input counts: 5/0') and a test deck hung. The loop bench now runs the transient first and the .ac after it.

That order worked outside signoff, but once the loop deck ran through inside signoff (signoff sim at tt_1v20_27C and ss_1v08_m35C, 42.8 and 28.1 minutes), the .ac restarted the co-simulator with no ports and ngspice printed 'mismatched XSPICE/co-simulator input counts: 5/0' as a warning, which voids the run, so the whole conversion gave no figure. The .ac now runs in the loop bench's post step (measure/reference.py), as its own deck of the run's header and cells with bench/loop_reference.sp, and the post step runs it first. The reference bridge stays in the transient without a signal, because the runs on record were made with it.

Bridge f0 from .ac after the transient
--------------------------------------

In the clamped loop run, the .ac of the second bridge after the transient gave a zero-phase frequency of 122.7 kHz, while a separate .ac of the same keet_bridge_load at typical gives 241.4 kHz. That load carried its own bias reference, which the operating point of the whole deck may have started at its zero-current state. The cause was not confirmed. The f0 reference (keet_bridge_reference) now has no bias and no buffer, so the case cannot arise.

Loop bench ending before its gate closes
----------------------------------------

With the VCO at 450 kHz the gate opened at 158 us and had not closed when the run ended at 1135 us, because the 32nd RTC edge after it falls at 1130 us and the synchroniser adds two to three VCO periods. The loop bench now places an RTC edge at 101.0 us, 11 us after start rises, so the gate opens there and closes at 1077.6 us plus the synchroniser delay, and the run ends at 1090 us.

Loop deck too slow for CI
-------------------------

In the CI run of commit 1cbd1c7 the loop deck (reltol 1e-3) had not finished its 1.09 ms after 95 minutes at tt_1v20_27C and ff_1v32_125C, and at ss_1v08_m35C it stopped with 'timestep too small' after 4.96 us of the supply ramp. A 100 us run at tt had taken 3.97 s of CPU per simulated microsecond, which predicted about 72 minutes.

The later part costs more because the first 40 us include the ramp, in which the VCO runs slowly or not at all. Once the VCO runs near its lock point, the deck at gear and reltol 1e-3 costs 6.2 to 7.0 s of CPU per simulated microsecond at tt (40 to 60 us of scratch copies of the loop deck with the conversion started at 20 or 30 us, on a loaded machine). Each Newton iteration of the whole IP costs about 2.75 ms, almost all of it in PSP103, and the time points crowd at every ck edge, where the divider, the drive, the chopper buffers and the hold strobes switch within a few ns of each other.

The following were each measured on scratch copies of the deck at tt, over 40 to 60 us unless named.

1. trtol 20 instead of 7 gave the same time points over the first 40 us, and a maximum step of 50 ns instead of 20 ns changed the CPU time by 2 percent or less. The conclusion drawn then, that the truncation error of the ring does not set the time step, was wrong: ngspice had set trtol to 1 in both runs (see 'trtol lowered by the co-simulation' below). A try of itl4 30 is not counted, because ngspice's option command between a stop and a resume of the transient did not take effect.
2. The co-simulation's adc_bridge on ck costs time points. With it, each ck edge carried 40 to 80 steps of 30 to 100 ps (why was not found), and over 12 to 25 us the deck took 2.7 times as many time points as without the co-simulation (the adc_bridge alone gave the same count as the whole co-simulation). Without the co-simulation the run stopped at 25.3 us, and with the adc_bridge fed through a 100 ns RC it stopped in the supply ramp at 6.3 us. The steps at the ck edges had been keeping the divider's switching resolved, so the adc_bridge stays on ck. The extra time points were not the adc_bridge's own: any XSPICE device makes ngspice lower trtol to 1 (next entry).
3. A wrapper of the controller with only gate and done as outputs, and the f0 reference bridge taken out of the transient, changed the time by less than the spread between runs.
4. reltol 3e-3 saved a third of the CPU but moved the frequency by 0.4 percent, and with trapezoidal integration it stopped at 39.5 us.
5. Trapezoidal integration at reltol 1e-3 saved 36 percent (89.6 s against 139 s for 40 to 60 us), and the VCO frequency agreed with gear within 0.005 percent over 30 to 60 us. The loop deck now uses it.

With trapezoidal integration the loop deck at ss_1v08_m35C then stopped at 33.8 us. The clamp in watch mode showed the master latch of the divider's first counter flip-flop (its master and master_bar nodes at -0.69 V and 3.1 V in the first iterate of a step), so the divider's logic devices are now 8 um long instead of the 2 um of commit 18bd71e (0.5 um in commit 60f9e2f). Their W/L is four times smaller, which cuts the current of its inner nodes about fourfold and slows their edges. With that, a scratch copy of the ss run went through 60 us.

Even at about 4.5 s per simulated microsecond once locked, the 976.6 us gate took over an hour of CPU at tt and about twice that at ff, where the VCO runs near 1.8 MHz. The loop bench's limit was therefore 30 minutes, so that every corner stopped at it in CI, until the cause in the next entry was found.

trtol lowered by the co-simulation
----------------------------------

ngspice lowers trtol from its default of 7 to 1 for the whole circuit as soon as the circuit holds an XSPICE device, and says so in one line of its log ('Reducing trtol to 1 for xspice 'A' devices'). The loop deck holds the co-simulated controller, so it ran at trtol 1 whatever its options said, which is why the trtol trial above changed nothing, and the extra time points put down to the adc_bridge were this override. The control variable xtrtol sets the value used instead.

Scratch copies of the loop deck at tt_1v20_27C over 150 us (reltol 1e-3, trapezoidal, seven runs at a time on the 8 cores):

======  ==============  ====================================
xtrtol  CPU for 150 us  accepted points per us, 120 to 148 us
======  ==============  ====================================
1       981 s           299
7       423 s           92
15      300 s           not counted
======  ==============  ====================================

Over the same 150 us at xtrtol 7, the option itl4 30, abstol 1e-10, vntol 1e-5, a maximum step of 50 or 100 ns and gear integration gained nothing (gear took 717 s), and chgtol 1e-13 stopped at 81 us.

Longer steps bring the runaway Newton iterates back. With xtrtol 7 the whole deck stopped with 'timestep too small' at 772 us at tt_1v20_27C and at 336.5 us at ss_1v08_m35C, and ran through at ff_1v32_125C (66.5 minutes). The clamp in watch mode (the clamp library, which only logs in that mode) showed the divider's two clock lines at 3.3 V and -9.0 V in the first iterate of the step at ss where the run stopped. With xtrtol 15 the deck stopped at 284 us at tt. With xtrtol 4 the ss deck ran through (40.5 minutes), and with xtrtol 5 the tt deck ran through (49.5 minutes, count 927, count error 0 LSB, lock error -0.483 percent). The runs with xtrtol 3 and 4 at tt were ended without a stop at 740 and 854 us to free the cores. All of these are scratch copies of the deck outside signoff, seven or eight at a time on the 8 cores. The loop deck now sets xtrtol 5. In signoff sim it ran through at all three corners (42.8, 28.1 and 55.6 minutes), and in the CI rehearsal of commit d237711 in 32.9, 21.1 and 57.5 minutes, under the bench's limit of 95 minutes in signoff/keet.toml. A run that stops is still possible at a corner or after a change of the circuit, because each stop is a single runaway iterate, and the stops reproduce exactly for one deck.

With the cascoded buffer and Cint of 20 pF, the CI rehearsal of commit 8de5d5c stopped the loop deck at tt_1v20_27C at 233.279 us ('timestep too small', with a step of 2.5e-20 s), while ss and ff ran through, so function_typical, function_corners and supply_current had no value. signoff sim of the same deck at tt ran through with xtrtol 4 (21.1 minutes) and with xtrtol 3 (25.5 minutes), two runs sharing the cores. The deck now sets xtrtol 4, which had also run through at ss before. With xtrtol 4 the tt run gave count 931, 0 LSB and 45.95 uA, and with xtrtol 3 count 929, 0 LSB and 45.82 uA. In the CI rehearsal of commit c3bcfc3 the deck at xtrtol 4 ran through at all three corners (22.8, 15.6 and 36.4 minutes).

Over 150 to 400 us at tt the mean frequency at xtrtol 7 was 948.33 kHz. The clean case of the ripple deck (reltol 1e-4, no co-simulation, started near the lock point) settled to 948.81 kHz with trapezoidal and 948.76 kHz with gear integration over 60 to 100 us, so the looser deck reads about 0.05 percent low.

Drive-period jitter of the loop deck
------------------------------------

At reltol 1e-3 the loop deck's drive-period frequency jumps from one period to the next with a sigma of 0.34 percent (xtrtol 7, 150 to 400 us at tt), so it never stays within the 0.1 percent of the settling row. The ripple deck's clean case at reltol 1e-4 converges smoothly: a sigma of 0.038 percent (trapezoidal) and 0.033 percent (gear) over 60 to 100 us, and within 0.1 percent of its final value from about 55 us. The jumps are numerical. One percent of frequency error moves the integrator by Kd x 0.01 x T / Cint = 1.08 uA x 0.01 x 4.2 us / 10 pF = 4.5 mV in a drive period, so 0.34 percent is about 1.5 mV of charge error on out each period, which reltol 1e-3 allows on a node that swings about 130 mV within the period. The mean over a 976.6 us gate averages it (0.05 percent, above). The settling row cannot be judged on this deck, and the bench's settle_us now reads the end of the record, a lower bound, when the last drive period is still outside the tolerance, and says so in its log. The lock bench now gives the settling row: the whole IP without the controller, from the supply ramp at reltol 1e-4, which cost 3.4 s of CPU per simulated microsecond at tt and 5.0 s at ff (signoff sim at commit d1032a7, 15.4 and 18.1 minutes).

Supply deck not run by signoff
------------------------------

signoff does not run bench supply, because its deck never uses {vdd}. The supply_sensitivity row asks for the locked frequency at 1.08, 1.20 and 1.32 V at every corner, so the deck sets its own supplies. Only the locked row's reason could say so, and the project cannot change it, so the row was pending with a 'tool:' reason and `signoff sim signoff/keet.toml supply --corner NAME` stood in. The locked row now carries the reason, and signoff runs the supply bench at every corner.

Benches that ran for the first time
-----------------------------------

Two benches failed once the transient decks ran through. The mismatch bench read its first detector output after a reset, which makes a new plot, so every sample gave no value. It now passes both outputs as variables. The supply and ripple decks set an initial condition on xdut.xota.xcore.out, which does not exist (the OTA output is xdut.xota.out), and signoff voids a run on that warning. With the node ignored, the ripple runs had started with the integrator at its operating point, and at ss the clean run had not locked within 60 us (685.0 kHz against 4 f0 of 588.4 kHz).

Supply ripple aliased by the hold
---------------------------------

The ripple deck read 0.312 percent at tt_1v20_27C, but the figure was not a shift of the lock. The same two runs carried on to 100 us (scratch copies of the deck, outside signoff) read -0.332 percent over 60 to 99.9 us and -0.069 percent over 40 to 99.9 us. In the clean run the drive-period frequency stayed within 0.07 percent (sigma), while with ripple it hopped between 910 and 962 kHz from one drive period to the next (1.7 percent sigma). The window of 40 to 59.9 us holds only 4.6 drive periods, so its mean is a draw of a few of these hops.

The hops come from the two-step hold. Above the OTA's unity-gain frequency (1.5 MHz at tt) the Miller network ties the output stage's gate to its drain, so the PMOS driver acts as a diode from vdd and out follows the supply. In the ripple run out carried 32.8 mV at 10 MHz, where the fundamental of the ripple itself is 31.8 mV. Each drive period the sample switch opens at a new phase of the ripple, because a hop of 1.7 percent moves the strobe by nearly one ripple period, and the hold stepped by 14 mV (sigma). The transfer passes 80 percent of a step to vctrl, which at 1.56 MHz/V is 1.8 percent of frequency, as seen. The VCO alone is not the path. With the starve currents held, its period follows vdd, so the ripple moves its instantaneous frequency by 2.1 percent either way with a mean of zero to first order, and the integrator removes what is left.

Runs in which some blocks had a second, clean supply (scratch copies of the deck at tt, 30 to 60 us) split the ripple on out into 24.1 mV from keet_ota's own supply and 12.9 mV from keet_cb, which reaches out through op and Cint. The bias, VCO, divider and drive added less than 2.5 mV. With keet_ota on the clean supply the hold steps fell from 14 to 3.8 mV, and with only the VCO on the rippled supply they were 1.5 mV.

The fix filters out ahead of the sampler with 40 kOhm of rppd and 8 pF of cap_cmim (320 ns, 20 times down at 10 MHz). The sample capacitor is now 2 pF, a quarter of the filter capacitor, so a sample lands within about 5 percent of the filtered value, and the vctrl capacitor is 0.5 pF to keep the 4:1 transfer. In the ripple run the filtered node carried 1.45 mV at 10 MHz, and signoff sim ripple gave 0.012 percent at tt_1v20_27C. The change costs 5.5 pF of cap_cmim (about 3700 um2) and no supply current. The integrator's phase margin rose from 72.6 to 87.1 degrees at tt, because out no longer drives the hold capacitor during the sample.

The filter delays the sample by about its time constant, onto the falling part of the integrator's ripple at twice the drive frequency, and the loop is less damped for it. From the initial condition of the deck at tt the clean run rang with a period of about eight drive periods and stayed within 0.1 percent of its final value from about 55 us on, against about 30 us before. Smaller sample and vctrl capacitors alone did not change the settling, and a filter of 20 kOhm rang with about 60 percent of the swing. The locked frequency over 60 to 99.9 us moved by 0.007 percent.

Loop wander under supply ripple
-------------------------------

The CI rehearsal of commit 1494e8e read a ripple shift of 1.070 percent at tt_1v20_27C, on the 8 um divider and with the filter ahead of the hold. Scratch copies of the ripple deck at tt (trapezoidal, reltol 1e-4, 100 us) show why. Without ripple the drive-period frequency converges smoothly to 948.8 kHz. With the 50 mV ripple it swings between 935 and 957 kHz (plus or minus 1.1 percent) in a slow cycle of about nine drive periods, which is the loop's own ringing mode (two-step hold and filter) kept going by ripple that the sampled loop aliases down. The mean over 60 to 100 us is 948.910 kHz against 948.809 kHz clean, +0.011 percent, but the deck's window of 40 to 59.9 us holds only a fraction of one cycle, so its figure is the phase of the wander at that moment. A window over many cycles would cost several hundred microseconds a run at reltol 1e-4. Where the ripple now enters was not measured: the 2 um divider had given 0.012 percent in the same deck, so the 8 um divider's slower inner edges, whose delays follow vdd, are the first suspect, not yet tested. The row stays pending.

Lock error grows with the drive frequency
-----------------------------------------

The loop bench in signoff sim (xtrtol 5) locked at -0.137 percent at ss_1v08_m35C (f0 150.64 kHz), -0.483 percent at tt_1v20_27C (238.43 kHz) and -1.930 percent at ff_1v32_125C (444.49 kHz). The three fit a constant of +0.89 percent and a slope of -0.63 percent per 100 kHz of f0 (-0.05, -0.60 and -1.89 percent from the fit). Scratch copies of the deck gave -0.126 percent at ss (xtrtol 4) and -1.526 percent at ff (xtrtol 7), so two decks that differ only in the step control differ by 0.4 percent at ff: the mean over the gate carries a numerical spread of a few tenths of a percent at reltol 1e-3, and the typical figure's margin of 0.017 percent lies inside it. The constant is near the +0.6 percent that the plan expects from the 7th and 9th harmonics, which the outer detector segments are to trim. The slope is a fixed delay: with 1.5 times the phase error, -0.63 percent per 100 kHz is an effective skew of about 6.6 ns between the drive edges at the bridge and the demodulation, against 0.3 ns in the plan's budget. Which path carries it (the drive inverters, the chopper buffers, the slices, the 8 um divider or the slow ck edges of the VCO) was not measured. The detector alone with ck from a source with 1 ns edges and op and on held at 0.82 V (signoff sim of the mismatch bench of commit f2ad7d7 without mismatch, with f0_design at each corner's f0) crosses zero at -0.214 percent at tt and -0.835 percent at ff, a slope of -0.30 percent per 100 kHz (about 3.2 ns) and an intercept of +0.50 percent. So about 3.2 ns of the skew lies in the divider, the drive, the bridge and the buffer, and the rest comes with the VCO's slow ck edges or the OTA in the closed loop.

A 12 us run of that bench at ff (ck from the source, every phase and chopper line saved) points at the divider. Each phase rises 55 to 94 ns after the ck edge that clocks it: 81 to 94 ns for the counter phases p0, p90, p180 and p270, and 55 to 59 ns for the retimed p45, p135, p225 and p315. Against p0, the retimed phases therefore sit 5.5 to 6.0 degrees early (p45 at 39.5 degrees, p315 at 309.0), and p270 2.0 degrees early. The 8 um logic of the flip-flops makes clock-to-q tens of nanoseconds, and the counter flip-flops' outputs carry more load (the other flip-flops' inputs) than the retiming ones'. The phase lines are also loaded unequally: p0 and p180 drive a seven-finger centre drive inverter (about 190 fF of gate) and a strobe NAND of 8 um devices (about 130 fF), while p90 and p270 drive one chopper inverter (about 6 fF). The plan asks for drive and chopper buffers of the same cells with matched loads. A constant delay error of tens of nanoseconds is a phase error that grows with f0, as seen. The fix is not made yet: a last rank that retimes all eight phases alike, with fast output stages and equal loads on every phase line, would remove it, and needs the loop rerun at every corner. (The same bench at ss is not valid: its averaging window ends after its 36 us transient at f0 = 150.6 kHz.) In the same bench, 2 percent more length on both first detector segments moved the crossing against their own f0 by +0.76 percent and on both third segments by -0.72 percent, about 0.38 percent per percent of one outer segment, so the trim has range enough. ff misses lock_error_corners. The skew is to be removed first, because the trim cannot cancel a term that grows with frequency.

Equal retiming rank for the eight phases (first attempt on lock_skew)
---------------------------------------------------------------------

A 12 us run of the detector at ff_1v32_125C with ck from a source (scratch copies of the mismatch bench without mismatch, every phase and drive line saved) explained the skew of the entry above. The counter flip-flops are slower because their q carries the master of a retiming flip-flop, which is transparent while they switch, and the p0 and p180 lines carry the seven-finger centre drive inverter and a strobe gate. So the centre segment's drive edges at dp2 and dn2 came 7.3 ns after its chopper lines p90 and p270, while the outer segments were within 1 ns. The local clock lines were not the cause: clock and clock_bar switch 1.5 to 6.3 ns after ck.

The attempt, built and simulated but not adopted:

- keet_div: the 2-bit counter drives, through two buffers, a last rank of eight equal flip-flops, each with its own line buffer. p0, p90, p180 and p270 are retimed on the rising ck edge and the other four on the falling edge, so each segment's drive and chopper phases come from the same rank. The strobe gates take the flip-flops' q_bar instead of the phase lines, and p0, p90, p180 and p270 carry dummy inputs so that every line sees the same load.
- keet_drive: a pre-inverter on every phase line (fan-out about five, the centre one 7/5 wider), so each line carries one small drive input, as each carries one chopper inverter in keet_cb.

What it gave:

- Phase edges at ff, ck from the source: 57 to 72 ns after the ck edge on the rising rank and 63 to 64 ns on the falling rank. Each segment's drive edges now come 0.5 to 1.9 ns after its chopper lines, against 7.3 ns before on the centre segment.
- Detector zero with ck from the source and op and on held at 0.82 V (drive periods 4 to 8, scratch): +0.360, +0.195 and +0.282 percent at ss, tt and ff, against +0.036, -0.214 and -0.835 percent on the present divider (the tt and ff figures from signoff sim of the mismatch bench of commit f2ad7d7 without mismatch). The term that grew with f0 is gone from this bench.
- The whole loop, signoff sim of the loop bench with the attempt in place: +0.127 percent at ss_1v08_m35C (count 590, 0 LSB, 28.9 uA), and -0.518 percent at tt_1v20_27C (count 926, 0 LSB, 48.1 uA). At ff_1v32_125C the run did not end within the bench's 95 minutes, and signoff stopped it. The typical figure misses its 0.5 percent by 0.018 percent, against -0.483 percent before. At ss the drive-period average stayed within 0.1 percent from 890 us, where the present design never settled.
- Run time: the divider has 10 flip-flops instead of 4, about 40 percent more devices in the loop. The ss and tt runs took 49 and 72 minutes, against 28.1 and 42.8 minutes for the present design in signoff sim, with up to seven other simulations on the 8 cores.
- With 50 mV of ripple (scratch copy of the ripple deck at tt, 120 us, gear and reltol 1e-4) the drive-period frequency swung between 934 and 970 kHz. The mean over 40 to 120 us moved by +0.34 percent and over the deck's window of 40 to 59.9 us by +1.31 percent. Ten slow flip-flops now set the phase edges, and each edge's delay follows the supply (entry 'Loop wander under supply ripple').

Why the loop did not follow the detector bench: with keet_ota in place of the held op and on (ck still from the source, the integrator's drift over drive periods 4 to 8 read at the same phase of out), the detector's zero with the present divider is -0.21, -0.56 and -1.60 percent at ss, tt and ff, close to the loop's -0.137, -0.483 and -1.930 percent. With the attempt it is -0.49 percent at tt and -1.70 percent at ff. So the term that grows with f0 is made between the buffer and the integrator, and the held bench's skew is not what the loop sees (entry 'Detector zero moved by the integrator'). The attempt is not in the design: it costs the typical row and the loop bench's run time, and with the integrator in place it does not move the zero at ff. The next attempt is the integrator's term, then the rank of eight as latches (a falling-edge latch rank feeding a rising-edge latch rank gives the same edges with half the devices).

Detector zero moved by the integrator
-------------------------------------

Held at 0.82 V by sources, op and on hide two effects that the loop has. In the runs with keet_ota in place at tt (above), op and on averaged 0.82165 and 0.82323 V, 1.58 mV apart. With the sources set to those two levels, the held bench's zero at tt moved from +0.195 to -0.094 percent, a run made on the equal-rank divider of the entry above, which is not in the design: the buffer's outputs draw 3.1 nA more on one side for 1.58 mV, a differential output resistance of about 0.5 MOhm (the class-A sources on the common-gate drains, seen through the commutators as a plain load, which the chopping does not cancel). The remaining -0.40 percent is not explained. At ff op and on sit at 1.0125 and 1.0147 V, 2.2 mV apart, where the held bench holds them at 0.82 V, so that bench is not at the loop's operating point there. The integrator's inputs carry the ripple of the commutated current at twice the drive frequency, and the drains' capacitance is switched between op and on at every commutation. An ideal 20 pF capacitor from op to on, which takes most of the differential part of that ripple, moved the zero only from -0.56 to -0.49 percent at tt and from -1.60 to -1.45 percent at ff (same scratch bench, present divider), so that ripple is not the main term either. The OTA's offset is random as well as systematic, and the mismatch bench holds op and on, so the lock-error sigma over 30 seeds does not hold this term yet. At 0.5 MOhm, 1 mV of OTA offset is about 0.18 percent of lock error at tt.

Systematic offset of the integrator
-----------------------------------

The 1.58 mV between op and on in the entry above is mostly the OTA's own systematic offset, 2.2 mV at the ota bench's operating point, and a hand calculation from that operating point (.op of the ota bench's integrator at tt, on at vdd - 0.37 V) accounts for it. The output stage's sink (8 um / 2 um on nbias) carries 7.56 uA, 6.5 times the tail's 1.16 uA, where the driver-to-mirror ratio of 8 asks for 4 times (4.63 uA at equal gate voltages). The driver then needs a gate voltage of 0.444 V against the mirror's 0.405 V, so the first stage's output sits 39 mV below the mirror node. With a first-stage gain of gm1 / (gds_in + gds_mirror) = 16.0 / (0.85 + 0.06) = 17.6, that is 39 / 17.6 = 2.2 mV at the input, as simulated (op - on = -2.20 mV). The sink's threshold reads 0.204 V against the tail's 0.229 V in the same .op (a wider device, and 0.83 V of drain against the tail's 0.55 V), and in weak inversion those 25 mV give it 1.6 times its width ratio.

With the sink at 5 um the same .op reads -0.47, -0.06 and +1.06 mV at ss, tt and ff (against -1.91, -2.20 and -2.67 mV at 8 um), and the output stage carries 4.04 uA instead of 7.56 uA at tt. The detector with keet_ota in place and ck from a source (scratch bench of the entry above, present divider) then crosses zero at -0.33 percent at tt and -0.84 percent at ff, against -0.56 and -1.60 percent. The change is not in the design yet. signoff sim of the loop bench with it (a scratch copy of the project) locked at -0.202 percent at tt_1v20_27C (count 930, 0 LSB, 42.8 uA, against -0.483 percent and 46.1 uA), but stopped at ff_1v32_125C with 'timestep too small' at 388.3 us, so the deck's single-iterate stops (entry 'trtol lowered by the co-simulation') come back with this change of the circuit. The same deck outside signoff with the clamp in watch mode (the clamped loop run, logging only) stopped at the same 388.274 us. From 385.08 us on it logged Newton iterates of -2.26 to -0.76 V on ck, at the VCO's output buffer and the divider's first clock inverter. Its 400-line log limit was used up within that time point, so the iterates of the stop itself are not in the log, and the ota and loop-gain benches were not rerun with it. What is left at ff after the offset is the unexplained term of the entry above.

Mismatch bench off the bridge centre
------------------------------------

The mismatch bench clocks the detector at four times a design f0 and extrapolates each sample's zero crossing from there with the sample's own slope. Its design f0 was still 232.28 kHz, the centre of the bridge before the wells, while the bridge as simulated now centres at 238.43 kHz. Each sample was then read 2.6 percent away from its lock, where the spread of the slope adds to the spread of the crossing. The bench now takes 238.43 kHz once, as a parameter that its control block reads. The CI rehearsal of commit 1494e8e gave a lock-error sigma of 0.205 percent over 30 samples, with the detector gain spread by 4.6 percent (sigma).

Newton clamp retired
--------------------

The Newton clamp (tools/osdi_clamp.c, a pass-through library for the kit's compiled PSP103 and R3-CMC) and the script that ran the loop deck outside signoff through it (tools/loop_run.py, make loop-clamped) served to find where runaway iterates start, as the entries above describe. The loop deck now runs through inside signoff at every corner, and signoff loads the kit's own libraries ahead of any that a configuration adds, so a clamped run can no longer stand in for a sign-off run. Both files and the make target were removed. A deck that stops with 'timestep too small' is now diagnosed from signoff's own run folder.


Current buffer bench with its integrator at a rail
--------------------------------------------------

The cb bench loaded keet_cb with keet_ota on Cint alone, which gives the integrator no DC feedback. Its output sat at a rail, and at ss_1v08_m35C the operating point failed and fell back to ngspice's transient start, as did the ota bench's at tt and ss, whose held nodes (vctrl and the hold capacitor behind open switches) carry only junction leakage. The buffer's input resistance read 244 ohm at tt, where a lone slice with an ideal drain reads 311 ohm and a hand figure is about 300 ohm.

The cb bench now closes the integrator at DC with 10 MOhm across Cint (a pole at 1.6 kHz), and both benches give the held nodes 1 TOhm to vss. Every operating point then converges by gmin stepping at tt, ss and ff. The input resistance reads 310.8, 350.8 and 269.6 ohm at tt, ss and ff, and the phase margins moved by less than 0.2 degrees (56.70, 58.10 and 58.43 degrees for the worst loop, signoff sim of bench cb at commit d1032a7). The drawn buffer's input resistance, judged by signoff/keet_cb.toml, rose from 0.075, 0.111 and 0.062 percent of its segment to 0.095, 0.108 and 0.082 percent. With the clocks parked, the buffer's outputs carry about 2 nA of differential current at tt, which the 10 MOhm turns into 20 mV between out and op.

The operating points now agree with the lock run's locked state at tt (the lock bench with its integrator nodes saved, a scratch copy, means over the last 24 drive periods): op and on sit at 0.8221 and 0.8243 V in the cb bench against 0.8216 and 0.8233 V in the lock run. The ota bench holds on at vdd - 0.37 V (0.830 V at tt) and its output at op (0.828 V), where the lock run's out averages 0.660 V. Holding that output at 0.660 V instead moved the integrator's margin from 87.06 to 86.82 degrees (a scratch copy of the ota bench at tt), so the bench keeps its level.

Mismatch bench with the integrator in place
-------------------------------------------

The locked row lock_error_sigma asks for the detector loaded by the integrator, so the mismatch bench now has keet_ota on op and on and reads the integrator's drift from drive period 3 to drive period 7, each a whole drive period's mean of out. Its first versions gave out levels of 0.16 to 0.80 V in two samples at tt. With Cint alone the operating point had no DC feedback and fell back to ngspice's transient start, which ignores the bench's initial conditions, and the two series capacitors of the bridge moved about 3 pC through the buffer as the drive started, which kicked out by 0.3 V. A transmission gate of kit devices now holds out 0.16 V below op (the lock run's out and op at tt) for the first drive period and then opens, as an integrator reset would, and the two samples start within 11 mV of each other. In the CI rehearsal of commit abe57b0, 13 of the 30 samples still reached their operating point only through the transient fallback, with the supply at its full value and the reset gate closing a loop from out to op. The bench now ramps its supply from 0 V in 1 us and starts the clock after it, so the operating point is the trivial one at 0 V. On sample 1, which had fallen back, the ramp moved the lock error from -1.164 to -1.169 percent (the sample's deck outside signoff). Without mismatch the detector's zero at tt is -0.624 percent, against -0.214 percent with op and on held by sources (signoff sim of bench mismatch at commit d1032a7 and of the bench of commit f2ad7d7).

Typical lock error on the lock bench
------------------------------------

The lock bench locks at -0.519 percent at tt_1v20_27C (signoff sim of bench lock at commit d1032a7, settled from 119.3 us, 33 drive periods in the window, spread 0.020 percent), where the loop deck had read -0.483 percent over its fast gate. lock_error_typical now reads the lock bench, so it misses its 0.5 percent by 0.019 percent. The term is the integrator's offset through the buffer's output resistance (doc/analysis.rst, 'Where the lock error comes from'), which the cascoded class-A sources and the OTA's sink are to remove.

Settling at the slow corner
---------------------------

From the supply ramp at ss_1v08_m35C the VCO first runs 53 percent fast, and the loop then rings with a period of about six drive periods, at +0.80 percent at 114 us, -0.50 percent at 134 us and +0.19 percent at 154 us, so the drive-period average stays within 0.1 percent only from 167.7 us (signoff sim of bench lock at commit d1032a7). The row allows 150 us. That record ended 26 drive periods after 150 us and left 23 drive periods after settling, fewer than the 24 of three ringing cycles, so the post step gave no lock error. The record now runs to 26 drive periods past 200 us. The ringing is the loop's gain per drive period of 0.57 at ss with the two-step hold and the filter ahead of it, which a z-domain model is to set lower (pending row hold_filter_damping). That was done with Cint of 20 pF (entry 'Loop ringing at a gain of 0.59 a drive period'), and the CI rehearsal of commit 8de5d5c settled at ss in 136.9 us, which meets the row.

Ripple shift over whole ringing cycles
--------------------------------------

The ripple bench now runs clean and with ripple in one transient, each part ending with a window of 25 drive periods, which is three ringing cycles. In the CI rehearsal of commit abe57b0 it read 0.208, 0.095 and 0.117 percent at tt, ss and ff, with spreads of 0.004 to 0.012 percent in the clean windows and 0.31 to 0.36 percent in the rippled ones. Under ripple the drive-period frequency wanders by up to 0.7 percent in the loop's own ringing mode. A run of the first version of the deck at tt, whose ripple started one drive period earlier and whose windows were one drive period shorter (signoff sim at commit d1032a7, windows recomputed from its ck waveform because its echo of them failed), read -0.182 percent. The ripple's start sets the phase of the wander, and three ringing cycles still leave about 0.2 percent of it in the mean, so the row is missed either way at tt. The wander is kept going by the divider's supply-dependent edges (pending row ripple_path), and the fix is in the circuit.

Lock-error sigma with the integrator in place
---------------------------------------------

With keet_ota loading the detector, the lock-error sigma over 30 samples at tt is 0.352 percent (signoff sim of bench mismatch at commit 985940f and the CI rehearsal of commit abe57b0), and 0.355 percent once the bench ramps its supply (signoff sim at commit 60b5c97), against 0.205 percent when op and on were held by sources. The earlier pass left the OTA's random offset out. A 4u/1u input pair gives an offset sigma of about 2.6 mV (an estimate), and the buffer's differential output resistance of about 0.5 MOhm turns each millivolt into about 0.18 percent of lock error at tt. The samples' detector gain spread by 1.0 percent (sigma) while 13 of them started from the transient fallback, and spreads by 0.38 percent with the supply ramp, where the held bench had read 4.6 percent. That fits R and C alone, so the 1.0 percent came from the samples started off their operating point. Why the held bench read 4.6 percent was not traced. The cascoded class-A sources are to raise the output resistance to 10 MOhm and cut this term about twentyfold.

Mean of the kit's rhigh mismatch
--------------------------------

The kit's rhigh mismatch library draws its sheet-resistance factor as gauss(1, 1, 1), a normal of mean 1 in place of a mean of 0, so every resistor sits one sigma of its own mismatch high. Over 30 seeds this shifts the mean of the bridge's .ac by about -0.28 percent and leaves its spread unchanged. The project cannot change the kit, and lock_error_sigma is a sigma about the mean, so the row is not affected.

CI run time
-----------

The CI of the design before the lock bench took 44 and 74 minutes in two runs (the review's rehearsal of commit f2ad7d7 and the rehearsal of commit d237711), against the aim of 30 minutes. The loop deck sets the floor: its 1.09 ms of the whole IP with the co-simulated controller took 57.5 minutes at ff_1v32_125C. The lock, supply and ripple decks and 30 mismatch samples add to it, and the planted faults run after the other checks. The CI rehearsal of commit abe57b0, with the lock bench, the windowed supply and ripple decks and the integrator in the mismatch bench, took 71.2 minutes and 457 minutes of CPU on 8 cores: 56.9 minutes for the spec rows, where the supply deck at ss_1v08_m35C ran longest (44.5 minutes), and 13.9 minutes for the planted faults. The loop deck at ff took 31.9 minutes there, against 57.5 minutes in the rehearsal of commit d237711, with the same figures to the last digit. The controller's RTL changed between the two and the other runs on the cores differed, and which of these saved the time was not traced. Under 30 minutes the work must come from fewer and shorter transients, which the loop damping (entry 'Loop ringing at a gain of 0.59 a drive period') and a faster divider (pending row ripple_path) would allow. The CI rehearsal of commit 8de5d5c took 68 minutes, of which the three planted faults took 16.0 minutes, most of it the divider fault, which reruns the loopgain bench at every corner. The skew bench would catch that fault in a few minutes, but it is not in the design (entry 'Equal loads on the eight phase lines (second attempt on lock_skew)'), so the divider fault still reads loopgain (pending row divider_fault_bench). The CI rehearsal of commit c3bcfc3, with the loop deck at xtrtol 4, took 75.6 minutes and 475 minutes of CPU: 60.8 minutes for the spec rows, where the supply deck at ss_1v08_m35C ran longest (45.2 minutes) and the loop deck at ff took 36.4 minutes, and 14.3 minutes for the planted faults. With the model bench, the CI rehearsal of commit 640f801 took 86.5 minutes and 503 minutes of CPU, against 75.6 and 475 for commit c3bcfc3. signoff started the model bench 47 minutes into the spec rows, after every deck bench, and its three runs of 17 to 23 minutes set the end of that phase, with at least five of the eight cores idle in its last 12 minutes. Most of each run is its lock of the whole IP, which needs no block parameter and could run beside the block decks, but that was not tried. The CI rehearsal of commit 04a8941, which changed only documents, took 89.8 minutes and 525 minutes of CPU, with the model bench started 49.5 minutes into the spec rows.


Buffer bench at the fast and cold crossing
------------------------------------------

At ff_wcs_1v32_m35C (fast MOS, wcs passives, 1.32 V, -35 C) the cb bench's integrator load sits at its low rail (out at 1 mV), with op and on 72 mV apart, where every other crossing and corner holds them within 4 mV (make crossings, doc/crossings.rst). The bench parks the clocks and holds the drive static, and in its operating point the bridge feeds 38.5 nA of DC into the three positive buffer inputs (11.3, 15.9 and 11.3 nA through the sense sources), with positive_mid 7.5 mV above ip1. The 10 MOhm across Cint cannot carry that, so the integrator rails. The phase margins there are still 52.7, 58.3 and 109.6 degrees. Where the DC comes from is not traced yet: cap_cmim has no leakage in the kit's model, and an isolated rhigh segment with its bulk on its port carries only the current of its own voltage drop.

Integrator offset across the corners (second attempt)
-----------------------------------------------------

The integrator's systematic offset was read against its output level with op swept open-loop and on at vdd - 0.37 V (scratch bench, .dc at each corner, Cint 20 pF). The first cut (sink 8 um / 2 um, input pair 4 um / 1 um) reads -1.83, -1.77 and -1.94 mV at tt, ss and ff with the output at 0.6 V, and moves by about 1.8 mV a volt of output, which is its finite gain of about 55 dB. A narrower sink shifts every corner alike but pulls them apart: at 6 um the three read -0.49, -0.86 and +0.37 mV, and at 5 um +0.25, -0.35 and +1.66 mV. A longer input pair (8 um / 2 um or 16 um / 4 um) raises the first stage's gain but hardly narrows that spread (-0.07, -0.47 and +0.86 mV with 8 um / 2 um and a 5.5 um sink), because the spread comes from the sink's and the tail's threshold and drain-voltage difference, not from the first stage's gain. No width ratio meets 0.2 mV at all three corners, so the sizes stay as they were (the 5 um sink had also stopped the loop deck at ff, entry above). With the buffer's class-A sources cascoded to 10 MOhm or more, 2 mV of offset drives 0.2 nA, about 0.02 percent of lock error at tt. The offset stays open on the pending list (integrator_offset). A sink and tail with their drains held at the same voltage (a replica or cascoded pair) is the next attempt.

Loop ringing at a gain of 0.59 a drive period
---------------------------------------------

The first entry above put the poles inside a radius of 0.6 for gains of 0.35 to 1.5, with the transfer taken at the start of the period. The transfer comes at 180 degrees, so each drive period integrates half the old and half the new control level, and with the filter and the bridge's group delay the pole at 0.59 sits at 0.75 and 48 degrees (doc/loop_dynamics.rst). The lock runs of the CI rehearsal of commit abe57b0 rang with poles of 0.74 to 0.81, and settled at ss in 167.7 us. Cint is now 20 pF, which gives 0.296 a drive period at tt (signoff sim of bench loopgain at tt_1v20_27C). The lock bench at ss_1v08_m35C then settled in 135.3 us with a lock error of -0.190 percent (signoff sim of bench lock on the schematic with keet_cb extracted and the lumped bridge, Cint 20 pF and the rest as at commit 0539864). The drive-period frequency crossed lock 40 us after the ramp started, overshot by 27 percent, and returned without ringing. The 40 us of the start are the integrator slewing from its start-up level with twice the capacitance.

Buffer output resistance and common mode
----------------------------------------

The first cut's class-A sources (Xtop, 4 um / 1 um) were not cascoded, so the buffer's differential output resistance at op and on with the clocks parked was 2.14, 3.41 and 0.695 MOhm at tt, ss and ff (the cb bench's new rout figure on the first cut). Each source now has a 4 um / 0.5 um PMOS cascode, and the common-gate device is 0.5 um long instead of 0.3 um. The common-mode reference is a replica of a booster and its load plus one NMOS diode near weak inversion (0.606, 0.743 and 0.508 V at tt, ss and ff), and op and on each have a sense pair of their own against it, summed into a cascoded PMOS diode. The cb bench reads 85.7, 42.0 and 51.2 MOhm at tt, ss and ff (signoff sim of bench cb at commit 8de5d5c), against 88, 42.2 and 58 MOhm by hand from the .op, and the drawn cell reads 85.7, 42.0 and 51.2 MOhm (cb_drawn). The input resistance is 334, 345 and 306 ohm, the worst phase margin 60.6 degrees, and the cell draws 17.98 uA at tt.

Four first guesses failed on the way. A long NMOS diode from pbias as the reference gave 0.40 V at tt, which left the common-gate device in triode (rin 696 ohm), and a longer one followed the bias spread the wrong way and collapsed the common-mode loop at ss (op at 0.167 V). op then sat 42 to 69 mV below the reference, because the kit's narrow-width effects make a 4 um / 2 um sink carry 4.9 times a 1 um tail. The summing diode is now cascoded like the sources and 0.75 um wide, and a first width of 1.4 um went the wrong way and collapsed the loop at ss. The cascode-gate diode was 0.5 um / 4 um first, which left the sources 0.101 V where 0.116 V is needed at ss, and 9 um gave 6.15 MOhm at ff_bcs_1v08_125C, so it is 6 um.

Two terms stay open. With the clocks running the resistance falls to 8.3 MOhm at tt and 3.3 MOhm at ff (a scratch bench with op and on held 4 mV apart and ck at 4 f0), and it doubles at half the clock frequency. The chopper edges overlap (low1 falls 2.0 ns before high1 rises at tt), so both switches of a drain conduct for a moment and join op to on. With 2.2 mV of integrator offset that is still only 0.024 percent of lock error at tt and 0.04 percent at ff. At the crossing ss_bcs_1v08_125C the resistance is 1.18 MOhm, because 0.387 V above op is less than the 0.456 V that the two PMOS need at 5.35 uA, so no cascode bias fits there. The lock bench at tt_1v20_27C with the new cell and the first cut's 10 pF Cint locked at -0.332 percent (signoff sim of bench lock in a scratch copy), against -0.519 percent before.

Bridge redrawn with four units a segment
----------------------------------------

The bridge is now drawn with four rhigh units a segment, two in each row. Four units of one length cannot give 5:7:5, so the outer units are 69.08 um and the middle ones 49.31 um long, both 0.9 um wide, and each length holds its share with the unit's two heads (177.8 ohm at typical). Lengths in the plain ratio 7:5 would leave the middle conductance 0.062 percent high by hand, more than the 0.05 percent budget. An .op of the schematic segments (a scratch configuration through signoff sim) gives 459.00 and 327.84 kOhm, 45 ppm above 7:5 at tt_1v20_27C, +169 ppm at ss_1v08_m35C and -161 ppm at ff_1v32_125C, as by hand, because the kit's head resistance does not follow the wcs and bcs sheet resistance. A half of two units enters and leaves on the same side, so its far end runs back over its own units on Metal3.

The first drawing kept the old order of the halves. Its extracted centre was +0.59 percent, and the lock bench at tt_1v20_27C with that bridge extracted gave -0.641 percent, against -0.519 percent with the lumped view on the same machine. Where a drive well's tap faces a detector well, the 69 um units put 1.2 to 1.5 fF between the two ports (dp2 to ip2, dp1 to ip3). The in-phase .ac of the f0 reference counts each such capacitor alike, but the chopped detector weighs dp2 into ip2 at 1.46 times that and dp1 into ip3 not at all, which moves the lock error by -0.08 percent by hand. The halves now lie as ip1 ip3 ip2 dp1 dp2 dp3, so drive and detector meet only at dp1 beside ip2, which the detector weighs as the reference does. The extracted centre is +0.22 percent (236.51 kHz), and the lock bench at tt_1v20_27C with it extracted gives -0.492 percent, settled from 120.0 us (first cut of keet_cb and Cint of 10 pF).

That lock run took 31.9 minutes (34.8 with the first order) against 17.0 minutes with the lumped view, with the same number of time points, so each time point costs about twice as much. Magic extracts the body of every rhigh unit as a floating node (52 a bridge, tied to ground by signoff through 1e15 ohm), with about 8.5 fF to its well. The 56 added rhigh devices explain about a tenth of the extra time, and the rest was not traced. Twice the time on the lock, loop, supply, ripple and mismatch benches would take CI past its 100-minute plan, so those benches still simulate the lumped view, and extracted_loop stays on the pending list.

Equal loads on the eight phase lines (second attempt on lock_skew)
------------------------------------------------------------------

A new skew bench (ck through a copy of the VCO's output stage into keet_div, keet_drive on keet_bridge and the chopper path of keet_cb_core) measured the divider of commit 0539864: the centre segment's drive edges lag its chopper edges by 6.87 ns at tt and 7.88 ns at ff, and the outer segments by 2.5 and 7.0 ns at ff. A redesigned divider launches every phase from a clock edge through a select gate (master while the clock is high, slave while it is low), drives every phase line from an equal 4 um / 2 um inverter, gives p0, p180, p90 and p270 dummy gates so that every line carries one drive pre-inverter and one chopper inverter, feeds the strobe gates from the select nodes, and puts a pre-inverter ahead of each drive inverter, with the logic at 0.5 um and the latches at 4 um. It gives 0.27 ns worst at tt (0.13, 0.11 and 0.27 ns for the three segments) and 4.4 uA for divider and drive. The whole IP from the supply ramp then stopped with 'timestep too small' on node vdd at 5.4 to 5.7 us at ss_1v08_m35C, as in review finding C1, with ramps of 9.8 and 10 us (a short ramp deck through signoff sim). The cause was not found in the time of this attempt, so the divider, the skew bench and its row are not in the design. The 8 um divider stays.

Ripple shift at a gain of 0.3 a drive period (third attempt)
------------------------------------------------------------

The first attempt on ripple_shift filtered the integrator's output ahead of the hold (entry 'Supply ripple aliased by the hold'), and the second read the shift over windows of 25 drive periods, three ringing cycles (entry 'Ripple shift over whole ringing cycles'). The third lowered the loop's gain per drive period from 0.59 to 0.296 at tt with Cint of 20 pF, for a better damped loop (entry 'Loop ringing at a gain of 0.59 a drive period'), together with the cascoded buffer. In the CI rehearsal of commit 8de5d5c the ripple bench read 0.207, 0.084 and 0.043 percent at tt, ss and ff, against 0.208, 0.095 and 0.117 percent in the CI rehearsal of commit abe57b0. ss and ff now meet 0.1 percent and tt does not. Damping the ringing mode did not remove the shift at tt, so what is left there is not the ringing wander that the window catches at one phase but a shift of the lock under ripple. The suspect is still the 8 um divider's supply-dependent edges (pending row ripple_path), which the divider of the second attempt on lock_skew would replace. The CI rehearsal of commit c3bcfc3 gave the same three figures. The row stays pending with its best figure at tt of 0.207 percent.

Benches off the operating point
-------------------------------

Review finding D9 asks the loopgain and mismatch benches to take ck through a copy of the VCO's output stage and to hold op and on at the buffer's common-mode reference. The loopgain bench now takes ck through that copy. Holding op and on at the reference through a unity follower of the buffer's internal node reference (a scratch copy of the loopgain deck at tt_1v20_27C, signoff sim) failed its operating point ('Transient op failed, timestep too small'). Why was not traced: the follower ties op and on to a node of the loop that sets them, which is the first suspect. The bench therefore still holds them at 0.82 V, and the mismatch bench still takes ck from a source with 1 ns edges. Both stay on the pending list (bench_operating_point). A held level taken from a first .op of the buffer with its outputs free, set by alterparam before the transient, is the next attempt.

VCO curve of the model bench
----------------------------

The first VCO deck of the model bench ran ten transients of 40 us, one a vctrl level, and took 10.3 minutes at tt_1v20_27C. Each run spent most of its time on the start-up of the bias and the ring. The deck now holds vctrl at eight levels from 0.3 to 1.0 V in one transient of 86 us, and measures each level over the last 8 us of its 10 us. It took 2.0 minutes at tt.

Detector deck of the model bench
--------------------------------

The first detector deck computed its measurement windows with let before each transient, and every measure failed with "cannot evaluate right hand side", because a new analysis makes a new plot and the vectors of the old one are gone. The deck now passes every window to the transient as a variable (set name = "$&vector").

Transistor frequency of the model bench
---------------------------------------

The first runs of the model bench at ss_1v08_m35C and ff_1v32_125C printed error_pct = 99.9 percent. The post code returns the locked frequency in Hz, and bench/model.py scaled it by 1e3 once more. With the scale removed, the same runs give 0.085 and 0.071 percent, and the run at tt gives 0.047 percent (signoff sim of bench model on commit 2cadeac, figures recomputed from the logs of those runs).

VCO gain fault on the model bench
---------------------------------

The planted fault tests/faults/vco_gain_resistor_tenfold.patch, applied to a copy, was run through the model bench at tt_1v20_27C (signoff sim). The model's VCO gain over 0.4 to 0.8 V fell from 1.530 to 0.164 MHz/V, and its curve topped out at 471 kHz, short of the 950.5 kHz lock. The model then ran at 483.4 kHz with its integrator at the top of its swing, and the bench stopped with an error, because the transistors' window of 25 drive periods of f0 held only 12 drive periods of the slow VCO. The bench now prints its block parameters before the lock run, so a stopped run still logs them. CI runs this fault against vco_range_high alone, because the model bench takes 19 to 25 minutes a corner and a fault reruns it at all three.

Buffer starved at the loopgain bench's held outputs
---------------------------------------------------

The .noise deck of the model bench first held op and on at 0.82 V, as the loopgain bench does. There the common-mode loop drives the cascode gate to 0.99 V at tt, and the buffer's class-A sources carry 4.8 nA instead of 2.42 uA, so the held outputs sink 7.2 uA each. The noise deck now holds the outputs where they carry no common-mode current (0.587, 0.708 and 0.503 V at tt, ss and ff), which is where the common-mode loop holds them in the IP, and prints the 0.82 V figure for comparison only (2.02 against 2.90 pA/rtHz at tt). The loopgain bench still holds 0.82 V. Its detector gain of 1.090 uA at tt (CI rehearsal of commit c3bcfc3) is close to the 1.083 uA that the model bench measures with the integrator in place, so its rows are not moved much, but it stays on the pending list as bench_operating_point.
