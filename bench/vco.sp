KEET VCO range against the bridge
.include $ROOT/spice/keet.spice

.param high_end=0
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias nres keet_bias
vtune tune_src 0 {0.3 + high_end * (vdd - 0.6)}
rtune tune_src vctrl 10k
xvco vdd 0 vctrl nbias nres ck keet_vco
xdiv vdd 0 ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer keet_div
cck_load ck 0 25f

* bridge with its drive, buffer inputs held at the buffer's input level, for f0
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

.control
set num_threads=1
save v(ck) i(v.xreference.vp1) i(v.xreference.vp2) i(v.xreference.vp3)
+ i(v.xreference.vn1) i(v.xreference.vn2) i(v.xreference.vn3)

* bridge zero-phase frequency
ac dec 100 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase_deg = 180 / pi * cph(ibridge)
wrdata bridge_phase.txt phase_deg

* VCO at both ends of the control range
tran 2n 40u 0 10n
wrdata ck_low.txt v(ck)
alterparam high_end=1
reset
tran 2n 40u 0 10n
wrdata ck_high.txt v(ck)
echo "window_start_us = 10"
echo "window_stop_us = 39"
.endc
.end
