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

This is a first cut. Every block exists as a hand-written transistor schematic, but ngspice stops the loop's transient runs inside signoff, and the one loop run made outside it with a Newton clamp did not lock, so most rows of the specification are still open. The state of each row is in the table below and in `signoff/pending`.

## Results

Every figure below is from the schematic (no layout is drawn yet). The block figures come from `signoff sim signoff/keet.toml BENCH --corner CORNER`, run once for each bench and corner on the day of the first cut, with the same decks that `signoff run` uses in CI. The vco figures come from the last CI run, after the bench's buffer outputs were held at 0.82 V. "tool" marks a run that ngspice stopped with 'timestep too small' (see Design failures in doc/failures.rst). The loop figures at typical come from one run of `make loop-clamped`, which runs the loop bench outside signoff with clamped Newton iterates, and stand in for the signoff rows until those can run. That run used the loop bench as it was before its end time was moved from 1135 us to 1145 us.

| row | limit | tt_1v20_27C | ss_1v08_m35C | ff_1v32_125C | state |
|---|---|---|---|---|---|
| function (count error) | at most 1 LSB | no count: the gate had not closed when the run ended (loop-clamped) | tool | tool | pending |
| lock error | 0.5 % typical, 1.5 % corners | not locked: the VCO wanders from 356 to 653 kHz (loop-clamped) | tool | tool | pending |
| settling | at most 150 us | not locked (loop-clamped) | tool | tool | pending |
| supply current | at most 100 uA | 69.2 uA while unlocked (loop-clamped) | | | pending |
| supply sensitivity | at most 0.25 % | tool | tool | tool | pending |
| ripple shift | at most 0.1 % | tool | tool | tool | pending |
| lock-error sigma | at most 0.3 % | tool | | | pending |
| VCO range, low margin | at least 10 % | tool at -35 C, 38.2 % at 125 C | tool at -35 C, 36.4 % at 125 C | tool at -35 C and 125 C | pending |
| VCO range, high margin | at least 10 % | tool at -35 C, 53.0 % at 125 C | tool at -35 C, 36.1 % at 125 C | tool at -35 C and 125 C | pending |
| integrator stability | at least 45 deg | 70.2 deg | 75.2 deg | 67.9 deg | met |
| buffer stability | at least 45 deg | 56.5 deg | 57.9 deg | 58.3 deg | met |
| bias start-up (1 us ramp, 1 ms ramp) | at most 10 us | 0.11 us, 0 us | 0.31 us, 0 us | 0.015 us, 0 us | met |
| model agreement | at most 0.5 % | not built | not built | not built | pending |
| logic bench, reset, flow | 0 failures, 0 unknowns, no violations, slack of 0 ns or more | not built | | | pending |

Other figures of the same runs: the OTA's hold settles from 0.3 V to within 1 percent of vdd - 0.3 V in 10.5 us at typical and 14.8 us at the slow corner, and the current buffer's input resistance at 236 kHz is 536 ohm (outer slice) and 473 ohm (middle slice) at typical. At the fast corner the cb bench reports a negative input resistance (-279 ohm outer, -122 ohm middle), which is not understood yet. The bridge's .ac zero-phase frequency at typical is 235.96 kHz with ideal 0.4 V buffer inputs (the bridge's first-cut run) and 241.4 kHz with its real drive and current buffer (a separate .ac of keet_bridge_load), and 221.98 kHz at the slow corner and 125 C and 303.48 kHz at typical and 125 C (vco bench, last CI run).

The clamped loop run did not lock. Between 400 us and 1100 us the VCO's drive-period average wandered between 356 and 653 kHz (mean 450 kHz) instead of settling near 943 kHz, the OTA output swung from -0.04 to 0.79 V and vctrl from 0.003 to 0.55 V. The bridge f0 that the same run took from .ac after the transient read 122.7 kHz, against 241.4 kHz from a separate .ac of the same bridge with its drive and buffer load at typical, so that figure is not trusted yet. doc/failures.rst has both.

Run times: in signoff the loop deck stops after 6 us of simulated time at the slow corner, and at typical and at the fast corner it had not finished after the bench's limit of 40 minutes. The other transient decks stop within 31 us, apart from the two vco runs that finished. The last whole CI run (`bash .ci/run` on a clean clone with an empty HOME, 8 cores) took 2413 s and ended SIGNOFF OPEN, almost all of it the two loop runs waiting for their limit. `make loop-clamped` took 62 minutes for the 1.135 ms loop run at typical.

## Quick start

You need the machine's tools on PATH: ngspice 45 with the kit's OSDI models under PDK_ROOT, Icarus Verilog, a C compiler, GNU make, Python 3 with numpy, scipy and pytest, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

Run the loop at typical, which ramps the supply, locks and makes one fast conversion, and prints the locked frequency (`f_lock_khz`), the count (`count`) and its error against the VCO edges (`count_error_lsb`):

    make loop-clamped

This runs the loop bench outside signoff, with the kit's PSP103 and R3-CMC behind a Newton clamp (tools/osdi_clamp.c), because plain ngspice stops the loop with 'timestep too small'. It takes about an hour. `make loop` runs the same bench through `signoff sim`, which stops within microseconds for that reason.

Run the measurement tests and the whole sign-off, and print the open items:

    make test

`bash .ci/run` installs the Python packages first and then runs `make test`.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one leaf cell a file (keet_bias, keet_vco, keet_div, keet_drive, keet_bridge, keet_cb, keet_ota) and the top level keet.spice |
| rtl/ | the conversion controller keet_conv.sv and its d_cosim wrapper |
| bench/ | the ngspice benches that signoff runs |
| measure/ | the Python measurements that the benches call as their post step |
| tests/ | pytest cases of the measurements, with their hand-written inputs in tests/cases/ |
| tools/ | the Newton clamp for the kit's compiled models and the clamped loop run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design failures |

## Conversion controller

| port | direction | description |
|---|---|---|
| clk | in | VCO clock (ck) |
| rtc | in | 32.768 kHz RTC clock, synchronised inside |
| rst_n | in | asynchronous reset, active low |
| fine | in | 0 selects the fast gate of 32 RTC periods, 1 the fine gate of 4096 |
| start | in | a rising edge starts a conversion |
| count[19:0] | out | VCO edges inside the gate, saturating at full scale |
| done | out | high from the end of a conversion until the next start |

A conversion opens its gate on the first synchronised RTC rising edge after start and counts clk edges until the 32nd (or 4096th) synchronised RTC edge after it. The count therefore lies within one LSB of the VCO edges between the two RTC edges. In ngspice the controller runs in Icarus through d_cosim, behind a wrapper with one input and one output vector, built by `make rtl`.
