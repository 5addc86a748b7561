KEET loop gain per drive period
.include $ROOT/spice/keet.spice

.param fck=943.84k
.param vtune=0.55
.param vco_on=0
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias nres keet_bias

* bridge with its drive, buffer inputs held at the buffer's input level, for f0
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

* VCO clock through a copy of the VCO's output stage
* The source stands in for the last ring node, whose edges take about two stage delays
* (one ninth of a ck period).
vck ring_src 0 PULSE 0 {vdd * (1 - vco_on)} 0 {1 / (9 * fck)} {1 / (9 * fck)} {0.5 / fck - 1 / (9 * fck)} {1 / fck}
xshape_p shaped ring_src vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xshape_n shaped ring_src 0 0 sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdriver_p ck shaped vdd vdd sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdriver_n ck shaped 0 0 sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
cck ck 0 15f

* detector with its outputs held where the common-mode loop holds them
xdiv vdd 0 ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer keet_div
xdrive vdd 0 p315 p0 p45 p135 p180 p225 dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 0 keet_bridge
xcb vdd 0 ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on keet_cb
vop op 0 0.82
von on 0 0.82

* VCO with its divider load, tuned through a source resistance
* The VCO has its own supply and bias, and only one of clock and VCO runs at a time,
* so neither run carries the other's edges.
vvco vdd_vco 0 {vdd * vco_on}
xvco_bias vdd_vco 0 vco_nbias vco_pbias vco_nres keet_bias
vtune tune_src 0 {vtune}
rtune tune_src vctrl 10k
xvco vdd_vco 0 vctrl vco_nbias vco_nres vco_ck keet_vco
xvco_div vdd_vco 0 vco_ck q0 q45 q90 q135 q180 q225 q270 q315 qsample qtransfer keet_div
cvco_ck vco_ck 0 25f

* Cint at the corner in pF (area in um2), as a voltage for the control block
vcint cint 0 {115.47 * 115.47 * cap_carea * 1e12}

.control
set num_threads=1
save i(vop) i(von) v(vco_ck) v(cint) i(v.xreference.vp1) i(v.xreference.vp2) i(v.xreference.vp3)
+ i(v.xreference.vn1) i(v.xreference.vn2) i(v.xreference.vn3)

* find the bridge zero-phase frequency
* Values pass between analyses as variables, because each analysis makes its own plot.
ac dec 400 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase = 180 / pi * cph(ibridge)
meas ac f0 when phase=0
set f0_hz = "$&f0"
let f0_khz = f0 / 1e3
echo "f0_khz = $&f0_khz"

* measure the detector 1 percent below and above 4 f0
* The current is averaged over drive periods 4 to 8, after the start-up transient.
set detector_step = 0
foreach sign -1 1
  let fclock = 4 * $f0_hz * (1 + 0.01 * $sign)
  let average_from = 16 / fclock
  let average_to = 32 / fclock
  set fclock_hz = "$&fclock"
  set average_from = "$&average_from"
  set average_to = "$&average_to"
  alterparam fck = $fclock_hz
  reset
  tran 5n $average_to 0 20n
  let differential = i(vop) - i(von)
  meas tran output avg differential from=$average_from to=$average_to
  meas tran cint_pf avg v(cint) from=0 to=$average_to
  set cint_pf = "$&cint_pf"
  let step_sum = $detector_step + $sign * output
  set detector_step = "$&step_sum"
  let output_na = output * 1e9
  echo "detector_na = $&output_na at $sign percent"
end

* Current into op less current into on. A VCO too fast then drives the OTA output and
* vctrl down, so the figure is positive for a correct loop sign.
let kd = $detector_step / 0.02
let kd_ua = kd * 1e6
set kd = "$&kd"
echo "kd_ua = $&kd_ua"

* measure the VCO at two vctrl values around the typical lock point
set frequency_high = 0
alterparam vco_on = 1
foreach vset 0.55 0.7
  alterparam vtune = $vset
  reset
  tran 2n 20u 0 10n
  meas tran first_edge when v(vco_ck)=0.6 rise=1 td=6u
  meas tran last_edge when v(vco_ck)=0.6 rise=5 td=6u
  set frequency_low = $frequency_high
  let frequency = 4 / (last_edge - first_edge)
  set frequency_high = "$&frequency"
  let f_khz = frequency / 1e3
  echo "vco_khz = $&f_khz at vctrl = $vset"
end
let kvco = ($frequency_high - $frequency_low) / (0.7 - 0.55)
let kvco_mhz_per_v = kvco / 1e6
let lock_vctrl = 0.55 + (4 * $f0_hz - $frequency_low) / kvco
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "vctrl_lock_v = $&lock_vctrl"

* combine into the gain per drive period
* The transfer moves vctrl 80 percent of the way to the held OTA output.
let gain_per_update = 0.8 * $kd * kvco / ($cint_pf * 1e-12 * $f0_hz * 4 * $f0_hz)
echo "cint_pf = $cint_pf"
echo "gain_per_update = $&gain_per_update"
.endc
.end
