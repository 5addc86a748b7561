* KEET chopped current buffer

* Junction areas and perimeters are those drawn, with 0.34 um of diffusion beyond each gate.

.subckt keet_cb_slice vdd vss in drain boost gate cmgate nbias pbias
* input sink and common-gate device
Xsink in nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcascode drain gate in vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* booster
Xboost boost in vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xload boost pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* class-A source under common-mode control
Xtop drain cmgate vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends keet_cb_slice

.subckt keet_cb_common vdd vss op on cmout nbias
* common-mode reference
Xreferencesink reference nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreferencediode reference reference vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode sense pair
Xtail tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsensep vdd op tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsensen vdd on tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsenseref cmout reference tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xcmdiode cmout cmout vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends keet_cb_common

.subckt keet_cb_inverter vdd vss a y
Xpull_up y a vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpull_down y a vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends keet_cb_inverter

.subckt keet_cb_gate vdd vss a b on off
Xnswitch a on b vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpswitch a off b vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends keet_cb_gate

.subckt keet_cb_core vdd vss ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on cmout cmgate
* common-gate slices
Xslicep1 vdd vss ip1 dp1 gp1 gp1 cmgate nbias pbias keet_cb_slice
Xslicep2 vdd vss ip2 dp2 gp2 gp2 cmgate nbias pbias keet_cb_slice
Xslicep3 vdd vss ip3 dp3 gp3 gp3 cmgate nbias pbias keet_cb_slice
Xslicen1 vdd vss in1 dn1 gn1 gn1 cmgate nbias pbias keet_cb_slice
Xslicen2 vdd vss in2 dn2 gn2 gn2 cmgate nbias pbias keet_cb_slice
Xslicen3 vdd vss in3 dn3 gn3 gn3 cmgate nbias pbias keet_cb_slice

* common-mode loop
Xcommon vdd vss op on cmout nbias keet_cb_common

* chopper buffers
Xbuffer1 vdd vss p225 high1 keet_cb_inverter
Xbuffer1b vdd vss p45 low1 keet_cb_inverter
Xbuffer2 vdd vss p270 high2 keet_cb_inverter
Xbuffer2b vdd vss p90 low2 keet_cb_inverter
Xbuffer3 vdd vss p315 high3 keet_cb_inverter
Xbuffer3b vdd vss p135 low3 keet_cb_inverter

* commutators
Xswitchp1op vdd vss dp1 op high1 low1 keet_cb_gate
Xswitchp1on vdd vss dp1 on low1 high1 keet_cb_gate
Xswitchn1on vdd vss dn1 on high1 low1 keet_cb_gate
Xswitchn1op vdd vss dn1 op low1 high1 keet_cb_gate
Xswitchp2op vdd vss dp2 op high2 low2 keet_cb_gate
Xswitchp2on vdd vss dp2 on low2 high2 keet_cb_gate
Xswitchn2on vdd vss dn2 on high2 low2 keet_cb_gate
Xswitchn2op vdd vss dn2 op low2 high2 keet_cb_gate
Xswitchp3op vdd vss dp3 op high3 low3 keet_cb_gate
Xswitchp3on vdd vss dp3 on low3 high3 keet_cb_gate
Xswitchn3on vdd vss dn3 on high3 low3 keet_cb_gate
Xswitchn3op vdd vss dn3 op low3 high3 keet_cb_gate
.ends keet_cb_core

.subckt keet_cb vdd vss ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on
Xcore vdd vss ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on cmgate cmgate keet_cb_core
.ends keet_cb
