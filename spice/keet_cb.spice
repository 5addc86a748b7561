* KEET chopped current buffer

* Junction areas and perimeters are those drawn, with 0.34 um of diffusion beyond each gate.

.subckt keet_cb_slice vdd vss in drain boost gate cmgate pcasc nbias pbias
* input sink and common-gate device
Xsink in nbias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* At 0.5 um it stays near weak inversion at 2 uA, so the input resistance rises only 7 percent
Xcascode drain gate in vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* booster
Xboost boost in vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xload boost pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascoded class-A source under common-mode control
* Both fit in the 0.37 V above the common-mode level at 1.08 V and -35 C, because the 4u/0.5u
* cascode runs near weak inversion and its gate bias tracks the source's overdrive.
Xtop top cmgate vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtopcascode drain pcasc top vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends keet_cb_slice

.subckt keet_cb_common vdd vss op on cmout pcasc nbias pbias
* common-mode reference
* The lower diode copies a booster and its load, so it sits at the slices' input level. The
* upper diode adds one gate voltage near weak inversion, which leaves each common-gate device
* at least 0.2 V and keet_ota's input tail at least 0.3 V at the three corners.
Xreferencesource reference pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreferenceupper reference reference replica vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreferencelower replica replica vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode gate bias
* The long PMOS diode runs in strong inversion, so its gate sits about one overdrive below the
* cascodes' own gate voltage and leaves that across each class-A source. Its overdrive grows
* faster with the bias current than the sources need, and a diode longer than 6 um crushes
* the cascodes at 1.08 V and 125 C with bcs resistors.
Xcascodesink pcasc nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcascodediode pcasc pcasc vdd vdd sg13_lv_pmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* common-mode sense pairs, op and on each against the reference, summed into the diode
* Each node has a pair of its own, so the loop restores both when they split.
Xtailp tailp nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsensep vdd op tailp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsenserefp cmout reference tailp vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtailn tailn nbias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsensen vdd on tailn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xsenserefn cmout reference tailn vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The diode is cascoded like the class-A sources, so it sees their drain voltage. Its 0.75 um
* width balances the pairs at the reference, because the kit's narrow-width effects give a
* 4u/2u sink 4.9 times a 1u/2u tail and a 4u/1u source 3.6 times a 1u/1u diode.
Xcmdiode cmtop cmout vdd vdd sg13_lv_pmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
Xcmcascode cmout pcasc cmtop vdd sg13_lv_pmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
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
Xslicep1 vdd vss ip1 dp1 gp1 gp1 cmgate pcasc nbias pbias keet_cb_slice
Xslicep2 vdd vss ip2 dp2 gp2 gp2 cmgate pcasc nbias pbias keet_cb_slice
Xslicep3 vdd vss ip3 dp3 gp3 gp3 cmgate pcasc nbias pbias keet_cb_slice
Xslicen1 vdd vss in1 dn1 gn1 gn1 cmgate pcasc nbias pbias keet_cb_slice
Xslicen2 vdd vss in2 dn2 gn2 gn2 cmgate pcasc nbias pbias keet_cb_slice
Xslicen3 vdd vss in3 dn3 gn3 gn3 cmgate pcasc nbias pbias keet_cb_slice

* common-mode loop
Xcommon vdd vss op on cmout pcasc nbias pbias keet_cb_common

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
