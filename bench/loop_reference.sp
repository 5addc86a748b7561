* KEET f0 reference of the loop bench, run by its post step
*
* The loop deck cannot run its own .ac after the transient: d_cosim cannot start Icarus
* twice, and the second start leaves a warning that voids the run. The post step
* (measure/reference.py) therefore puts this body behind the header and the cells of
* the loop run, so the .ac sees the same corner and the same cell views.

* bridge with its drive, buffer inputs held at the buffer's input level
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

.control
set num_threads=1
ac dec 100 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase_deg = 180 / pi * cph(ibridge)
wrdata bridge_phase.txt phase_deg
.endc
.end
