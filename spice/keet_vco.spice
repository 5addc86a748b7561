* KEET ring VCO

.subckt keet_vco vdd vss vctrl nbias nres ck

* floor current from nres
xfloor pstarve nres vss vss sg13_lv_nmos w=1.2u l=2u as=0.36p ad=0.36p ps=3u pd=3u

* degenerated vctrl transconductor
xgain pstarve vctrl degenerate vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xgain_r degenerate vss vss rhigh w=0.5u l=70u

* starve lines
xsum pstarve pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcopy nstarve pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsink nstarve nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdecouple_p vdd pstarve cap_cmim w=10u l=10u
xdecouple_n nstarve vss cap_cmim w=10u l=10u

* ring of nine starved inverters
* Each stage is timed by its own cap_cmim load, so the period follows C as the bridge does.
xstage0_ps pmid0 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage0_p ring0 ring8 pmid0 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage0_n ring0 ring8 nmid0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage0_ns nmid0 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage0_c ring0 vss cap_cmim w=11u l=11u
xstage1_ps pmid1 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage1_p ring1 ring0 pmid1 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage1_n ring1 ring0 nmid1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage1_ns nmid1 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage1_c ring1 vss cap_cmim w=11u l=11u
xstage2_ps pmid2 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage2_p ring2 ring1 pmid2 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage2_n ring2 ring1 nmid2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage2_ns nmid2 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage2_c ring2 vss cap_cmim w=11u l=11u
xstage3_ps pmid3 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage3_p ring3 ring2 pmid3 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage3_n ring3 ring2 nmid3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage3_ns nmid3 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage3_c ring3 vss cap_cmim w=11u l=11u
xstage4_ps pmid4 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage4_p ring4 ring3 pmid4 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage4_n ring4 ring3 nmid4 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage4_ns nmid4 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage4_c ring4 vss cap_cmim w=11u l=11u
xstage5_ps pmid5 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage5_p ring5 ring4 pmid5 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage5_n ring5 ring4 nmid5 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage5_ns nmid5 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage5_c ring5 vss cap_cmim w=11u l=11u
xstage6_ps pmid6 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage6_p ring6 ring5 pmid6 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage6_n ring6 ring5 nmid6 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage6_ns nmid6 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage6_c ring6 vss cap_cmim w=11u l=11u
xstage7_ps pmid7 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage7_p ring7 ring6 pmid7 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage7_n ring7 ring6 nmid7 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage7_ns nmid7 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage7_c ring7 vss cap_cmim w=11u l=11u
xstage8_ps pmid8 pstarve vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xstage8_p ring8 ring7 pmid8 vdd sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage8_n ring8 ring7 nmid8 vss sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstage8_ns nmid8 nstarve vss vss sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstage8_c ring8 vss cap_cmim w=11u l=11u

* output buffer
* The first inverter is long to limit its crowbar current on the slow ring edges.
xbuffer1_p shaped ring8 vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xbuffer1_n shaped ring8 vss vss sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* ck driver with slow edges
* Keep this driver long, so ck edges take 4 to 18 ns. A 2 ns edge switched the whole divider inside one
* time step, and the kit's PSP103 (no Newton limiting) then diverged to NaN on the retried step.
xbuffer2_p ck shaped vdd vdd sg13_lv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xbuffer2_n ck shaped vss vss sg13_lv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends keet_vco
