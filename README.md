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

This is a first cut. Every block exists as a hand-written transistor schematic, but the loop has not yet been simulated through a whole conversion, so most rows of the specification are still open. The state of each row is in the table below and in `signoff/pending`.

## Results

RESULTS_TABLE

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
