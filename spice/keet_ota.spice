* KEET integrator and two-step hold

.subckt keet_ota_inverter vdd vss a y
* long gates for ns strobe edges
Xpull_up y a vdd vdd sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpull_down y a vss vss sg13_lv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends keet_ota_inverter

.subckt keet_ota_switch vdd vss a b on off
Xnswitch a on b vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xpswitch a off b vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends keet_ota_switch

.subckt keet_ota_core vdd vss op on sample transfer nbias vctrl out feedback
* input stage
Xtail tail nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xinputm mirror op tail vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xinputp first on tail vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xmirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xmirrorout first mirror vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* output stage
Xdriver out first vdd vdd sg13_lv_pmos w=16u l=1u as=4.8p ad=4.8p ps=32.6u pd=32.6u
Xsink out nbias vss vss sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
Xcompensation first zero vss rppd w=0.5u l=20u
Xcompensationcap zero out cap_cmim w=30u l=30u

* integrating capacitors
* Cint is 20 pF, twice the first cut, which puts the loop gain at about 0.3 a drive
* period where the sampled loop settles fastest (doc/loop_dynamics.rst).
Xintegrate feedback op cap_cmim w=115.47u l=115.47u
Xbalance on vss cap_cmim w=115.47u l=115.47u

* strobe buffers
Xsamplebar vdd vss sample samplelow keet_ota_inverter
Xtransferbar vdd vss transfer transferlow keet_ota_inverter

* filter the output ahead of the sampler
* Above the OTA's unity-gain frequency out follows vdd, and the sampler would alias 10 MHz
* supply ripple into vctrl. 40 kOhm and 8 pF (320 ns) take it down about 20 times. The
* filter capacitor is 4x the sample capacitor, so a sample still lands within a few percent
* of the filtered output.
Xantialias out filtered vss rppd w=0.5u l=77u
Xantialiascap filtered vss cap_cmim w=73.03u l=73.03u

* two-step hold
* The sample capacitor is 4x the vctrl capacitor, so a transfer moves vctrl 80 percent of
* the way and the hold adds no slow pole to the loop.
Xsampleswitch vdd vss filtered hold sample samplelow keet_ota_switch
Xholdcap hold vss cap_cmim w=36.51u l=36.51u
Xtransferswitch vdd vss hold vctrl transfer transferlow keet_ota_switch
Xvctrlcap vctrl vss cap_cmim w=18.26u l=18.26u
.ends keet_ota_core

.subckt keet_ota vdd vss op on sample transfer nbias vctrl
Xcore vdd vss op on sample transfer nbias vctrl out out keet_ota_core
.ends keet_ota
