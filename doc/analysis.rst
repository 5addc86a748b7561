Lock error and hand checks
==========================

This page collects the analysis behind the README's results: where the lock error comes from, and the hand calculations that each block figure is checked against. Figures come from the schematic, with keet_cb extracted and keet_bridge as its view of one rhigh a half segment, unless a sentence names another view. Each figure names the run that made it.

Where the lock error comes from
-------------------------------

The lock bench (the whole IP without the controller, from a 10 us supply ramp at reltol 1e-4) locks at -0.519 percent at tt_1v20_27C, -0.183 percent at ss_1v08_m35C and -1.547 percent at ff_1v32_125C against four times the bridge's .ac zero-phase frequency (the CI rehearsal of commit abe57b0). The loop deck, at reltol 1e-3 with the controller co-simulated, read -0.483, -0.137 and -1.930 percent over its fast gate, so the two decks differ by 0.04 percent at tt and ss and 0.38 percent at ff. The loop deck's figure carries a numerical spread of a few tenths of a percent at ff (doc/failures.rst, 'Lock error grows with the drive frequency').

The detector alone, with ck from a source with 1 ns edges and op and on held at 0.82 V by sources (signoff sim of the mismatch bench of commit f2ad7d7 without mismatch, f0_design at each corner's f0), crosses zero at -0.214 percent at tt and -0.835 percent at ff. With keet_ota in place of the sources and its output reset to 0.16 V below op for the first drive period (signoff sim of bench mismatch at commit d1032a7 without mismatch), the zero at tt moves to -0.624 percent, within 0.11 percent of the lock bench. The 0.41 percent between the held and the loaded detector is the integrator's offset term: the OTA's systematic offset of 2.2 mV (ota bench operating point) over the buffer's differential output resistance of about 0.5 MOhm is 4.4 nA, and with a detector gain of 1.065 uA per unit of fractional frequency error that is -0.41 percent. The centre segment's drive-to-chopper skew of 7.3 ns at ff adds the term that grows with f0 (doc/failures.rst, 'Equal retiming rank for the eight phases (first attempt on lock_skew)'). Both are design changes that follow (pending rows integrator_detector_zero and lock_skew).

Hand checks of the block figures
--------------------------------

Integrator. From the .op of the ota bench at tt, gm1 = 16.0 uS at 0.58 uA an input device, the first stage's gain is 16.0 / (0.85 + 0.06) = 17.6, and gm2 = 112 uS. At 1 kHz the output stage sees its own 310 kOhm, so the DC loop gain is 17.6 x 112 uS x 310 kOhm = 611 (55.7 dB, against 55.1 dB simulated). Near unity gain the output sees the 40 kOhm filter resistor, so the output stage's gain is about 4.0, and the unity frequency is gm1 / (2 pi Cc) x 4.0 / 5.0 = 1.50 MHz with Cc = 1.355 pF (a 30 um square of cap_cmim), against 1.41 MHz simulated. The output pole (near 70 MHz for about 0.25 pF on out, an estimate) and the nulling zero (about 78 MHz for 10.4 kOhm of rppd and 1/gm2 = 8.9 kOhm) nearly cancel, and the mirror's pole (10.4 uS on about 23 fF, near 72 MHz) takes about one degree, which leaves about 89 degrees of margin against 87.1 simulated. The same .op gives the systematic offset of 2.2 mV (doc/failures.rst, 'Systematic offset of the integrator'). With out held at the lock run's mean of 0.660 V instead of at op (0.828 V), the margin is 86.8 degrees instead of 87.1 and the unity frequency 1.401 MHz instead of 1.407 MHz (a scratch copy of the ota bench at tt).

Detector gain. 2 x 1.56 uA x 2/pi x 0.828 x 2/3 = 1.10 uA per unit of fractional frequency error at tt, scaled by vdd/R to 0.69 uA at ss and 2.08 uA at ff, against 1.08, 0.68 and 2.00 uA from the loopgain bench.

Gain per drive period. 0.8 Kd K_vco / (Cint f0 4 f0) gives 0.59 at tt, against 0.592 from the loopgain bench.

Buffer input resistance. A lone slice with an ideal drain gives about 300 ohm by hand and 311 ohm simulated. The cb bench now reads 310.8 ohm at tt, with its integrator load kept in its linear range. It had read 244 ohm while that integrator sat at a rail (doc/failures.rst, 'Current buffer bench with its integrator at a rail').

Bias current. The beta multiplier's reference is 1.43 uA at tt, 0.82 uA at ss and 3.10 uA at ff (bench bias in the CI rehearsal of commit abe57b0). The project row bias_current holds it at 0.4 uA or more, which a reference stuck in its zero-current state, at leakage level, cannot meet. They are not explained yet. A first estimate for the 1:8 core on 117 kOhm of rhigh at tt gives about 0.6 uA in weak inversion (n VT ln 8 / R) and about 0.2 uA in strong inversion, both short of the simulated 1.43 uA (pending row hand_checks).

Lock-error sigma. The bridge alone gives 0.107 percent of f0 sigma by hand and over 30 seeds of .ac of the units schematic (0.109 percent on the view that the loop benches simulate). The detector with the integrator in place adds the OTA's random offset through the buffer's output resistance, about 0.18 percent a millivolt at tt. With an offset sigma of about 2.6 mV (an estimate for the 4u/1u input pair) that is about 0.47 percent, and the root sum with the bridge about 0.48 percent, against 0.355 percent over 30 samples (signoff sim of bench mismatch at commit 60b5c97). The measured sigma implies an offset sigma of about 1.8 mV, so the hand estimate, which took Avt as 3.9 mV um for the input pair alone, is high. The samples' detector gain spreads by 0.38 percent, as R and C alone give.

Loop model. The model's only fixed point is a zero mean detector current, so with its noise off it must lock at four times the detector zero that the model bench measures. At tt it locks 0.05 ppm from it, the settling that is left in its window (make model-tb). Its gain per drive period, 0.8 x 1.083 uA x 1.562 MHz/V / (20 pF x 238.43 kHz x 953.7 kHz) = 0.298, is the one that the model bench prints, and it settles from a 50 percent step to 0.1 percent in 14 drive periods, as the z-domain table of doc/loop_dynamics.rst gives at 0.3. The transistors lock 0.047, 0.085 and 0.071 percent above the model at tt, ss and ff (signoff sim of bench model on commit 2cadeac).

Count spread. A count is N or N + 1, so its quantisation spread is (p (1 - p))^1/2, where p is the fractional part of f_ck T_gate. At tt the model's fine gate holds 118,817.25 counts, so p = 0.25 and the spread is 0.433 LSB, exactly the model's figure with its noise off. A white detector current density rho, nulled by the loop, leaves a count spread of 4 f_dz rho (T_gate / 2)^1/2 / K_d = 950.5 kHz x 3.58 pA/rtHz x 0.25 s^1/2 / 1.083 uA = 0.785 LSB over the 125 ms fine gate, and 0.069 LSB over the 976.6 us fast gate. Added in quadrature to the quantisation, that gives 0.90 LSB fine and 0.44 LSB fast, against 0.927 and 0.400 LSB from 20 model conversions, whose rms is itself uncertain by about 16 percent.

Noise densities. The kit's rhigh gives exactly 4kT/R in .noise (ratio 1.0000 at all three corners), so the bridge does make noise. The bridge alone adds 0.41 pA/rtHz at f0 to the differential output (4kT/R x 2/3 on each side), which is small against the buffer. The buffer's six sinks and six class-A sources give 2.22 pA/rtHz at tt from 4kT (2/3) gm, and 2.61 pA/rtHz with the kit's PMOS noise factor of 1.85, and the boosters add 0.53 pA/rtHz. That is 2.71 pA/rtHz by hand against 2.90 pA/rtHz parked in .noise. Folding the flicker tail at f0 (corner 144 kHz) by the chopper raises it to 3.57 pA/rtHz by hand and 3.58 pA/rtHz in the deck. The integrator's input pair gives 38.8 nV/rtHz from 8kT (2/3) / gm at 14.65 uS, the mirror raises it to 50.1 nV/rtHz, and the PMOS noise factor to 57.9 nV/rtHz, against 60.2 nV/rtHz in .noise (bench model_noise at tt, 2.35 and 4.06 pA/rtHz and 64.4 and 54.9 nV/rtHz at ss and ff).

What has no hand check yet: the VCO range margins, the buffer's phase margins and the bias start-up times (pending row hand_checks).
