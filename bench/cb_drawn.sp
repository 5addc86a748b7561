KEET drawn current buffer input and output resistance

vdd vdd 0 {vdd}
vss vss 0 0

.include $ROOT/spice/keet_bias.spice
.include $ROOT/spice/keet_drive.spice
.include $ROOT/spice/keet_bridge.spice
.include $ROOT/spice/keet_ota.spice
.include $ROOT/spice/keet_cb.spice
xbias vdd vss nbias pbias nres keet_bias

* bridge on its held drive as the source impedance of the inputs
vdhi drive_hi 0 {vdd}
vdlo drive_lo 0 0
xdrive drive_hi drive_lo drive_hi drive_hi drive_hi drive_lo drive_lo drive_lo dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 sp1 sp2 sp3 in1 in2 in3 vss keet_bridge
vsensep1 sp1 ip1 0
vsensep2 sp2 ip2 0
iinjectouter 0 ip1 dc 0 ac 0
iinjectmiddle 0 ip2 dc 0 ac 0

* clocks parked with pK high
vclock45 p45 0 {vdd}
vclock90 p90 0 {vdd}
vclock135 p135 0 {vdd}
vclock225 p225 0 0
vclock270 p270 0 0
vclock315 p315 0 0

* drawn buffer into its integrator, kept in its linear range as in bench/cb.sp
xbuffer vdd vss ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on keet_cb
vsample sample 0 0
vtransfer transfer 0 0
xintegrator vdd vss op on sample transfer nbias vctrl integrator_out integrator_out keet_ota_core
rkeep integrator_out op 10meg
rleakhold xintegrator.hold vss 1e12
rleakvctrl vctrl vss 1e12

* second drawn buffer for the output resistance, integrator removed as in bench/cb.sp
vddcopy vddcopy 0 {vdd}
xdrivecopy drive_hi drive_lo drive_hi drive_hi drive_hi drive_lo drive_lo drive_lo cdp1 cdp2 cdp3 cdn1 cdn2 cdn3 keet_drive
xbridgecopy cdp1 cdp2 cdp3 cdn1 cdn2 cdn3 cip1 cip2 cip3 cin1 cin2 cin3 vss keet_bridge
xcopy vddcopy vss cip1 cip2 cip3 cin1 cin2 cin3 p45 p90 p135 p225 p270 p315 nbias pbias cop con keet_cb
vdifference cop con dc 0 ac 0

.control
set num_threads=1

* report the operating point
op
echo "op_v = $&v(op)"
echo "on_v = $&v(on)"
echo "integrator_out_v = $&v(integrator_out)"
let idd = -1e6*i(vddcopy)
echo "idd_ua = $&idd"

save v(ip1) v(ip2) i(vsensep1) i(vsensep2) i(vdifference)

* inject into the outer slice
alter iinjectouter acmag=1
ac lin 1 236k 236k
alter iinjectouter acmag=0

* inject into the middle slice
alter iinjectmiddle acmag=1
ac lin 1 236k 236k

* combine the two runs (plots ac1 and ac2)
let zouter = ac1.v(ip1)/(1 + ac1.i(vsensep1))
let zmiddle = ac2.v(ip2)/(1 + ac2.i(vsensep2))
let rinouter = real(zouter)
let rinmiddle = real(zmiddle)
let lagouter = 1000*imag(zouter)/459e3
let lagmiddle = 1000*imag(zmiddle)/328e3

* Each slice is judged against its own segment, 459 kOhm outer and 328 kOhm middle.
let rinpct = 100*max(rinouter/459e3, rinmiddle/328e3)
echo "rin_outer_ohm = $&rinouter"
echo "rin_middle_ohm = $&rinmiddle"
echo "rin_pct = $&rinpct"
echo "lag_outer_mrad = $&lagouter"
echo "lag_middle_mrad = $&lagmiddle"

* differential output resistance at 10 Hz
alter iinjectmiddle acmag=0
alter vdifference acmag=1
ac lin 1 10 10
let rout = -real(1/i(vdifference))/1e6
echo "rout_mohm = $&rout"
.endc
.end
