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

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias nres keet_bias

* VCO clock from a source through its output resistance
vck ck_src 0 PULSE 0 {vdd} 0 1n 1n {ck_period / 2 - 1n} {ck_period}
rck ck_src ck 1k
cck ck 0 20f

* divider, drive, bridge and buffer with the clocks running
xdiv vdd 0 ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer keet_div
xdrive vdd 0 p315 p0 p45 p135 p180 p225 dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 0 keet_bridge
xcb vdd 0 ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on keet_cb

* integrator inputs held at their locked level, output current measured
vop op 0 0.82
von on 0 0.82

.control
set num_threads=1
save i(vop) i(von)

* detector output at 4 f0, averaged over drive periods 4 to 8
let period = 1 / f0_design
let start = 4 * period
let stop = 8 * period
tran 5n 36u 0 20n
let differential = i(von) - i(vop)
meas tran at_lock avg differential from=$&start to=$&stop
set at_lock = "$&at_lock"

* the same at 0.5 percent above
alterparam step=0.005
reset
let period = 1 / (f0_design * 1.005)
let start = 4 * period
let stop = 8 * period
tran 5n 36u 0 20n
let differential = i(von) - i(vop)
meas tran above_lock avg differential from=$&start to=$&stop
set above_lock = "$&above_lock"

* frequency where the detector output crosses zero
* Values pass between the two runs as variables, because each run makes its own plot.
let slope = ($above_lock - $at_lock) / 0.005
let lock_error = -100 * $at_lock / slope
let gain_ua = slope * 1e6
let output_na = $at_lock * 1e9
echo "detector_gain_ua = $&gain_ua"
echo "detector_output_na = $&output_na"
echo "lock_error_pct = $&lock_error"
.endc
.end
