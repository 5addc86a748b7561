KEET locked frequency against supply
.include $ROOT/spice/keet.spice

* supply held at 1.08, 1.20 and 1.32 V in turn
* Each later level starts from the lock of the one before, which lies close to its own.
* The first level gets 24 drive periods to settle from the initial condition, the later
* ones 16, and each ends with a window of 25 drive periods, which holds at least 24
* whole ones, three ringing cycles.
.param period=4.2u
.param first_stop={49 * period}
.param second_start={first_stop + 1u}
.param second_stop={second_start + 41 * period}
.param third_start={second_stop + 1u}
.param third_stop={third_start + 41 * period}
vsup vsup 0 PWL 0 1.08 {first_stop} 1.08 {second_start} 1.20 {second_stop} 1.20 {third_start} 1.32 {third_stop} 1.32
rsup vsup vdd 1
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
let first_stop = 49 * drive_period
let second_stop = first_stop + 1u + 41 * drive_period
let stop = second_stop + 1u + 41 * drive_period
let window = 25 * drive_period

* keep the times as variables, because the transient makes a plot of its own
let time_us = 1e6 * (first_stop - window)
set first_start_us = "$&time_us"
let time_us = 1e6 * first_stop
set first_stop_us = "$&time_us"
let time_us = 1e6 * (second_stop - window)
set second_start_us = "$&time_us"
let time_us = 1e6 * second_stop
set second_stop_us = "$&time_us"
let time_us = 1e6 * (stop - window)
set third_start_us = "$&time_us"
let time_us = 1e6 * stop
set third_stop_us = "$&time_us"
set stop = "$&stop"
set drive_period = "$&drive_period"

* lock at each supply in one run
alterparam period = $drive_period
reset
save v(ck)
tran 5n $stop 0 20n
wrdata ck.txt v(ck)
echo "window_1v08_start_us = $first_start_us"
echo "window_1v08_stop_us = $first_stop_us"
echo "window_1v20_start_us = $second_start_us"
echo "window_1v20_stop_us = $second_stop_us"
echo "window_1v32_start_us = $third_start_us"
echo "window_1v32_stop_us = $third_stop_us"
.endc
.end
