KEET loop lock and fast conversion
.include $ROOT/spice/keet.spice

* Run this long deck at reltol 1e-3, 2.5 times fewer time points than 1e-4, and with
* trapezoidal integration, a third less CPU once locked than gear. Each drive period's
* frequency then carries a numerical jitter of 0.34 percent (sigma), so the settling
* row cannot be judged here. The mean over 150 to 400 us at typical (xtrtol 7) read
* 0.05 percent below the converged clean run of the ripple deck at 1e-4, but at ff whole
* runs at xtrtol 5 and 7 differed by 0.4 percent.
.option reltol=1e-3 method=trap

* supply ramp from 0
vsup vsup 0 PWL 0 0 10u {vdd}
rsup vsup vdd 1
xdut vdd 0 ck vctrl keet

* RTC clock, reset, mode and start through real source impedances
vrtc rtc_src 0 PULSE 0 {vdd} 9.447u 5n 5n 15.2538u 30.517578u
rrtc rtc_src rtc 1k
crtc rtc 0 20f
vrst rst_src 0 PWL 0 0 20u 0 20.1u {vdd}
rrst rst_src rst_n 1k
vfine fine 0 0
vstart start_src 0 PWL 0 0 90u 0 90.1u {vdd}
rstart start_src start 1k
cck_load ck 0 10f

* conversion controller, co-simulated in Icarus
aadc [start fine rst_n rtc ck] [d_start d_fine d_rst_n d_rtc d_ck] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aconv [d_start d_fine d_rst_n d_rtc d_ck] [d_gate d_done c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/keet_conv_cosim.vvp"]
adac [d_gate d_done] [gate done] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

* second bridge with its drive, buffer inputs held at the buffer's input level
* f0 comes from the same circuit by .ac in the post step (bench/loop_reference.sp),
* because d_cosim cannot start Icarus for a second analysis. The copy stays here
* without a signal: the loop runs on record were made with it, and whether a Newton
* iterate runs away (doc/failures.rst) depends on the whole matrix.
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

.control
set num_threads=1
* With any XSPICE device in the circuit ngspice lowers trtol from its default of 7 to 1,
* which costs this deck 2.3 times the CPU. At 7 the longer steps let a Newton iterate
* run away on a ck edge, and the deck stopped at tt and ss. 5 ran through at every
* corner until the buffer was cascoded and Cint doubled, and then stopped at tt at
* 233.3 us; 4 runs through at tt, ss and ff (doc/failures.rst, 'trtol lowered by the
* co-simulation').
set xtrtol=4
save v(ck) v(rtc) v(gate) i(vsup) v(vctrl) v(xdut.xota.out)
+ i(v.xreference.vp1) i(v.xreference.vp2) i(v.xreference.vp3)
+ i(v.xreference.vn1) i(v.xreference.vn2) i(v.xreference.vn3)

* ramp, lock and one fast conversion
tran 5n 1090u 0 20n
wrdata ck.txt v(ck)
wrdata rtc.txt v(rtc)
wrdata gate.txt v(gate)
meas tran idd avg i(vsup) from=200u to=1070u
meas tran vctrl_min min v(vctrl) from=200u to=1070u
meas tran vctrl_max max v(vctrl) from=200u to=1070u
meas tran ota_out_min min v(xdut.xota.out) from=200u to=1070u
meas tran ota_out_max max v(xdut.xota.out) from=200u to=1070u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
echo "vctrl_min_v = $&vctrl_min"
echo "vctrl_max_v = $&vctrl_max"
echo "ota_out_min_v = $&ota_out_min"
echo "ota_out_max_v = $&ota_out_max"
echo "lock_start_us = 90"

.endc
.end
