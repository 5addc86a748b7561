KEET lock from a supply ramp
.include $ROOT/spice/keet.spice

* supply ramp from 0
vsup vsup 0 PWL 0 0 10u {vdd}
rsup vsup vdd 1
xdut vdd 0 ck vctrl keet

* clock input of the controller
cck_load ck 0 10f

* bridge with its drive, buffer inputs held at the buffer's input level, for f0
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

.control
set num_threads=1

* find the bridge zero-phase frequency
* The operating point of this analysis has the supply ramp at 0 V, so only the reference
* bridge, which has sources of its own, carries a signal.
ac dec 100 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase_deg = 180 / pi * cph(ibridge)
wrdata bridge_phase.txt phase_deg
meas ac f0 when phase_deg=0

* ramp and lock
* The record runs 26 drive periods past 200 us, so a loop that settles within 200 us
* leaves at least three ringing cycles of eight drive periods to average, and one that
* misses the 150 us of its row still gives a lock error.
let stop = 200e-6 + 26 / f0
save v(ck)
tran 5n $&stop 0 20n
wrdata ck.txt v(ck)
.endc
.end
