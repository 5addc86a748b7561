* KEET bridge drive

.subckt keet_drive vdd vss p315 p0 p45 p135 p180 p225 dp1 dp2 dp3 dn1 dn2 dn3

* size the fingers
* Fingers of 2.3 um and 4.6 um at 0.5 um length, 5 for the 459 kOhm segments and 7 for
* the 328 kOhm one, so every output resistance is the same share of its segment.

* drive the positive side
xpositive_early_n dp1 p135 vss vss sg13_lv_nmos w=11.5u l=0.5u ng=5 as=3.45p ad=3.45p ps=23.6u pd=23.6u
xpositive_early_p dp1 p135 vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5 as=6.9p ad=6.9p ps=46.6u pd=46.6u
xpositive_centre_n dp2 p180 vss vss sg13_lv_nmos w=16.1u l=0.5u ng=7 as=4.83p ad=4.83p ps=32.8u pd=32.8u
xpositive_centre_p dp2 p180 vdd vdd sg13_lv_pmos w=32.2u l=0.5u ng=7 as=9.66p ad=9.66p ps=65u pd=65u
xpositive_late_n dp3 p225 vss vss sg13_lv_nmos w=11.5u l=0.5u ng=5 as=3.45p ad=3.45p ps=23.6u pd=23.6u
xpositive_late_p dp3 p225 vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5 as=6.9p ad=6.9p ps=46.6u pd=46.6u

* drive the negative side
xnegative_early_n dn1 p315 vss vss sg13_lv_nmos w=11.5u l=0.5u ng=5 as=3.45p ad=3.45p ps=23.6u pd=23.6u
xnegative_early_p dn1 p315 vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5 as=6.9p ad=6.9p ps=46.6u pd=46.6u
xnegative_centre_n dn2 p0 vss vss sg13_lv_nmos w=16.1u l=0.5u ng=7 as=4.83p ad=4.83p ps=32.8u pd=32.8u
xnegative_centre_p dn2 p0 vdd vdd sg13_lv_pmos w=32.2u l=0.5u ng=7 as=9.66p ad=9.66p ps=65u pd=65u
xnegative_late_n dn3 p45 vss vss sg13_lv_nmos w=11.5u l=0.5u ng=5 as=3.45p ad=3.45p ps=23.6u pd=23.6u
xnegative_late_p dn3 p45 vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5 as=6.9p ad=6.9p ps=46.6u pd=46.6u

.ends keet_drive
