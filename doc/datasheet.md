# KEET temperature sensor datasheet

KEET converts temperature into a count. A ring VCO is frequency-locked, at four times the drive frequency, to a differential Wien bridge of rhigh resistors and cap_cmim capacitors. Because rhigh has a temperature coefficient of about -2300 ppm/K and cap_cmim one of 3.6 ppm/K, the bridge's zero-phase frequency f0 rises with temperature, and so does the VCO clock ck. The controller keet_conv counts ck edges over 32 or 4096 periods of your 32.768 kHz RTC clock and hands the count over with a four-phase handshake. You convert the count into temperature with the characteristic below, after a single-point trim at 27 C.

The IP runs from one supply of 1.08 to 1.32 V on IHP SG13G2 (sg13_lv devices) from -35 to 125 C. Every figure below names the run that made it and whether it comes from the schematic, an extracted layout or the real-number model.

## Pins

| cell | pin | direction | description |
|---|---|---|---|
| keet | vdd | supply | 1.08 to 1.32 V |
| keet | vss | supply | ground |
| keet | ck | out | VCO clock, four times the locked drive frequency (0.6 to 1.8 MHz over the corners and temperatures) |
| keet | vctrl | out | VCO control voltage, for test only |
| keet_conv | clk | in | the VCO clock ck |
| keet_conv | rtc | in | 32.768 kHz RTC clock, synchronised inside |
| keet_conv | rst_n | in | asynchronous reset, active low, released on clk |
| keet_conv | fine | in | 0 selects the fast gate of 32 RTC periods, 1 the fine gate of 4096 |
| keet_conv | start | in | high requests a conversion, held until done rises |
| keet_conv | count[19:0] | out | ck edges inside the gate, saturating at full scale |
| keet_conv | done | out | high from the end of a conversion until start falls |

## Conversion protocol

You set fine and raise start, and hold start high until done rises. The controller synchronises start into the clk domain and latches fine three clk periods after start rises, so fine must be steady from the rise of start for those three periods. The gate opens on the next synchronised rising edge of rtc and closes on the 32nd (fast) or 4096th (fine) synchronised rising edge after it. done then rises, and done and count hold for as long as start stays high. Once you lower start, done falls within three clk periods, and you raise start again only after you have seen done low. A low rst_n clears count and done at once and aborts a running gate.

```
rtc     _|"|_|"|_|"|_|"|_ ... _|"|_|"|_|"|_|"|_______________
start   __/"""""""""""""""""""""""""""""""""""""""""\______________
fine    ==X=====held=======================================X======
gate    _________/"""""""""" 32 or 4096 rtc periods ""\______________
done    ____________________________________________/"""""\_________
count   ============== old ==========================X= new ========
                 ^ first synchronised rtc edge        ^ done rises, count valid
```

A fast conversion takes 32 RTC periods (976.6 us) plus up to two for synchronisation, and a fine one 4096 periods (125 ms). At typical the fast gate gives about 928 counts and the fine gate about 118,800, so 1 LSB is 0.108 percent and 8.4 ppm of the frequency.

## Frequency against temperature

The table gives the locked ck frequency of the whole IP with keet_bridge and keet_cb extracted from their layouts and every other block as its schematic, at each corner's process, passives and supply and at five temperatures. Each run starts with vctrl and the holds at 0.6 V, settles for 24 drive periods and averages the last 25 (bench near_lock in doc/datasheet/keet_extracted.toml, `make datasheet-runs` on commit 7dbbad2, 24 to 35 minutes a run; nine of the fifteen runs went through an earlier form of the target, which ran a corner's temperatures one after another in one signoff sim call). The lock error is against four times the .ac zero-phase frequency of the extracted bridge with its drive in the same deck. doc/datasheet/temperature.csv holds the same figures, written by tools/datasheet.py (`make datasheet`), which also draws the plots.

| temperature | tt_1v20_27C ck | lock error | ss_1v08_m35C ck | lock error | ff_1v32_125C ck | lock error |
|---|---|---|---|---|---|---|
| -35 C | 822.07 kHz | -0.044 % | 597.60 kHz | -0.112 % | 1215.83 kHz | -0.167 % |
| 0 C | 888.19 kHz | -0.156 % | 645.96 kHz | -0.178 % | 1313.17 kHz | -0.312 % |
| 27 C | 943.74 kHz | -0.245 % | 686.69 kHz | -0.219 % | 1394.60 kHz | -0.449 % |
| 75 C | 1052.57 kHz | -0.459 % | 766.42 kHz | -0.363 % | 1554.38 kHz | -0.728 % |
| 125 C | 1181.24 kHz | -0.708 % | 860.47 kHz | -0.572 % | 1743.64 kHz | -1.017 % |

The sensitivity is 0.226 percent a kelvin at typical between 0 and 75 C. At each corner's own temperature the lock error with the core extracted is -0.245 percent at tt (27 C), -0.112 percent at ss (-35 C) and -1.017 percent at ff (125 C), within the 0.5 and 1.5 percent rows but outside the 0.5 percent stretch row at ff. The lock error grows with f0 at every corner, by about -0.004 percent a kelvin. Its cause lies between the buffer and the integrator and is not found yet (doc/failures.rst, 'Lock error grows with the drive frequency').

![frequency and trimmed error](datasheet/frequency.png)

## Inaccuracy after a single-point trim

You trim the sensor once at 27 C by scaling its count so that it reads the typical characteristic there. The characteristic is a quadratic in temperature of the logarithm of f0, fitted through the typical extracted bridge's .ac f0 at the five temperatures above. After that trim the temperature read from the locked frequency differs from the true one by the amounts below (the same runs, computed by tools/datasheet.py).

| temperature | tt_1v20_27C | ss_1v08_m35C | ff_1v32_125C |
|---|---|---|---|
| -35 C | +0.97 K | +0.54 K | +1.34 K |
| 0 C | +0.37 K | +0.16 K | +0.59 K |
| 27 C | 0 K | 0 K | 0 K |
| 75 C | -0.82 K | -0.52 K | -1.11 K |
| 125 C | -1.95 K | -1.48 K | -2.42 K |

The inaccuracy is therefore +1.34 K to -2.42 K over -35 to 125 C and the three corners. Almost all of it is the lock error's growth with f0. The same trim applied to the bridge's .ac f0 alone reads within 0.1 K at every corner and temperature, which is the residual of the quadratic fit and the corners' passives together. The count's own resolution (below) is far finer. No mismatch sample is in these runs.

## Lock

From a 10 us supply ramp at typical, the drive-period frequency settles within 0.1 percent in 87.8 us, and the locked frequency lies 0.241 percent below four times the bridge's f0 (bench lock, signoff sim at tt_1v20_27C on commit 7dbbad2 with keet_bridge and keet_cb extracted, 35.4 minutes). The plot shows the drive-period mean of ck over that run.

![lock transient](datasheet/lock.png)

## Resolution

The resolution of each speed comes from the real-number model (rtl/keet_model.sv), run by the model bench with the block parameters that it measures at the same corner. The model's noise is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It has two sources: the detector's output current noise, 3.58 pA/rtHz at tt (white, folded by the chopper), and the integrator's input noise, 60.2 nV/rtHz, both from .noise of the blocks with the clocks parked (bench/model_noise.sp). The VCO's own phase noise is not in the model. The spreads below are the rms spread of 20 model conversions about their mean, in counts (bench model in the CI rehearsal of commit 640f801). Only tt_1v20_27C carries a row.

| speed | gate | counts at tt | rms spread at tt (.noise estimate) | quantisation alone at tt | at ss and ff | 1 LSB at tt |
|---|---|---|---|---|---|---|
| fast | 32 RTC periods, 976.6 us | 928 | 0.400 LSB | 0.44 LSB by hand | 0.218 and 0.490 LSB | 0.108 % |
| fine | 4096 RTC periods, 125 ms | 118,817 | 0.927 LSB | 0.433 LSB | 0.600 and 1.068 LSB | 8.4 ppm |

The fast gate is limited by the count's quantisation (a count of N or N + 1, with an rms of at most 0.5 LSB), and the fine gate by the detector noise (0.785 LSB from 4 f rho (T/2)^1/2 / K_d by hand). The stretch row fine_spread_stretch asks at most 2 LSB. At the typical sensitivity of 0.226 percent a kelvin, the spreads at tt are 0.19 K rms for the fast gate and 3.4 mK rms for the fine gate.

## Supply

| figure | tt_1v20_27C | ss_1v08_m35C | ff_1v32_125C | run |
|---|---|---|---|---|
| largest shift at 1.08 or 1.32 V from the value at 1.20 V (at most 0.25 %) | 0.119 % | 0.165 % | 0.212 % | bench supply, CI rehearsal of commit 640f801, schematic with keet_cb extracted |
| movement from 1.08 to 1.32 V, against the value at 1.20 V | +0.204 % | +0.258 % | +0.361 % | bench supply, CI rehearsal of commit 04a8941, schematic with keet_cb extracted |
| shift under 50 mV 10 MHz ripple (at most 0.1 %) | 0.207 % | 0.084 % | 0.043 % | bench ripple, same run; missed at tt and pending |
| supply current of the analog IP | 45.95 uA | 27.55 uA | 109.13 uA | bench loop, same run |

The locked frequency rises with the supply at every corner, and the shift at 1.08 V is the larger one. The movement over the whole range is therefore the largest shift above plus the rise at 1.32 V, which is 0.084, 0.093 and 0.149 percent at tt, ss and ff (bench supply, CI rehearsal of commit 04a8941, whose largest shifts equal those of commit 640f801).

The controller adds 4.88 uA at the typical lock of 944 kHz, an estimate from the flow's power report on its routed layout with OpenSTA's default activity (make flow). The IP therefore draws about 50.8 uA at typical, against the 100 uA row.

## Area

| block | area | source |
|---|---|---|
| keet_bridge | 36,872 um2 | drawn, signoff run of signoff/keet_bridge.toml, CI rehearsal of commit 640f801 |
| keet_cb | 3,588 um2 | drawn, the same run of signoff/keet_cb.toml |
| keet_conv | 20,093 um2 die (4,705 um2 of cells) | routed by make flow |
| keet_ota | at least 34,566 um2 | not drawn; the cap_cmim area of its schematic |
| keet_vco, keet_bias | at least 1,877 um2 | not drawn; the cap_cmim area of their schematics |
| keet_div, keet_drive | not estimated | not drawn |

![keet_bridge](keet_bridge.png)

![keet_cb](keet_cb.png)

![keet_conv](keet_conv.png)

## Pending

The ripple shift at typical is missed after three attempts, and the other open items (the skew between each segment's drive and chopper edges, the drawn bridge in the loop benches, the trim of the outer segments, the integrator offset, the benches' operating points and the CI time) are listed in signoff/pending with their causes in doc/failures.rst.
