KEET whole IP started near its lock point
.include $ROOT/spice/keet.spice

* The integrator and both hold capacitors start at vstart, near the lock point, so the
* loop settles in the first 24 drive periods and the last 25 make the window, which
* holds at least 24 whole ones, three ringing cycles.
.param vstart=0.6
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut vdd 0 ck vctrl keet
cck_load ck 0 10f
.ic v(vctrl)={vstart} v(xdut.xota.xcore.hold)={vstart} v(xdut.xota.out)={vstart}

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
wrdata bridge_phase.txt phase_deg
meas ac f0 when phase_deg=0
let stop = 49 / f0
let window = 25 / f0

* keep the times as variables, because the transient makes a plot of its own
let time_us = 1e6 * (stop - window)
set start_us = "$&time_us"
let time_us = 1e6 * stop
set stop_us = "$&time_us"
set stop = "$&stop"

* settle and lock
save v(ck)
tran 5n $stop 0 20n
wrdata ck.txt v(ck)
echo "window_lock_start_us = $start_us"
echo "window_lock_stop_us = $stop_us"
.endc
.end
