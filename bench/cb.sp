KEET current buffer loops, input and output resistance

vdd vdd 0 {vdd}
vss vss 0 0

.include $ROOT/spice/keet_cb.spice
.include $ROOT/spice/keet_ota.spice
xbias vdd vss nbias pbias nres keet_bias

* bridge on its held drive as the source impedance of the inputs
vdhi drive_hi 0 {vdd}
vdlo drive_lo 0 0
xdrive drive_hi drive_lo drive_hi drive_hi drive_hi drive_lo drive_lo drive_lo dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 sp1 sp2 sp3 in1 in2 in3 vss keet_bridge
vsensep1 sp1 ip1 0
vsensep2 sp2 ip2 0
vsensep3 sp3 ip3 0

* input probes on one outer and one middle slice
* Each input is driven alone by a current. With the whole bridge driven, V(ip)/I also
* carries the other five inputs' currents through op, on and the common-mode loop, and
* read -227 ohm at typical and -267 ohm at the fast corner for a slice whose own input
* impedance is positive.
iinjectouter 0 ip1 dc 0 ac 0
iinjectmiddle 0 ip2 dc 0 ac 0

* clocks parked with pK high
vclock45 p45 0 {vdd}
vclock90 p90 0 {vdd}
vclock135 p135 0 {vdd}
vclock225 p225 0 0
vclock270 p270 0 0
vclock315 p315 0 0

* buffer with the common-mode loop opened for Tian's probe
xbuffer vdd vss ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on cmout cmgate keet_cb_core
vprobecm cmgate cmout dc 0 ac 0
iprobecm 0 cmgate dc 0 ac 0

* integrator load, kept in its linear range
* Cint alone gives the integrator no DC feedback, so its output sat at a rail and the
* operating point fell back to ngspice's transient start at ss. 10 MOhm across Cint
* closes the loop at DC with a pole at 1.6 kHz, and carries the buffer's static
* offset current with the clocks parked (about 0.7 nA) for only 7 mV.
vsample sample 0 0
vtransfer transfer 0 0
xintegrator vdd vss op on sample transfer nbias vctrl integrator_out integrator_out keet_ota_core
rkeep integrator_out op 10meg
rleakhold xintegrator.hold vss 1e12
rleakvctrl vctrl vss 1e12

* second buffer for the output resistance, integrator removed
* A 0 V source between op and on holds their difference at zero, as the integrator does in
* the loop, and leaves their level to the common-mode loop. Its AC current gives the
* differential output resistance, which the integrator's feedback would hide.
vddcopy vddcopy 0 {vdd}
xdrivecopy drive_hi drive_lo drive_hi drive_hi drive_hi drive_lo drive_lo drive_lo cdp1 cdp2 cdp3 cdn1 cdn2 cdn3 keet_drive
xbridgecopy cdp1 cdp2 cdp3 cdn1 cdn2 cdn3 cip1 cip2 cip3 cin1 cin2 cin3 vss keet_bridge
xcopy vddcopy vss cip1 cip2 cip3 cin1 cin2 cin3 p45 p90 p135 p225 p270 p315 nbias pbias cop con keet_cb
vdifference cop con dc 0 ac 0

* separate outer and middle slices with the booster loop opened
* Their drains are held where the common-mode loop holds them in the buffer.
vbslice bslice 0 0.31
vdslice dslice 0 0.6
vcmslice cmslice 0 {vdd}
xsegmentouter bslice inouter vss rhigh w=2u l=661.4u
xsegmentmiddle bslice inmiddle vss rhigh w=2u l=472.6u
xouter vdd vss inouter dslice boostouter gateouter cmslice cmslice nbias pbias keet_cb_slice
xmiddle vdd vss inmiddle dslice boostmiddle gatemiddle cmslice cmslice nbias pbias keet_cb_slice
vprobeouter gateouter boostouter dc 0 ac 0
iprobeouter 0 gateouter dc 0 ac 0
vprobemiddle gatemiddle boostmiddle dc 0 ac 0
iprobemiddle 0 gatemiddle dc 0 ac 0

.control
set num_threads=1

* report the operating point
op
echo "op_v = $&v(op)"
echo "on_v = $&v(on)"
echo "integrator_out_v = $&v(integrator_out)"
let idd = -1e6*i(vddcopy)
echo "reference_v = $&v(xbuffer.xcommon.reference)"
echo "idd_ua = $&idd"

save v(ip1) v(ip2) v(cmgate) v(gateouter) v(gatemiddle) i(vsensep1) i(vsensep2) i(vprobecm) i(vprobeouter) i(vprobemiddle) i(vdifference)

* input impedance at 236 kHz, outer slice
alter iinjectouter acmag=1
ac lin 1 236k 236k
let zouter = v(ip1)/(1 + i(vsensep1))
let rin = real(zouter)
let lag = 1000*imag(zouter)/459e3
echo "rin_ohm = $&rin"
echo "lag_outer_mrad = $&lag"
alter iinjectouter acmag=0

* the same, middle slice
alter iinjectmiddle acmag=1
ac lin 1 236k 236k
let zmiddle = v(ip2)/(1 + i(vsensep2))
let rinm = real(zmiddle)
let lagm = 1000*imag(zmiddle)/328e3
echo "rin_middle_ohm = $&rinm"
echo "lag_middle_mrad = $&lagm"
alter iinjectmiddle acmag=0

* voltage injection then current injection
alter vprobecm acmag=1
alter vprobeouter acmag=1
alter vprobemiddle acmag=1
ac dec 20 1k 1g
alter vprobecm acmag=0
alter vprobeouter acmag=0
alter vprobemiddle acmag=0
alter iprobecm acmag=1
alter iprobeouter acmag=1
alter iprobemiddle acmag=1
ac dec 20 1k 1g

* combine the two runs (plot ac3 is the voltage injection)
let tcm = -1/(1-1/(2*(ac3.i(vprobecm)*v(cmgate)-ac3.v(cmgate)*i(vprobecm))+ac3.v(cmgate)+i(vprobecm)))
let touter = -1/(1-1/(2*(ac3.i(vprobeouter)*v(gateouter)-ac3.v(gateouter)*i(vprobeouter))+ac3.v(gateouter)+i(vprobeouter)))
let tmiddle = -1/(1-1/(2*(ac3.i(vprobemiddle)*v(gatemiddle)-ac3.v(gatemiddle)*i(vprobemiddle))+ac3.v(gatemiddle)+i(vprobemiddle)))
let magcm = mag(tcm)
let magouter = mag(touter)
let magmiddle = mag(tmiddle)
let phasecm = 180+ph(tcm)*180/pi
let phaseouter = 180+ph(touter)*180/pi
let phasemiddle = 180+ph(tmiddle)*180/pi
meas ac unitycm when magcm=1 fall=1
meas ac unityouter when magouter=1 fall=1
meas ac unitymiddle when magmiddle=1 fall=1
meas ac pmcm find phasecm at=unitycm
meas ac pmouter find phaseouter at=unityouter
meas ac pmmiddle find phasemiddle at=unitymiddle
let pm = min(pmcm, min(pmouter, pmmiddle))
echo "pm_cm_deg = $&pmcm"
echo "pm_outer_deg = $&pmouter"
echo "pm_middle_deg = $&pmmiddle"
echo "pm_deg = $&pm"

* differential output resistance at 10 Hz
alter vdifference acmag=1
ac lin 1 10 10
let rout = -real(1/i(vdifference))/1e6
echo "rout_mohm = $&rout"
.endc
.end
