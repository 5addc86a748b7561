KEET integrator loop and hold settling

vdd vdd 0 {vdd}
vss vss 0 0

.include $ROOT/spice/keet_ota.spice
xbias vdd vss nbias pbias nres keet_bias

* integrator with the loop opened for Tian's probe
von on 0 {vdd-0.37}
vsamplehigh samplehigh 0 {vdd}
vtransferlow transferlow 0 0
rkeep feedback op 1g
xloop vdd vss op on samplehigh transferlow nbias vctrl out feedback keet_ota_core
cvco vctrl vss 10f
vprobe feedback out dc 0 ac 0
iprobe 0 feedback dc 0 ac 0

* hold case with the integrator parked at vdd - 0.3 V
vonhold onhold 0 {vdd-0.3}
rkeephold outhold ophold 1g
vsample samplesource 0 pulse(0 {vdd} 1u 1n 1n 528n 4.237u)
rsample samplesource sample 1k
vtransfer transfersource 0 pulse(0 {vdd} 2.06u 1n 1n 528n 4.237u)
rtransfer transfersource transfer 1k
xhold vdd vss ophold onhold sample transfer nbias vctrlhold outhold outhold keet_ota_core
cvcohold vctrlhold vss 10f
.ic v(vctrlhold)=0.3 v(xhold.hold)=0.3

* give the held nodes a DC path for the operating point
* With both switches open these nodes hold only junction leakage, and the operating
* point fell back to ngspice's transient start at tt and ss. 1 TOhm droops a held
* level by 1 uV a drive period.
rleakloop vctrl vss 1e12
rleakhold xhold.hold vss 1e12
rleakvctrl vctrlhold vss 1e12

.control
set num_threads=1

* report the operating point of the loop case
op
echo "op_v = $&v(op)"
echo "out_v = $&v(out)"
let offset = 1000 * (v(op) - v(on))
echo "offset_mv = $&offset"

save v(feedback) i(vprobe) v(vctrlhold) v(outhold)

* voltage injection then current injection
alter vprobe acmag=1
ac dec 20 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let loop = -1/(1-1/(2*(ac1.i(vprobe)*v(feedback)-ac1.v(feedback)*i(vprobe))+ac1.v(feedback)+i(vprobe)))
let loopmag = mag(loop)
let loopphase = 180+ph(loop)*180/pi
let loopdb = db(loop)
meas ac unity when loopmag=1 fall=1
meas ac pm find loopphase at=unity
meas ac gain1k find loopdb at=1k
let unitymhz = unity/1e6
echo "pm_deg = $&pm"
echo "unity_mhz = $&unitymhz"
echo "loop_gain_1k_db = $&gain1k"

* hold settling over 75 drive periods
tran 10n 320u
meas tran outend avg v(outhold) from=310u to=320u
meas tran vctrlend find v(vctrlhold) at=320u
let level = 0.3+0.99*(outend-0.3)
meas tran settle when v(vctrlhold)=level rise=1
let settleus = settle*1e6
let errormv = 1000*(vctrlend-outend)
echo "hold_settle_us = $&settleus"
echo "hold_error_mv = $&errormv"
.endc
.end
