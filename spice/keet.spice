* KEET top level

.subckt keet vdd vss ck vctrl
xbias vdd vss nbias pbias nres keet_bias
xvco vdd vss vctrl nbias nres ck keet_vco
xdiv vdd vss ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer keet_div
xdrive vdd vss p315 p0 p45 p135 p180 p225 dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 vss keet_bridge
xcb vdd vss ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on keet_cb
xota vdd vss op on sample transfer nbias vctrl keet_ota

* estimated wire loads
cw_ck ck vss 15f
cw_p0 p0 vss 10f
cw_p45 p45 vss 10f
cw_p90 p90 vss 10f
cw_p135 p135 vss 10f
cw_p180 p180 vss 10f
cw_p225 p225 vss 10f
cw_p270 p270 vss 10f
cw_p315 p315 vss 10f
cw_sample sample vss 5f
cw_transfer transfer vss 5f
cw_dp1 dp1 vss 5f
cw_dp2 dp2 vss 5f
cw_dp3 dp3 vss 5f
cw_dn1 dn1 vss 5f
cw_dn2 dn2 vss 5f
cw_dn3 dn3 vss 5f
cw_ip1 ip1 vss 5f
cw_ip2 ip2 vss 5f
cw_ip3 ip3 vss 5f
cw_in1 in1 vss 5f
cw_in2 in2 vss 5f
cw_in3 in3 vss 5f
cw_op op vss 10f
cw_on on vss 10f
cw_vctrl vctrl vss 5f
cw_nbias nbias vss 20f
cw_pbias pbias vdd 20f
cw_nres nres vss 10f
.ends keet

* Bridge with its drive alone, the reference for f0 and lock error. The drive rails carry
* the stimulus (dp held high on drive_hi, dn held low on drive_lo), so the drive
* inverters' output resistance stays in series with the segments. Every buffer input is
* held at level through its own probe, and nothing of the buffer or the bias is loaded.
.subckt keet_bridge_reference vss drive_hi drive_lo level
xdrive drive_hi drive_lo drive_hi drive_hi drive_hi drive_lo drive_lo drive_lo dp1 dp2 dp3 dn1 dn2 dn3 keet_drive
xbridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 vss keet_bridge

* estimated wire loads as in keet
cw_dp1 dp1 vss 5f
cw_dp2 dp2 vss 5f
cw_dp3 dp3 vss 5f
cw_dn1 dn1 vss 5f
cw_dn2 dn2 vss 5f
cw_dn3 dn3 vss 5f
cw_ip1 ip1 vss 5f
cw_ip2 ip2 vss 5f
cw_ip3 ip3 vss 5f
cw_in1 in1 vss 5f
cw_in2 in2 vss 5f
cw_in3 in3 vss 5f

* output current probes
vp1 ip1 level 0
vp2 ip2 level 0
vp3 ip3 level 0
vn1 in1 level 0
vn2 in2 level 0
vn3 in3 level 0
.ends keet_bridge_reference
