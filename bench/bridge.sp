KEET bridge centre
.include $ROOT/spice/keet.spice

* bridge with its drive, buffer inputs held at the buffer's input level
vdhi drive_hi 0 DC {vdd} AC 0.5
vdlo drive_lo 0 DC 0 AC -0.5
vlevel level 0 0.31
xreference 0 drive_hi drive_lo level keet_bridge_reference

.control
set num_threads=1
save i(v.xreference.vp1) i(v.xreference.vp2) i(v.xreference.vp3)
+ i(v.xreference.vn1) i(v.xreference.vn2) i(v.xreference.vn3)

* zero-phase frequency against 236 kHz
ac dec 400 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase_deg = 180 / pi * cph(ibridge)
meas ac f0 when phase_deg=0
let f0_khz = f0 / 1e3
let centre_pct = 100 * (f0 / 236e3 - 1)
echo "f0_khz = $&f0_khz"
echo "centre_pct = $&centre_pct"
.endc
.end
