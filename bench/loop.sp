KEET loop lock and fast conversion
.include $ROOT/spice/keet.spice

* Run this long deck at reltol 1e-3, 2.5 times fewer time points than 1e-4, and with
* trapezoidal integration, a third less CPU once locked than gear. Over 60 to 100 us at
* typical the locked frequency agreed within 0.01 percent of a 1e-4 run, and trap
* within 0.005 percent of gear over 30 to 60 us.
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

* second bridge with its drive, buffer inputs held at the buffer's input level, for f0
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

.control
set num_threads=1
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

* bridge zero-phase frequency
* The .ac comes after the transient, because d_cosim cannot start Icarus twice.
ac dec 100 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase_deg = 180 / pi * cph(ibridge)
wrdata bridge_phase.txt phase_deg
.endc
.end
