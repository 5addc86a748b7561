KEET detector gain and offset with the integrator in place, for the loop model
.include $ROOT/spice/keet.spice

.param step=-0.005
.param f0_design=238.43k
.param ck_period={1 / (4 * f0_design * (1 + step))}

* supply ramp, so the operating point is at 0 V and no latch starts metastable
vdd vdd 0 PWL 0 0 1u {vdd}
xbias vdd 0 nbias pbias nres keet_bias

* VCO clock through a copy of the VCO's output stage
* The source stands in for the last ring node, whose edges take about two stage delays
* (one ninth of a ck period).
vck ring_src 0 PULSE 0 {vdd} 1u {ck_period / 9} {ck_period / 9} {ck_period / 2 - ck_period / 9} {ck_period}
xshape_p shaped ring_src vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xshape_n shaped ring_src 0 0 sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xdriver_p ck shaped vdd vdd sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdriver_n ck shaped 0 0 sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
cck ck 0 25f

* divider, drive, bridge and buffer with the clocks running
xdiv vdd 0 ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer keet_div
xdrive vdd 0 p315 p0 p45 p135 p180 p225 dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 0 keet_bridge
xcb vdd 0 ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on keet_cb

* integrator on the buffer outputs, with the VCO's input as its hold load
xota vdd 0 op on sample transfer nbias vctrl keet_ota
cvco vctrl 0 10f

* reset the integrator to the loop's control level for the first drive period
* Cint alone gives the integrator no DC feedback, and the series capacitors move about
* 3 pC through the buffer as the drive starts. A transmission gate from out to 0.16 V
* below op takes both, and opens one drive period after the clock starts.
vreset_level reset_level op -0.16
vreset reset 0 PWL 0 0 1u {vdd} {1u + 4 * ck_period} {vdd} {1u + 4 * ck_period + 10n} 0
vreset_bar reset_bar 0 PWL 0 0 {1u + 4 * ck_period} 0 {1u + 4 * ck_period + 10n} {vdd}
xreset_n xota.out reset reset_level 0 sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xreset_p xota.out reset_bar reset_level vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bridge with its drive, buffer inputs held at the buffer's input level, for f0
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

* Cint at the corner in pF (area in um2), as a voltage for the control block
vcint cint 0 {115.47 * 115.47 * cap_carea * 1e12}

.control
set num_threads=1
save v(xota.out) v(cint) i(v.xreference.vp1) i(v.xreference.vp2) i(v.xreference.vp3)
+ i(v.xreference.vn1) i(v.xreference.vn2) i(v.xreference.vn3)

* find the bridge zero-phase frequency
* Values pass between analyses as variables, because each analysis makes its own plot.
ac dec 400 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase = 180 / pi * cph(ibridge)
meas ac f0 when phase=0
set f0_hz = "$&f0"
echo "f0_hz = $f0_hz"

* integrator drift 0.5 percent below and above 4 f0, from drive period 3 to 7
* Each drive period's mean of out drops the ripple at twice the drive frequency.
foreach sign -1 1
  let fdrive = $f0_hz * (1 + 0.005 * $sign)
  let period = 1 / fdrive
  let time = 1u + 2 * period
  set start_from = "$&time"
  let time = 1u + 3 * period
  set start_to = "$&time"
  let time = 1u + 6 * period
  set stop_from = "$&time"
  let time = 1u + 7 * period
  set stop_to = "$&time"
  let time = 1u + 7 * period + 50n
  set run_to = "$&time"
  set fdrive_hz = "$&fdrive"
  let step_value = 0.005 * $sign
  set step_value = "$&step_value"
  alterparam f0_design = $f0_hz
  alterparam step = $step_value
  reset
  tran 5n $run_to 0 20n
  meas tran early avg v(xota.out) from=$start_from to=$start_to
  meas tran late avg v(xota.out) from=$stop_from to=$stop_to
  meas tran cint_pf avg v(cint) from=0 to=$stop_to
  let drift = (late - early) / ($stop_to - $start_to)
  echo "detector_drift = $fdrive_hz $&drift"
  echo "cint_pf = $&cint_pf"
end
.endc
.end
