KEET lock error from mismatch
.include $ROOT/spice/keet.spice

* The design f0 is the typical .ac value of the bridge as signoff/keet.toml simulates
* it. Each sample's zero crossing is extrapolated from this point with the sample's own
* slope, so the point must sit near the lock, or the spread of the slope adds to the
* spread of lock_error_pct.
.param f0_design=238.43k
.csparam f0_design={f0_design}
.param step=0
.param ck_period={1 / (4 * f0_design * (1 + step))}

* supply ramp, so the operating point is at 0 V and no latch starts metastable
vdd vdd 0 PWL 0 0 1u {vdd}
xbias vdd 0 nbias pbias nres keet_bias

* VCO clock from a source through its output resistance, once the supply is up
vck ck_src 0 PULSE 0 {vdd} 1u 1n 1n {ck_period / 2 - 1n} {ck_period}
rck ck_src ck 1k
cck ck 0 20f

* divider, drive, bridge and buffer with the clocks running
xdiv vdd 0 ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer keet_div
xdrive vdd 0 p315 p0 p45 p135 p180 p225 dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 0 keet_bridge
xcb vdd 0 ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on keet_cb

* integrator on the buffer outputs, with the VCO's input as its hold load
* The integrator's own offset, drawn with the sample, drives a current into the buffer's
* output resistance, so it enters the lock error here as it does in the loop.
xota vdd 0 op on sample transfer nbias vctrl keet_ota
cvco vctrl 0 10f
rleakhold xota.xcore.hold 0 1e12
rleakvctrl vctrl 0 1e12

* reset the integrator to the loop's control level for the first drive period
* Cint alone gives the integrator no DC feedback, and the series capacitors move about
* 3 pC through the buffer as the drive starts. A transmission gate from out to 0.16 V
* below op (out and op of the lock run at tt) takes both, and opens one drive period
* after the clock starts, well ahead of the first window.
vreset_level reset_level op -0.16
vreset reset 0 PWL 0 0 1u {vdd} {1u + 4 * ck_period} {vdd} {1u + 4 * ck_period + 10n} 0
vreset_bar reset_bar 0 PWL 0 0 {1u + 4 * ck_period} 0 {1u + 4 * ck_period + 10n} {vdd}
xreset_n xota.out reset reset_level 0 sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xreset_p xota.out reset_bar reset_level vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Cint at the corner in pF (area in um2), as a voltage for the control block
vcint cint 0 {115.47 * 115.47 * cap_carea * 1e12}

.control
set num_threads=1
save v(xota.out) v(cint)

* integrator drift at 4 f0, from drive period 3 to drive period 7
* Each drive period's mean of out drops the ripple at twice the drive frequency.
let period = 1 / f0_design
let start_from = 2 * period
let start_to = 3 * period
let stop_from = 6 * period
let stop_to = 7 * period
let run_to = stop_to + 50n
tran 5n $&run_to 0 20n
meas tran early avg v(xota.out) from=$&start_from to=$&start_to
meas tran late avg v(xota.out) from=$&stop_from to=$&stop_to
meas tran cint_pf avg v(cint) from=0 to=$&stop_to
let drift = (late - early) / (stop_to - start_to)
set at_lock = "$&drift"
set cint_pf = "$&cint_pf"

* the same at 0.5 percent above
alterparam step=0.005
reset
let period = 1 / (f0_design * 1.005)
let start_from = 2 * period
let start_to = 3 * period
let stop_from = 6 * period
let stop_to = 7 * period
let run_to = stop_to + 50n
tran 5n $&run_to 0 20n
meas tran early avg v(xota.out) from=$&start_from to=$&start_to
meas tran late avg v(xota.out) from=$&stop_from to=$&stop_to
let drift = (late - early) / (stop_to - start_to)
set above_lock = "$&drift"

* frequency where the integrator's drift crosses zero
* Values pass between the two runs as variables, because each run makes its own plot.
* A fast VCO drives out down, so the drift falls with frequency and the gain is the
* current out of Cint per unit fractional frequency error.
let slope = ($above_lock - $at_lock) / 0.005
let lock_error = -100 * $at_lock / slope
let gain_ua = -slope * $cint_pf * 1e-12 * 1e6
let output_na = -$at_lock * $cint_pf * 1e-12 * 1e9
echo "detector_gain_ua = $&gain_ua"
echo "detector_output_na = $&output_na"
echo "lock_error_pct = $&lock_error"
.endc
.end
