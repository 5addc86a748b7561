# KEET

KEET is a resistor-based temperature sensor IP for IHP SG13G2 (sg13_lv devices, 1.2 V supply from 1.08 to 1.32 V, -35 to 125 C). A nine-stage current-starved ring VCO is frequency-locked, at four times the drive frequency, to a differential Wien bridge of rhigh resistors and cap_cmim capacitors. A chopped common-gate current buffer demodulates the bridge current with the quadrature clock, and a two-stage OTA integrates the phase error into the VCO control voltage. Because rhigh has a temperature coefficient of about -2300 ppm/K and cap_cmim one of 3.6 ppm/K, the locked frequency measures temperature. A SystemVerilog controller counts VCO edges against the 32.768 kHz RTC clock.

```
            +------+  nbias, pbias, nres   (to every block)
  vdd ----->| bias |------------------------------------------------------+
            +------+                                                      |
   vctrl +-----+ ck  +-----+ 8 phases  +-------+ dp1..3  +--------+ ip1..3  +----+ op,on +-----+
  +----->| vco |---->| div |--------->| drive |-------->| bridge |-------->| cb |------>| ota |--+
  |      +-----+  |  +-----+  |        +-------+ dn1..3  +--------+ in1..3  +----+       +-----+  |
  |               |           +------ 45, 90, 135 deg and inverses --------^  sample, transfer  |
  |               +--> conversion controller (SystemVerilog): count[19:0], done                 |
  +---------------------------------------------------------------------------------------------+
```

Every analog block is a hand-written transistor schematic, and keet_bridge and keet_cb also have drawn layouts. The controller is synthesisable SystemVerilog, placed and routed by the kit's OpenROAD flow. The whole IP locks from a supply ramp at every corner, and a fast conversion counts within 1 LSB of the VCO edges. A real-number SystemVerilog model of the loop takes its parameters from block simulations at each corner and locks within 0.1 percent of the transistors. Every row of the specification is met on the schematic with keet_cb extracted, except the ripple shift at typical. The table below gives the state of each row, and the [datasheet](doc/datasheet.md) gives the frequency against temperature, the trimmed inaccuracy and the resolution of each speed.

## Quick start

You need the machine's tools on PATH: ngspice 45 with the kit's OSDI models under PDK_ROOT, Icarus Verilog, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, KLayout, GNU make, and Python 3 with numpy, scipy, pytest and the klayout module (and matplotlib for `make datasheet`). You also need `signoff`, the project's sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending.

Run the measurement tests and the whole sign-off, and print the open items:

    make test

This is what CI runs (`bash .ci/run` installs the Python packages and then calls `make test`). It draws both layouts, builds the controller for co-simulation, runs pytest, and then `signoff run` on signoff/keet.toml, signoff/keet_bridge.toml and signoff/keet_cb.toml.

Run one bench at one corner while you work, for example the lock from a supply ramp at typical:

    make rtl layout
    signoff sim signoff/keet.toml lock --corner tt_1v20_27C

signoff sim prints every figure of the bench and each row's verdict, and leaves the deck, log and waveforms of the run under build/signoff/keet/spec. The bench names are those of the results table. Other targets:

| command | what it does |
|---|---|
| `make logic` | runs the controller's Icarus testbench and reset test, with the real-number model as its clock |
| `make model-tb` | runs the real-number model alone on bench/keet_model_tt.params (lock, 20 fine and 20 fast conversions) |
| `make -j8 datasheet-runs`, then `make datasheet` | locks the whole IP with keet_bridge and keet_cb extracted at each corner and five temperatures (outside CI, 25 to 35 minutes a run), then writes doc/datasheet/temperature.csv and the datasheet's plots |
| `make flow` | takes the controller through the OpenROAD flow into build/flow |
| `make -j4 crossings` | runs every block bench at the crossings of MOS and passive corners and writes doc/crossings.rst (outside CI, 22 minutes with four at a time) |
| `make flow-png`, `$PYTHON_EXE layout/keet_bridge_png.py`, `$PYTHON_EXE layout/keet_cb_png.py` | redraw the layout pictures in doc/ |

## Pins

The analog top cell is keet (spice/keet.spice). The controller keet_conv (rtl/keet_conv.sv) takes ck as its clk.

| cell | pin | direction | description |
|---|---|---|---|
| keet | vdd | supply | 1.08 to 1.32 V |
| keet | vss | supply | ground |
| keet | ck | out | VCO clock, four times the locked drive frequency (600 kHz to 1.8 MHz over the corners) |
| keet | vctrl | out | VCO control voltage, for test only |
| keet_conv | clk | in | the VCO clock ck |
| keet_conv | rtc | in | 32.768 kHz RTC clock, synchronised inside |
| keet_conv | rst_n | in | asynchronous reset, active low, released on clk |
| keet_conv | fine | in | 0 selects the fast gate of 32 RTC periods, 1 the fine gate of 4096 |
| keet_conv | start | in | high requests a conversion, held until done rises |
| keet_conv | count[19:0] | out | VCO edges inside the gate, saturating at full scale |
| keet_conv | done | out | high from the end of a conversion until start falls |

## Results

Every figure below is from the CI rehearsal of commit 640f801 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores), which passed in 86.5 minutes. Its `signoff run signoff/keet.toml` ended SIGNOFF OPEN, with 24 of 25 spec items met, the one failure (ripple_shift) on the pending list and all three planted faults caught, and signoff/keet_bridge.toml and signoff/keet_cb.toml ended SIGNOFF PASS. Every circuit figure equals that of the rehearsal of commit c3bcfc3, because no circuit changed between them. The CI rehearsal of commit 04a8941, which changed only documents, gave every figure of the table again with the same verdicts. In the benches of the whole IP, keet_cb is simulated extracted from its layout and keet_bridge as its schematic view of one rhigh a half segment (the view column says "schematic, keet_cb extracted"). A pending row gives its best figure here and its cause in the doc/failures.rst entry named in brackets.

| row | bench | limit | tt_1v20_27C | ss_1v08_m35C | ff_1v32_125C | state | view |
|---|---|---|---|---|---|---|---|
| function_typical | loop | at most 1 LSB | 0 LSB (count 931) |  |  | met | schematic, keet_cb extracted |
| function_corners | loop | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | met | schematic, keet_cb extracted |
| lock_error_typical | lock | -0.5 to 0.5 % | -0.284 % |  |  | met | schematic, keet_cb extracted |
| lock_error_corners | lock | -1.5 to 1.5 % | -0.284 % | -0.147 % | -1.061 % | met | schematic, keet_cb extracted |
| lock_error_corners_stretch | lock | -0.5 to 0.5 % | -0.284 % | -0.147 % | -1.061 % | stretch, printed, missed at ff | schematic, keet_cb extracted |
| settling | lock | at most 150 us | 87.4 us | 136.9 us | 57.3 us | met | schematic, keet_cb extracted |
| supply_sensitivity | supply | at most 0.25 % | 0.119 % | 0.165 % | 0.212 % | met | schematic, keet_cb extracted |
| ripple_shift | ripple | at most 0.1 % | 0.207 % | 0.084 % | 0.043 % | pending at tt after three attempts (Ripple shift at a gain of 0.3 a drive period (third attempt)) | schematic, keet_cb extracted |
| supply_current | loop | at most 100 uA | 45.95 uA |  |  | met | schematic, keet_cb extracted |
| lock_error_sigma | mismatch | at most 0.3 % (30 samples) | 0.243 % |  |  | met | schematic, keet_cb extracted |
| vco_range_low | vco | at least 10 % (-35 C, 125 C) | 55.0 %, 40.7 % | 56.4 %, 38.4 % | 55.4 %, 43.9 % | met | schematic |
| vco_range_high | vco | at least 10 % (-35 C, 125 C) | 42.5 %, 46.9 % | 22.7 %, 33.8 % | 51.9 %, 52.7 % | met | schematic |
| integrator_stability | ota | at least 45 deg | 87.1 deg | 86.3 deg | 89.2 deg | met | schematic |
| buffer_stability | cb | at least 45 deg | 60.6 deg | 61.7 deg | 61.8 deg | met | schematic |
| bias_startup | bias | at most 10 us (1 us, 1 ms ramp) | 0.109 us, 0 us | 0.311 us, 0 us | 0.015 us, 0 us | met | schematic |
| model_agreement | model | at most 0.5 % | 0.047 % | 0.085 % | 0.071 % | met | model against schematic, keet_cb extracted |
| fine_spread_stretch | model | at most 2 LSB (.noise estimate) | 0.927 LSB |  |  | stretch, met | model |
| logic_bench | logic | 0 failures | 0 |  |  | met | RTL |
| logic_reset | logic | 0 unknown bits | 0 |  |  | met | RTL |
| flow_violations | flow | 0 | 0 |  |  | met | routed layout |
| flow_setup_slack | flow | at least 0 ns | +9.649 ns |  |  | met | routed layout |
| flow_hold_slack | flow | at least 0 ns | +0.099 ns |  |  | met | routed layout |
| bridge_centre (project) | bridge | -2 to 2 % | +1.03 % |  |  | met | schematic (lumped view) |
| bias_current (project) | bias | at least 0.4 uA | 1.433 uA | 0.822 uA | 3.096 uA | met | schematic |
| detector_sign (project) | loopgain | above 0 uA | 1.090 uA | 0.679 uA | 2.003 uA | met | schematic, keet_cb extracted |
| loop_gain (project) | loopgain | 0.2 to 0.35 | 0.298 | 0.286 | 0.277 | met | schematic, keet_cb extracted |
| cb_output_resistance (project) | cb | at least 10 MOhm | 85.7 MOhm | 42.0 MOhm | 51.2 MOhm | met | schematic |
| bridge_centre_extracted (keet_bridge) | bridge | -2 to 2 % | +0.22 % |  |  | met | extracted |
| cb_input_resistance (keet_cb) | cb_drawn | at most 0.2 % of its segment | 0.103 % | 0.106 % | 0.093 % | met | extracted |

The figure of supply_sensitivity is the largest shift of the locked frequency at 1.08 or 1.32 V from its value at 1.20 V. The movement from 1.08 to 1.32 V is larger, because the frequency rises with the supply and the two shifts add: +0.204, +0.258 and +0.361 percent of the 1.20 V value at tt, ss and ff (bench supply, CI rehearsal of commit 04a8941, schematic with keet_cb extracted).

The ripple shift misses at typical after three attempts, and the skew between each segment's drive and chopper edges, the drawn bridge in the loop benches and the trim of the outer segments are still open (signoff/pending). With both drawn blocks extracted, outside CI, the whole IP locks at -0.245, -0.112 and -1.017 percent at tt, ss and ff, each at its corner's own temperature (bench near_lock, make datasheet-runs on commit 7dbbad2, in the datasheet), against -0.284, -0.147 and -1.061 percent with the lumped bridge above. The block benches ran at six crossings of MOS and passive corners outside CI on commit 157f101, before the cascoded buffer, the redrawn bridge and the 20 pF Cint (make crossings, doc/crossings.rst), and have not been run again (pending row crossings). The flow and logic rows stand at one corner, because their benches run with no SPICE corner (the flow times its own slow and fast Liberty corners). The testbench gave 0 failures, and 10 with the planted logic fault applied to a copy (make logic, run earlier on the same RTL). The z-domain model of the sampled loop that sets the gain per drive period is in doc/loop_dynamics.rst.

## Blocks

| cell | file | benches | layout | rows |
|---|---|---|---|---|
| keet_bias | spice/keet_bias.spice | bias | | bias_startup, bias_current |
| keet_vco | spice/keet_vco.spice | vco, loopgain | | vco_range_low, vco_range_high |
| keet_div | spice/keet_div.spice | loopgain, mismatch | | loop_gain (through the detector) |
| keet_drive | spice/keet_drive.spice | bridge | | bridge_centre |
| keet_bridge | spice/keet_bridge.spice, and spice/keet_bridge_lumped.spice for the loop benches | bridge | layout/keet_bridge.tcl | bridge_centre, bridge_centre_extracted |
| keet_cb | spice/keet_cb.spice | cb, cb_drawn, loopgain | layout/keet_cb.tcl | buffer_stability, cb_input_resistance, cb_output_resistance, detector_sign |
| keet_ota | spice/keet_ota.spice | ota | | integrator_stability |
| keet (top) | spice/keet.spice | lock, loop, supply, ripple, mismatch, model | | lock_error_typical, lock_error_corners, settling, supply_sensitivity, ripple_shift, supply_current, function_typical, function_corners, lock_error_sigma |
| keet_model | rtl/keet_model.sv | model, logic | | model_agreement, fine_spread_stretch |
| keet_conv | rtl/keet_conv.sv | logic, flow, loop | flow/ | logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack |

The benches are plain ngspice decks in bench/, and a post step in measure/ measures frequencies from the ck waveform where a bench needs it. The analysis behind the figures and the hand check of each block are in doc/analysis.rst, every design failure with its cause and fix is in doc/failures.rst, the review findings with the runs that cover them are in doc/design_review.rst, and the block benches at the crossings of MOS and passive corners are in doc/crossings.rst.

## Benches

| bench | what it runs |
|---|---|
| lock | the whole IP without the controller from a 10 us supply ramp at reltol 1e-4, 26 drive periods past 200 us. The post step takes settle_us (the drive-period average within 0.1 percent of its final value, the mean of the last 24 drive periods), error_pct (the mean over whole drive periods from settle_us to the end, against four times f0 from .ac of a second bridge with its drive in the same deck) and spread_pct (the sigma of the drive-period frequency in that window) |
| loop | the whole IP with the controller co-simulated in Icarus through d_cosim, from a supply ramp through one fast conversion (1.09 ms at reltol 1e-3). It gives count_error_lsb against the VCO edges between the RTC edges that open and close the gate, and idd_ua, the mean supply current once locked |
| supply | the whole IP held at 1.08, 1.20 and 1.32 V in turn in one run, each level for settling and a window of 25 drive periods. shift_pct is the larger shift of the 1.08 and 1.32 V windows against 1.20 V, with each window's spread printed beside it |
| ripple | the whole IP on a clean supply, then with 50 mV peak-to-peak 10 MHz square ripple with 1 ns edges, each part with a window of 25 drive periods. shift_pct is the shift of the rippled window against the clean one |
| mismatch | divider, drive, bridge, buffer and integrator with ck from a source at 4 f0 and 0.5 percent above, one mismatch sample a run. The integrator's drift from drive period 3 to 7 gives the frequency where the detector loaded by keet_ota crosses zero |
| vco | the VCO at vctrl = 0.3 V and vdd - 0.3 V against 4 f0 from .ac, at -35 and 125 C |
| loopgain | detector gain and sign with ck from a source through a copy of the VCO's output stage, the VCO gain at the lock point, and the gain per drive period |
| ota, cb | the integrator loop and the buffer's local and common-mode loops by Tian's method, with the operating point printed, the buffer's input resistance at 236 kHz, its differential output resistance at 10 Hz with the clocks parked (rout_mohm), and the integrator's systematic offset (offset_mv) |
| bias | reference start-up after ramps of 1 us and 1 ms, and the reference current at the end |
| bridge | .ac zero-phase frequency of the bridge with its drive against 236 kHz |
| model | a command bench (bench/model.py) that simulates, at its corner, the VCO curve at eight vctrl levels (bench/model_vco.sp), the detector gain and zero with keet_ota in place and ck through a copy of the VCO's output stage at 0.5 percent below and above 4 f0 (bench/model_detector.sp), the .noise densities of the detector and the integrator (bench/model_noise.sp), and one lock of the whole IP started with vctrl and the holds at 0.6 V (bench/near_lock.sp, window of the last 25 of 49 drive periods). It runs the model in Icarus from the same start, with 20 fine and 20 fast conversions through keet_conv, and prints error_pct (the model's locked frequency against the transistors'), fine_spread_lsb, fast_spread_lsb and the parameters |
| logic, flow | the controller's Icarus testbench around the real-number model, and the controller's OpenROAD flow, command benches with no corners |

### Run times

The minutes below are the wall time of each run in the CI rehearsal of commit 04a8941, from its deck to its last file (the post step or the command's log), with up to eight runs sharing the 8 cores. The whole `bash .ci/run` took 89.8 minutes and 525 minutes of CPU (user and system time of the machine over the run, which ran nothing else). Of that, `signoff run signoff/keet.toml` took 72.9 minutes for the spec rows and 16.4 minutes for the three planted faults, which rerun their rows at every corner, and the two drawn blocks took less than a minute together. signoff started the model bench 49.5 minutes into the spec rows, after the decks, so its three runs set the end of that phase. On a machine with fewer cores the total grows towards the CPU time divided by the cores, and the longest runs (supply at ss, loop at ff, ripple at ss) set the floor.

| bench | tt_1v20_27C | ss_1v08_m35C | ff_1v32_125C |
|---|---|---|---|
| supply | 36.7 | 43.6 | 28.3 |
| ripple | 30.2 | 35.2 | 21.8 |
| loop | 22.9 | 15.6 | 36.9 |
| lock | 19.7 | 16.6 | 24.7 |
| model | 23.4 | 19.3 | 17.6 |
| mismatch (30 samples) | 23.9 from the first start to the last end | | |
| loopgain | 7.0 | 6.5 | 8.2 |
| vco (-35 C and 125 C) | 1.9 and 2.2 | 1.3 and 1.6 | 3.0 and 3.2 |
| ota | 0.4 | 0.4 | 0.3 |
| cb, bias, bridge | 0.1 or less each | | |
| flow, logic (no corner) | 1.5 and 1.4 | | |

## Supply current

The loop bench measures the whole analog IP's mean supply current once locked: 45.95 uA at tt_1v20_27C (27.55 uA at ss_1v08_m35C and 109.13 uA at ff_1v32_125C, where no row applies), in the CI rehearsal of commit 640f801. The controller's power comes from the flow's report on its routed layout at typical (1.2 V, 25 C) with OpenSTA's default activity, an estimate: 4.88 uA at the typical lock of 944 kHz. The two add up to 50.8 uA of the 100 uA row, against 61 uA in the budget.

| block | budget at 1.2 V, 27 C | measured or estimated |
|---|---|---|
| bias, VCO, divider and drive, bridge, buffer, integrator | 56 uA | 45.95 uA together (bench loop) |
| controller | 5 uA | 4.88 uA (flow power report, default activity) |
| total | 61 uA of 100 | 50.83 uA |

## Conversion controller

The controller follows a four-phase handshake with its host. You set fine and raise start, and hold start high until done rises. done and count then hold for as long as start stays high, and a start held high starts no new conversion. Once you lower start, done falls within three clk periods, and you raise start again only after you have seen done low. start is synchronised into the VCO domain as rtc is, and fine is latched when start is accepted, three clk periods after start rises. fine must therefore be steady from the rise of start for those three periods, and a later change does not alter the gate's length. A low rst_n clears count and done at once, also with the clocks stopped, and aborts a running gate. The controller leaves reset on the second clk edge after rst_n rises.

A conversion opens its gate on the first synchronised RTC rising edge after start and counts clk edges until the 32nd (or 4096th) synchronised RTC edge after it. The count therefore lies within one LSB of the VCO edges between the two RTC edges. In ngspice the controller runs in Icarus through d_cosim, behind a wrapper with one input and one output vector (rtl/keet_conv_cosim.sv), built by `make rtl`.

`make logic` runs the controller's testbench (bench/keet_conv_tb.sv) in Icarus around the real-number model. clk is the model's ck. The model first locks from 0.6 V at its typical parameters (bench/keet_model_tt.params, written by the model bench at tt), and must lie within 0.05 percent of four times its detector zero after 50 drive periods. For the other cases the testbench scales the model's bridge, detector gain and VCO curve by one factor, so that the loop locks again at 536 kHz to 2.7 MHz (9.14 MHz for the saturated count) with the same gain per drive period. The host runs on a clock of its own and samples done through two flip-flops. Every count must equal the clk edges inside the gate and lie within one LSB of the clk edges that the testbench counts between the rtc edges that open and close the gate, and every gate must span exactly 32 or 4096 rtc periods. The cases cover both gates, start held past done, start raised again as soon as done falls, fine changed during a gate, reset during a gate and a saturated count. The testbench prints `reset_unknowns`, the number of unknown output bits seen at and after reset, and then `failures`. `make logic` fails only if the testbench does not compile or does not reach both lines.

## Controller layout

![keet_conv](doc/keet_conv.png)

keet_conv is placed and routed by the kit's OpenROAD-flow-scripts (platform ihp-sg13g2, found through FLOW_HOME). `make flow` takes whatever rtl/keet_conv.sv holds through the stock flow into build/flow. flow/run.py empties the run folder, runs the flow with flow/config.mk, flow/constraint.sdc and the hooks beside them, then the kit's minimal KLayout DRC deck on the final GDS and a power report at typical, and prints `violations`, `setup_slack_ns` and `hold_slack_ns`. Its progress and every other figure go to stderr and to build/flow/keet_flow.txt. The same script is the command bench flow of signoff/keet.toml. NUM_CORES is taken from nproc, and the detailed router runs with the single OR_SEED 1.

Timing is repaired and judged at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a derate of 0.95 early and 1.05 late on every delay. The slack is read from the extracted final layout. The violation count adds the detailed router's DRC markers, the antenna checker's violating nets and pins, the final slew, capacitance and fanout violations and the markers of the KLayout deck. The deck runs with its global density rules switched off, because they apply to the whole chip after its fill, and the flow draws no Activ or GatPoly fill. With them, the block alone breaks the 13 global and 800 um tile density rules.

| port | constraint | reason |
|---|---|---|
| clk | 100 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold | covers the VCO's top of about 2.7 MHz with a margin of more than three |
| rtc, start | max delay 10 ns, no hold check | asynchronous, and each enters only the first stage of its synchroniser |
| fine | max delay 100 ns, no hold check | read only when a synchronised start is accepted, at least two periods after the host sets it |
| rst_n | max delay 10 ns, no removal check | clears only the reset synchroniser, which releases the internal reset on clk |
| count[19:0], done | max delay 100 ns, no hold check | static while done is high, read by the host after its own synchroniser has seen done |

Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

| figure (bench flow in the CI rehearsal of commit abe57b0, routed layout) | value |
|---|---|
| violations | 0 |
| worst setup slack, slow and fast | +9.649 ns and +9.858 ns |
| worst hold slack, slow and fast | +0.316 ns and +0.099 ns |
| cells after the flow | 314, and fill cells |
| cell area | 4,705 um2 |
| die | 141.12 um by 142.38 um (20,093 um2), core 100.80 um by 98.28 um |
| wall time | 1.7 minutes under signoff, where nproc reads 1, and 2.1 minutes with NUM_CORES = 8 while ngspice runs shared the cores |

The power is reported on the routed and extracted layout with the typical Liberty (1.2 V, 25 C) and OpenSTA's default activity of 0.1 transitions a clk period at each input, propagated through the logic, so it is an estimate and not a simulated workload.

| clk | power | current at 1.2 V |
|---|---|---|
| 944 kHz (typical lock, 4 x 236 kHz) | 5.86 uW | 4.88 uA |
| 2.7 MHz (the VCO's top) | 14.74 uW | 12.28 uA |
| 10 MHz (the constraint) | 49.51 uW | 41.26 uA |

The kit has slow Liberty only at 125 C, so no slow and cold corner is timed.

## Bridge layout

![keet_bridge](doc/keet_bridge.png)

keet_bridge is drawn by layout/keet_bridge.tcl from the kit's rhigh and cap_cmim generators, and `make layout` writes build/layout/keet_bridge.gds. The 48 rhigh units, 0.9 um wide, lie in two rows of 24 with a dummy at each end, tied to vss with the substrate. Each segment has four units, two in each row, 69.08 um long in the outer segments and 49.31 um in the middle ones, so that each length holds its share of 5:7:5 with the unit's two heads. The halves lie as ip1 ip3 ip2 dp1 dp2 dp3 from the left edge to the centre, so that drive and detector wells meet only where dp1 faces ip2 (doc/failures.rst, 'Bridge redrawn with four units a segment'). Each segment has half its units in each row, and row B is row A turned by 180 degrees, so every segment has its centroid on the centre of the block. Each half segment sits in an n-well of its own, tapped on its outer side and tied to the segment's port, so the body capacitance of the units goes to the drive or buffer port instead of the substrate. The four 5 pF capacitors form a 2 x 2 array below, with the positive series capacitor top right and its shunt bottom left, and the negative pair on the other diagonal. Ports are labelled on Metal1 at the top edge (vss on the left substrate strip). Magic writes rhigh without nSD and EXTBlock, so layout/keet_bridge_implants.py adds both over the rhigh rows.

| figure (signoff run signoff/keet_bridge.toml in the CI rehearsal of commit 640f801, extracted layout) | value |
|---|---|
| DRC (kit deck) | no violation |
| LVS | 52 devices and 13 ports match |
| area | 36,872 um2 |
| rhigh devices | 48 units and 4 dummies |
| typical centre, extracted | +0.22 % (at least -2 and at most 2), met |
| planted fault (a detector input on the top node) | caught by LVS |

The loop benches still simulate the lumped view, spice/keet_bridge_lumped.spice, because with the drawn bridge extracted the lock bench took 31.9 against 17.0 minutes at tt (pending row extracted_loop).

## Current buffer layout

![keet_cb](doc/keet_cb.png)

keet_cb is drawn by layout/keet_cb.tcl from the kit's MOS generators, and `make layout` writes build/layout/keet_cb.gds. The six slices lie in one row in the order p1 n2 p3 | n3 p2 n1, so that each pair of a positive and a negative slice is mirrored about the row's centre and all three pairs share one centroid. Each slice has its two commutator gates and the PMOS cascodes of its class-A sources beside it, and the common-mode loop (the reference, the two sense pairs and the cascode-gate bias) and the six chopper inverters sit at the left end. The six chopper lines are full-width Metal3 tracks of equal length, shielded by vss on both sides. signoff/keet_cb.toml judges the drawn cell alone, and signoff/keet.toml simulates it extracted wherever a bench instantiates keet_cb whole. The cb bench opens the slices' local loops, so it instantiates their schematic subcircuits from spice/keet_cb.spice.

| figure (signoff run signoff/keet_cb.toml in the CI rehearsal of commit 640f801, extracted layout) | value |
|---|---|
| DRC (kit deck) | no violation |
| LVS | 85 devices and 18 ports match |
| area | 3,588 um2 |
| input resistance, extracted (share of its segment, at most 0.2 %) | 0.103 % tt, 0.106 % ss, 0.093 % ff |

keet_cb has no planted layout fault of its own.

The cb_drawn bench loads the buffer with its integrator, closed at DC by 10 MOhm across Cint so that it stays in its linear range (doc/failures.rst, 'Current buffer bench with its integrator at a rail').

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one leaf cell a file and the top level keet.spice |
| rtl/ | the conversion controller keet_conv.sv, its d_cosim wrapper and the real-number model keet_model.sv |
| bench/ | the ngspice benches that signoff runs, the model bench's script and decks, the f0 reference that the loop bench's post step runs, and the Icarus testbenches of the controller and the model |
| measure/ | the Python measurements that the benches call as their post step |
| tests/ | pytest cases of the measurements with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| flow/ | the controller's OpenROAD flow: config.mk, constraints, hooks, run script and picture script |
| layout/ | the Magic Tcl scripts of the bridge and the current buffer, the bridge's implant step and the picture scripts |
| tools/ | the generators of doc/crossings.rst and of the datasheet's table and plots, and the z-domain loop model |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet (doc/datasheet.md, with its table, plots and extracted configuration in doc/datasheet/), the analysis, the loop dynamics, the design review, the design failures, the crossings and the layout pictures |
