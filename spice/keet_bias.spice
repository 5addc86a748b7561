* KEET bias reference

.subckt keet_bias vdd vss nbias pbias nres

* beta multiplier core
xcore_n1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcore_n2 pbias nbias source vss sg13_lv_nmos w=16u l=2u as=4.8p ad=4.8p ps=32.6u pd=32.6u
xcore_r source vss vss rhigh w=1u l=86u
xcore_p1 nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcore_p2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* start-up branch
* The pull-up is a long PMOS that never turns off, so start-up works at any ramp rate for a small static current.
xstart_pull kick vss vdd vdd sg13_lv_pmos w=0.5u l=40u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstart_sense kick nbias vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstart_inject pbias kick nbias vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* gate voltage over rhigh
xvgs_bias gate_drive pbias vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xvgs_sense gate_drive force vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xvgs_follow mirror gate_drive force vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xvgs_r force vss vss rhigh w=0.5u l=117u
xvgs_diode mirror mirror vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* nres sum of gate and PTAT parts
* About 3:1 of gate-voltage and PTAT current cancels their slopes, so nres follows 1/R of rhigh over temperature.
xres_vgs nres mirror vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xres_ptat nres pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xres_diode nres nres vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bias line decoupling
xdecouple_n nbias vss cap_cmim w=14u l=14u
xdecouple_p vdd pbias cap_cmim w=14u l=14u
xdecouple_r nres vss cap_cmim w=14u l=14u

.ends keet_bias
