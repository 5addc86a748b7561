* KEET bridge drive

.subckt keet_drive vdd vss p315 p0 p45 p135 p180 p225 dp1 dp2 dp3 dn1 dn2 dn3

* size the fingers
* Fingers of 0.6 um and 1.2 um, 5 for the 459 kOhm segments and 7 for the 328 kOhm
* one, keep every output resistance below 0.08 percent of its segment at ff, 125 C, 1.08 V.

* drive the positive side
xpositive_early_n dp1 p135 vss vss sg13_lv_nmos w=3u l=0.13u ng=5 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xpositive_early_p dp1 p135 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=5 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xpositive_centre_n dp2 p180 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=7 as=1.26p ad=1.26p ps=9u pd=9u
xpositive_centre_p dp2 p180 vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=7 as=2.52p ad=2.52p ps=17.4u pd=17.4u
xpositive_late_n dp3 p225 vss vss sg13_lv_nmos w=3u l=0.13u ng=5 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xpositive_late_p dp3 p225 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=5 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* drive the negative side
xnegative_early_n dn1 p315 vss vss sg13_lv_nmos w=3u l=0.13u ng=5 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnegative_early_p dn1 p315 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=5 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xnegative_centre_n dn2 p0 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=7 as=1.26p ad=1.26p ps=9u pd=9u
xnegative_centre_p dn2 p0 vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=7 as=2.52p ad=2.52p ps=17.4u pd=17.4u
xnegative_late_n dn3 p45 vss vss sg13_lv_nmos w=3u l=0.13u ng=5 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xnegative_late_p dn3 p45 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=5 as=1.8p ad=1.8p ps=12.6u pd=12.6u

.ends keet_drive
