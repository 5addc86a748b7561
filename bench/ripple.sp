KEET locked frequency under supply ripple
.include $ROOT/spice/keet.spice

* clean supply, then 50 mV peak-to-peak 10 MHz square ripple with 1 ns edges
* The clean part gets 24 drive periods to settle from the initial condition and the
* rippled part 16, and each ends with a window of 25 drive periods, which holds at least
* 24 whole ones, three ringing cycles. The level step at ripple_start keeps the rippled
* supply centred on vdd.
.param period=4.2u
.param ripple_start={49 * period}
vsup vsup 0 {vdd}
vrip vrip_high vsup PULSE 0 50m {ripple_start} 1n 1n 49n 100n
vcentre vdd_src vrip_high PWL 0 0 {ripple_start} 0 {ripple_start + 1n} -25m
rsup vdd_src vdd 1
xdut vdd 0 ck vctrl keet
cck_load ck 0 10f

* start the integrator and both hold capacitors near the lock point
.ic v(vctrl)=0.6 v(xdut.xota.xcore.hold)=0.6 v(xdut.xota.out)=0.6

* bridge with its drive, buffer inputs held at the buffer's input level, for f0
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

.control
set num_threads=1

* find the drive period from the bridge zero-phase frequency
ac dec 100 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase_deg = 180 / pi * cph(ibridge)
meas ac f0 when phase_deg=0
let drive_period = 1 / f0
let ripple_start = 49 * drive_period
let stop = ripple_start + 41 * drive_period
let window = 25 * drive_period

* keep the times as variables, because the transient makes a plot of its own
let time_us = 1e6 * (ripple_start - window)
set clean_start_us = "$&time_us"
let time_us = 1e6 * ripple_start
set clean_stop_us = "$&time_us"
let time_us = 1e6 * (stop - window)
set ripple_start_us = "$&time_us"
let time_us = 1e6 * stop
set ripple_stop_us = "$&time_us"
set stop = "$&stop"
set drive_period = "$&drive_period"

* clean lock, then the same run with ripple
alterparam period = $drive_period
reset
save v(ck)
tran 5n $stop 0 20n
wrdata ck.txt v(ck)
echo "window_clean_start_us = $clean_start_us"
echo "window_clean_stop_us = $clean_stop_us"
echo "window_ripple_start_us = $ripple_start_us"
echo "window_ripple_stop_us = $ripple_stop_us"
.endc
.end
