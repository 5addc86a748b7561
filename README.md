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

Every block is a hand-written transistor schematic, and keet_bridge and keet_cb also have drawn layouts (see their sections). The block rows hold at every corner. The whole loop, with the controller co-simulated, locks and makes a fast conversion at every corner with a count within 1 LSB of the VCO edges, and locks within 0.5 percent of four times the bridge's f0 at typical (at ff it misses the 1.5 percent of the corners). The state of each row is in the table below and in `signoff/pending`.

## Results

Every figure below is from the CI rehearsal of commit d237711 (`bash .ci/run` on a clean clone with an empty HOME, 8 cores), whose `signoff run signoff/keet.toml` ran every bench at the three corners of the locked limits and ended SIGNOFF OPEN, with 13 of 23 spec items met and every failure on the pending list. Its loop figures are the same to the last digit as those of `signoff sim signoff/keet.toml loop` at each corner before the commit, and its block figures as those of the CI rehearsal of commit 1494e8e. The CI rehearsal of commit 0be8500, whose circuits are the same, passed in 99.8 minutes and gave every figure of the table again to the last digit. It shared the 8 cores with up to seven scratch simulations for its first hour, so its loop took 55.6, 39.8 and 81.6 minutes at tt, ss and ff, against a bench limit of 95 minutes. The figures come from the schematic, except that keet_cb is simulated extracted wherever a bench instantiates it whole, and keet_bridge is simulated as its view of one rhigh a half segment.

| row | limit | tt_1v20_27C | ss_1v08_m35C | ff_1v32_125C | state |
|---|---|---|---|---|---|
| function (count error) | at most 1 LSB | 0 LSB (count 927) | 0 LSB (count 588) | 0 LSB (count 1703) | met |
| lock error | 0.5 % typical, 1.5 % corners | -0.483 % | -0.137 % | -1.930 % | typical met, corners pending |
| settling from a supply ramp | at most 150 us | not settled by 1088.8 us (numerical jitter) | not settled by 1085.4 us | not settled by 1089.4 us | pending |
| supply current (row at typical) | at most 100 uA | 46.1 uA | 27.5 uA | 108.7 uA | met |
| supply sensitivity | at most 0.25 % | not run by signoff | not run by signoff | not run by signoff | pending (tool) |
| ripple shift | at most 0.1 % | 1.070 % | 1.828 % | 0.045 % | pending |
| lock-error sigma (30 seeds) | at most 0.3 % | 0.205 % | | | met |
| VCO range, low margin (-35 C, 125 C) | at least 10 % | 55.0 %, 40.7 % | 56.4 %, 38.4 % | 55.4 %, 43.9 % | met |
| VCO range, high margin (-35 C, 125 C) | at least 10 % | 42.5 %, 46.9 % | 22.7 %, 33.8 % | 51.9 %, 52.7 % | met |
| integrator stability | at least 45 deg | 87.1 deg | 86.3 deg | 89.2 deg | met |
| buffer stability | at least 45 deg | 56.6 deg | 57.9 deg | 58.4 deg | met |
| bias start-up (1 us ramp, 1 ms ramp) | at most 10 us | 0.109 us, 0 us | 0.311 us, 0 us | 0.015 us, 0 us | met |
| bridge centre (project row) | within 2 % of 236 kHz | +1.03 % | | | met |
| detector gain and sign (project row) | above 0 | 1.08 uA | 0.68 uA | 2.00 uA | met |
| loop gain per drive period (project row) | 0.3 to 1.0 | 0.592 | 0.572 | 0.553 | met |
| model agreement | at most 0.5 % | not built | not built | not built | pending |
| logic bench, reset, flow | 0 failures, 0 unknowns, no violations, no negative slack | not built | | | pending |

The drawn blocks have their own configurations: signoff/keet_bridge.toml holds the extracted bridge centre (+0.38 %), and signoff/keet_cb.toml the extracted input resistance (0.075 %, 0.111 % and 0.062 % of its segment at tt, ss and ff). With the drawn units in series the bridge's schematic centre is +0.95 %. doc/crossings.rst has every block bench at the crossings of MOS and passive corners (`make crossings`, run once outside CI on the design before the 8 um divider and the OTA's filter ahead of the hold). All 58 figures were met there.

The loop deck runs at reltol 1e-3 with trapezoidal integration, and sets xtrtol 5, because ngspice lowers trtol to 1 for a circuit with an XSPICE device, which cost 2.3 times the CPU (doc/failures.rst, 'trtol lowered by the co-simulation'). In the CI rehearsal of commit d237711 its 1.09 ms took 32.9 minutes at tt_1v20_27C, 21.1 minutes at ss_1v08_m35C and 57.5 minutes at ff_1v32_125C, where the VCO runs near 1.74 MHz, with its post step (1.81, 1.16 and 3.17 s of wall time per simulated microsecond, sharing the 8 cores with the other benches). signoff sim of the same deck took 42.8, 28.1 and 55.6 minutes (2.36, 1.55 and 3.06 s of CPU per simulated microsecond) on a machine that was running other simulations, and a scratch copy at tt with eight at a time 49.5 minutes. At reltol 1e-3 the mean over the gate also carries a numerical spread: a scratch copy at xtrtol 7 read -1.526 % at ff against -1.930 % here. Each drive period also carries a numerical jitter of 0.34 percent (sigma), which keeps the settling row from being judged on this deck.

Where the lock error comes from is only partly known. Scratch runs of the detector with ck from a source (the mismatch bench's circuit without mismatch, outside signoff, schematic with keet_cb extracted) cross zero at +0.04, -0.21 and -0.89 percent at ss, tt and ff with op and on held at 0.82 V, and at -0.21, -0.56 and -1.60 percent with keet_ota in their place, close to the loop's figures. So the term that grows with f0 comes between the buffer and the integrator: at tt the OTA holds op and on 1.58 mV apart, and the buffer's outputs have a differential resistance of about 0.5 MOhm, which accounts for -0.29 percent; the rest is not explained. A divider whose eight phases all come from equal flip-flops removed a 7.3 ns skew of the centre segment at ff, but did not move the zero with the integrator in place, cost the typical row and ran longer than the loop bench's limit at ff, so it is not in the design (doc/failures.rst, 'Equal retiming rank for the eight phases (first attempt on lock_skew)' and 'Detector zero moved by the integrator'). The 1.58 mV is mostly the OTA's systematic offset (2.2 mV at the ota bench's operating point). A 5 um sink in its output stage cuts it to 0.06 mV at tt, and signoff sim of the loop bench with that sink locked at -0.202 percent at tt, but stopped with 'timestep too small' at 388.3 us at ff, so that change is not in the design yet either (doc/failures.rst, 'Systematic offset of the integrator').

Hand checks of the block figures: the integrator's figures follow from its .op at tt (ota bench circuit, scratch run): gm1 = 16.0 uS at 0.58 uA an input device, a first-stage gain of 16.0 / (0.85 + 0.06) = 17.6, and gm2 = 112 uS. At 1 kHz the output stage sees its own 310 kOhm, so the DC loop gain is 17.6 x 112 uS x 310 kOhm = 611 (55.7 dB, 55.1 dB simulated). Near unity gain the output sees the 40 kOhm filter resistor, so the output stage's gain is about 4.0 and the unity frequency gm1 / (2 pi Cc) x 4.0 / 5.0 = 1.50 MHz with Cc = 1.355 pF (a 30 um square of cap_cmim at 1.5 fF/um2), against 1.41 MHz simulated. The output pole (near 70 MHz for about 0.25 pF on out, an estimate) and the nulling zero (1 / (Cc (R - 1/gm2)) with 10.4 kOhm of rppd and 1/gm2 = 8.9 kOhm, about 78 MHz) nearly cancel, and the mirror's pole (10.4 uS on about 23 fF, near 72 MHz) takes about one degree, which leaves about 89 degrees of margin against 87.1 simulated. The same .op gives the OTA's systematic offset of 2.2 mV (doc/failures.rst, 'Systematic offset of the integrator'). Further hand checks: the detector gain is 2 x 1.56 uA x 2/pi x 0.828 x 2/3 = 1.10 uA at tt, scaled by vdd/R to 0.69 uA at ss and 2.08 uA at ff. The gain per drive period is 0.8 Kd K_vco / (Cint f0 4 f0), 0.59 at tt by hand and 0.592 simulated. The buffer's input resistance (244 ohm at tt) is below a hand figure of about 300 ohm for a lone slice (311 ohm simulated), and the difference is not explained yet. The lock-error sigma of 0.205 percent is above the 0.16 percent root sum of the mismatch budget, and its samples spread the detector gain by 4.6 percent (sigma), where R and C alone would give well under 1 percent. Neither is explained yet.

## Quick start

You need the machine's tools on PATH: ngspice 45 with the kit's OSDI models under PDK_ROOT, Icarus Verilog, Magic, a C compiler, GNU make, Python 3 with numpy, scipy, pytest and the klayout module, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

Run the loop at typical, which ramps the supply, locks and makes one fast conversion, and prints the loop rows and then the locked frequency (`f_lock_khz`), the lock error against four times the bridge's .ac zero-phase frequency (`error_pct`) and the count error against the VCO edges (`count_error_lsb`):

    make loop

This runs `signoff sim signoff/keet.toml loop` at tt_1v20_27C (`make loop CORNER=ss_1v08_m35C` for another corner), with the cells as signoff/keet.toml simulates them: keet_cb extracted from its layout and keet_bridge as one rhigh a half segment. It simulates 1.09 ms of the whole IP with the controller co-simulated in Icarus and takes about 45 minutes at typical, because the kit's PSP103 evaluations dominate and every ck edge switches the divider, the drive and the choppers. The count itself is in the run's log (`count = 927` at typical).

Run the measurement tests and the whole sign-off, and print the open items:

    make test

`bash .ci/run` checks the tools, installs the Python packages and then runs `make test`, which draws both layouts, builds the controller and runs `signoff run` on signoff/keet.toml, signoff/keet_bridge.toml and signoff/keet_cb.toml. The CI rehearsal of commit d237711 took 73.6 minutes on 8 cores: 57.6 minutes for the spec rows, set by the loop run at ff (57.5 minutes under its limit of 95), then 15.3 minutes for the two planted circuit faults, most of it the loopgain bench, and less than a minute for the two drawn blocks.

`make loop-clamped` runs the same loop with the kit's PSP103 and R3-CMC behind a Newton clamp (tools/osdi_clamp.c). It is a diagnostic of simulation stops and is not a sign-off.

## Bridge layout

![keet_bridge](doc/keet_bridge.png)

keet_bridge is drawn by layout/keet_bridge.tcl from the kit's rhigh and cap_cmim generators, and `make layout` writes build/layout/keet_bridge.gds. The 152 rhigh units of 0.9 um by 19.66 um lie in two rows of 76 with a dummy at each end, tied to vss with the substrate. Each segment has half its units in each row, and row B is row A turned by 180 degrees, so every segment has its centroid on the centre of the block. Each half segment sits in an n-well of its own, tapped on its outer side and tied to the segment's port, so the body capacitance of the units goes to the drive or buffer port instead of the substrate. The four 5 pF capacitors form a 2 x 2 array below, with the positive series capacitor top right and its shunt bottom left, and the negative pair on the other diagonal. Ports are labelled on Metal1 at the top edge (vss on the left substrate strip). Magic writes rhigh without nSD and EXTBlock, so layout/keet_bridge_implants.py adds both over the rhigh rows.

| figure (signoff run signoff/keet_bridge.toml in the CI rehearsal of commit 1494e8e, extracted layout) | value |
|---|---|
| DRC (kit deck) | no violation |
| LVS | 156 devices and 13 ports match |
| area | 27,832 um2 (148.42 um by 187.52 um) |
| rhigh devices | 152 in the schematic, 156 extracted (with the 4 dummies) |
| wiring capacitance | 919.2 fF |
| typical centre, extracted | +0.38 % (at least -2 and at most 2), met |

To redraw the picture, run `$PYTHON_EXE layout/keet_bridge_png.py` after `make layout`.

## Current buffer layout

![keet_cb](doc/keet_cb.png)

keet_cb is drawn by layout/keet_cb.tcl from the kit's MOS generators, and `make layout` writes build/layout/keet_cb.gds. The six slices lie in one row in the order p1 n2 p3 | n3 p2 n1, so that each pair of a positive and a negative slice is mirrored about the row's centre and all three pairs share one centroid. Each slice has its two commutator gates beside it, and the common-mode loop and the six chopper inverters sit at the left end. The six chopper lines are full-width Metal3 tracks of equal length, shielded by vss on both sides. signoff/keet_cb.toml judges the drawn cell alone, and signoff/keet.toml simulates it extracted wherever a bench instantiates keet_cb whole. The cb bench opens the slices' local loops, so it instantiates their schematic subcircuits from spice/keet_cb.spice.

| figure (signoff run signoff/keet_cb.toml in the CI rehearsal of commit 1494e8e, extracted layout) | value |
|---|---|
| DRC (kit deck) | no violation |
| LVS | 73 devices and 18 ports match |
| area | 3,182 um2 (105.2 um by 30.25 um) |
| wiring capacitance | 417.9 fF |
| input resistance, extracted (share of its segment, at most 0.2 %) | 0.075 % tt, 0.111 % ss, 0.062 % ff |

To redraw the picture, run `$PYTHON_EXE layout/keet_cb_png.py` after `make layout`.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one leaf cell a file (keet_bias, keet_vco, keet_div, keet_drive, keet_bridge, keet_cb, keet_ota) and the top level keet.spice |
| rtl/ | the conversion controller keet_conv.sv and its d_cosim wrapper |
| bench/ | the ngspice benches that signoff runs, the f0 reference that the loop bench's post step runs, and the controller's Icarus testbench |
| measure/ | the Python measurements that the benches call as their post step |
| tests/ | pytest cases of the measurements, with their hand-written inputs in tests/cases/ |
| tools/ | the loop deck run outside signoff (plain or clamped, for diagnosis) and the Newton clamp for the kit's compiled models, which logs or pulls back runaway iterates |
| layout/ | the Magic Tcl scripts of the bridge and the current buffer, the bridge's implant step and the picture scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review and the design failures |

## Conversion controller

| port | direction | description |
|---|---|---|
| clk | in | VCO clock (ck) |
| rtc | in | 32.768 kHz RTC clock, synchronised inside |
| rst_n | in | asynchronous reset, active low |
| fine | in | 0 selects the fast gate of 32 RTC periods, 1 the fine gate of 4096 |
| start | in | high requests a conversion, held until done rises |
| count[19:0] | out | VCO edges inside the gate, saturating at full scale |
| done | out | high from the end of a conversion until start falls |

The controller follows a four-phase handshake with its host. You set fine and raise start, and hold start high until done rises. done and count then hold for as long as start stays high, and a start held high starts no new conversion. Once you lower start, done falls within three clk periods, and you raise start again only after you have seen done low. start is synchronised into the VCO domain as rtc is, and fine is latched when start is accepted, three clk periods after start rises. fine must therefore be steady from the rise of start for those three periods, and a later change does not alter the gate's length. A low rst_n clears count and done at once, also with the clocks stopped, and aborts a running gate. The controller leaves reset on the second clk edge after rst_n rises.

A conversion opens its gate on the first synchronised RTC rising edge after start and counts clk edges until the 32nd (or 4096th) synchronised RTC edge after it. The count therefore lies within one LSB of the VCO edges between the two RTC edges. In ngspice the controller runs in Icarus through d_cosim, behind a wrapper with one input and one output vector, built by `make rtl`.

`make logic` runs the controller's testbench (bench/keet_conv_tb.sv) in Icarus. The VCO is a clock of fixed frequency from 536 kHz to 2.7 MHz (9.14 MHz for the saturated count), and the host runs on a clock of its own and samples done through two flip-flops. Every count must equal the clk edges inside the gate and lie within one LSB of the clk edges that the testbench counts between the rtc edges that open and close the gate, and every gate must span exactly 32 or 4096 rtc periods. The cases cover both gates, start held past done, start raised again as soon as done falls, fine changed during a gate, reset during a gate and a saturated count. The testbench prints `reset_unknowns`, the number of unknown output bits seen at and after reset, and then `failures`. `make logic` fails only if the testbench does not compile or does not reach both lines. signoff runs it as the bench logic, and its run takes about 70 s.
