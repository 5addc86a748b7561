KEET noise densities for the loop model
.include $ROOT/spice/keet.spice

vdd vdd 0 {vdd}

* read the corner temperature
btemperature temperature 0 v=temper

* probe one outer half segment of rhigh
* The resistor sits at the buffer input level with no voltage across it, so it has no
* flicker noise, and its current is read through a noiseless transresistance of 1 Ohm.
vprobelevel probelevel 0 0.31
vprobedrive probedrive probelevel dc 0 ac 1
xprobe probedrive probeend probeend rhigh w=0.9u l={7 * 19.66u + 6 * 0.107u}
vprobesense probeend probelevel 0
hprobe probecurrent 0 vprobesense 1

* probe the series resistor of cap_cmim
vcapdrive capdrive 0 dc 0 ac 1
xcapprobe capdrive capend cap_cmim w=57.68u l=57.68u
vcapsense capend 0 0
hcap capcurrent 0 vcapsense 1

* bias the detector and hold its drive
* dp is held high and dn low, as in one half period of the drive.
xbias vdd 0 nbias pbias nres keet_bias
vdhi drive_hi 0 {vdd}
vdlo drive_lo 0 0
xdrive drive_hi drive_lo drive_hi drive_hi drive_hi drive_lo drive_lo drive_lo dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 0 keet_bridge

* park the chopper clocks
* With p45, p90 and p135 high every slice of ip goes to op and every slice of in to on.
* Each slice is chopped by +1/-1, which keeps a white density and moves its flicker to
* odd multiples of f0, so one parked state stands for the running detector.
vclock45 p45 0 {vdd}
vclock90 p90 0 {vdd}
vclock135 p135 0 {vdd}
vclock225 p225 0 0
vclock270 p270 0 0
vclock315 p315 0 0
xcb vdd 0 ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on keet_cb

* hold the outputs at one level
* The level is set in the control block to where the held outputs carry no
* common-mode current, which is where the common-mode loop holds them in the IP.
vhold hold 0 0.82
vop op hold dc 0 ac 1
von on hold 0
hop currentp 0 vop 1
hon currentn 0 von 1

* copy the bridge and its drive for f0
vreferencehi reference_hi 0 dc {vdd} ac 0.5
vreferencelo reference_lo 0 dc 0 ac -0.5
vreferencelevel reference_level 0 0.31
xreference 0 reference_hi reference_lo reference_level keet_bridge_reference

* close the integrator in unity feedback
* op is tied to the output, and the input source on on carries the input-referred noise.
xbiasota vdd 0 nbiasota pbiasota nresota keet_bias
vonota onota 0 dc 0.82 ac 1
vsample sample 0 0
vtransfer transfer 0 0
xota vdd 0 outota onota sample transfer nbiasota vctrlota outota outota keet_ota_core
rleakhold xota.hold 0 1e12
rleakvctrl vctrlota 0 1e12

.control
set num_threads=1

* keep every vector
* ngspice runs no noise analysis under a save list ("no data saved"), and the
* circuit is small.
save all

* report the operating point
op
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
echo "temperature_c = $&v(temperature)"

* measure the probe resistance
ac lin 1 1k 1k
let resistance = real(1 / i(vprobesense))
set resistance = "$&resistance"
let resistance_kohm = resistance / 1e3
echo "rhigh_probe_kohm = $&resistance_kohm"

* compare rhigh noise with 4kTR
noise v(probecurrent) vprobedrive dec 10 1k 1meg
setplot previous
let density = inoise_spectrum[20]
let ratio = density^2 / (4 * 1.380649e-23 * $kelvin * $resistance)
echo "rhigh_noise_ratio = $&ratio"

* compare the cap_cmim series resistor with 4kTR
noise v(capcurrent) vcapdrive dec 10 1k 1meg
setplot previous
let density = inoise_spectrum[20]
let ratio = density^2 / (4 * 1.380649e-23 * $kelvin * 0.055)
echo "cmim_resistor_noise_ratio = $&ratio"

* find the bridge zero-phase frequency
ac dec 400 100k 600k
let ibridge = i(v.xreference.vp1) + i(v.xreference.vp2) + i(v.xreference.vp3)
+ - i(v.xreference.vn1) - i(v.xreference.vn2) - i(v.xreference.vn3)
let phase = 180 / pi * cph(ibridge)
meas ac f0 when phase=0
set f0 = "$&f0"
let f0_khz = f0 / 1e3
echo "f0_khz = $&f0_khz"

* measure the detector at 0.82 V as bench/loopgain.sp holds it
* At 0.82 V the common-mode loop turns the class-A sources almost off at the three
* corners, so this figure lacks their noise and is printed for comparison only.
noise v(currentp, currentn) vop dec 10 1 10meg
setplot previous
let density = 1e12 * onoise_spectrum
let white = vecmin(density[50,70])
echo "detector_noise_082_pa_rthz = $&white"

* find the level where the outputs carry no common-mode current
dc vhold 0.3 1.0 0.002
let common = 1e6 * (i(vop) + i(von))
meas dc level when common=0
set level = "$&level"
echo "common_mode_v = $level"
alter vhold dc = $level
alter vonota dc = $level

* report the operating point at that level
op
let common_ua = 1e6 * (i(vop) + i(von))
let pair_gm_us = 1e6 * @n.xota.xinputp.nsg13_lv_nmos[gm]
let pair_current_ua = 1e6 * @n.xota.xinputp.nsg13_lv_nmos[ids]
let mirror_gm_us = 1e6 * @n.xota.xmirrorout.nsg13_lv_pmos[gm]
echo "common_current_ua = $&common_ua"
echo "ota_out_v = $&v(outota)"
echo "ota_pair_gm_us = $&pair_gm_us"
echo "ota_pair_current_ua = $&pair_current_ua"
echo "ota_mirror_gm_us = $&mirror_gm_us"
set pair_gm = "$&pair_gm_us"
set mirror_gm = "$&mirror_gm_us"

* measure the parked detector spectrum
* White and flicker are split by a fit of white plus K/f through 1 MHz and 4 MHz,
* because the flicker of the class-A sources still adds about 7 percent of the power at
* 2 MHz. The corner is K over white squared. The slope from 10 Hz to 100 Hz checks
* that the flicker goes as 1/f.
noise v(currentp, currentn) vop dec 10 1 10meg
setplot previous
let density = 1e12 * onoise_spectrum
let power = density^2
let flicker = (power[60] - power[66]) / (1 / frequency[60] - 1 / frequency[66])
let white = sqrt(power[66] - flicker / frequency[66])
let corner = flicker / white^2 / 1e3
let low = density[10]
let slope = log10((power[10] - white^2) / (power[20] - white^2))
let at_f0 = density[54]
let lowest = vecmin(density[50,70])
echo "detector_noise_pa_rthz = $&white"
echo "detector_noise_10hz_pa_rthz = $&low"
echo "detector_flicker_corner_khz = $&corner"
echo "detector_flicker_slope = $&slope"
echo "detector_noise_250khz_pa_rthz = $&at_f0"
echo "detector_noise_lowest_pa_rthz = $&lowest"

* fold the parked spectrum through the chopper
* A +1/-1 square at f0 brings the density at odd k f0 to DC with weight
* 8/(pi k)^2. The weights above 49 f0 (0.8 percent) take the last density.
let fstop = 50 * $f0
set fstop = "$&fstop"
noise v(currentp, currentn) vop lin 50 $f0 $fstop
setplot previous
let power = onoise_spectrum^2
let harmonic = vector(50) + 1
let odd = harmonic - 2 * floor(harmonic / 2)
let weight = odd * 8 / (pi * harmonic)^2
let folded = 50 * mean(weight * power) + (1 - 50 * mean(weight)) * power[48]
let chopped = 1e12 * sqrt(folded)
echo "detector_chopped_pa_rthz = $&chopped"

* measure the integrator input noise
* The fit runs through 100 kHz and 200 kHz, below the rise where the first stage's
* gain falls and the output stage shows at the input.
noise v(outota) vonota dec 10 1 10meg
setplot previous
let density = 1e9 * inoise_spectrum
let power = density^2
let flicker = (power[50] - power[53]) / (1 / frequency[50] - 1 / frequency[53])
let white = sqrt(power[53] - flicker / frequency[53])
let corner = flicker / white^2 / 1e3
let low = density[10]
let slope = log10((power[10] - white^2) / (power[20] - white^2))
let at1meg = density[60]
let lowest = vecmin(density[50,65])
echo "integrator_noise_nv_rthz = $&white"
echo "integrator_noise_10hz_nv_rthz = $&low"
echo "integrator_flicker_corner_khz = $&corner"
echo "integrator_flicker_slope = $&slope"
echo "integrator_noise_lowest_nv_rthz = $&lowest"
echo "integrator_noise_1mhz_nv_rthz = $&at1meg"

* compare with the input pair alone
let pair_only = 1e9 * sqrt(8 * 1.380649e-23 * $kelvin * (2 / 3) / ($pair_gm * 1e-6))
let with_mirror = pair_only * sqrt(1 + $mirror_gm / $pair_gm)
echo "integrator_pair_estimate_nv_rthz = $&pair_only"
echo "integrator_pair_mirror_estimate_nv_rthz = $&with_mirror"

* add the kit's PMOS thermal noise factor
* sg13_lv_pmos has fnto = 1.85 against 1.0 for the NMOS, so the mirror makes 1.85
* times the textbook 4kT(2/3)gm.
let with_factor = pair_only * sqrt(1 + 1.85 * $mirror_gm / $pair_gm)
echo "integrator_kit_estimate_nv_rthz = $&with_factor"
.endc
.end
