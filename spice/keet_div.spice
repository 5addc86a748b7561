* KEET divide-by-four

.subckt keet_div_inverter vdd vss a y
* PMOS twice the NMOS for equal edges
* Long gates (a W/L four times below 2 um gates) cut the inner currents and slow the inner edges. A latch that
* switched inside one 20 ns time step sent PSP103's Newton iterates off (loop deck at ss).
xpull_up y a vdd vdd sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpull_down y a vss vss sg13_lv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends keet_div_inverter

.subckt keet_div_buffer vdd vss a y
* twice the logic inverter for 30 fF loads and the clock lines
xpull_up y a vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpull_down y a vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends keet_div_buffer

.subckt keet_div_gate vdd vss a b on off
* PMOS twice the NMOS for a flat on-resistance
xpass_n a on b vss sg13_lv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpass_p a off b vdd sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends keet_div_gate

.subckt keet_div_flop vdd vss d clock clock_bar q q_bar
* pass d to the master while clock is low
xinput vdd vss d master clock_bar clock keet_div_gate
xmaster vdd vss master master_bar keet_div_inverter
xmaster_feedback vdd vss master_bar master_hold keet_div_inverter
xmaster_keep vdd vss master_hold master clock clock_bar keet_div_gate

* pass the master to the slave while clock is high
xtransfer vdd vss master_bar slave clock clock_bar keet_div_gate
xslave vdd vss slave q keet_div_inverter
* buffer size for the output buffer and counter feedback on q_bar
xslave_feedback vdd vss q q_bar keet_div_buffer
xslave_keep vdd vss q_bar slave clock_bar clock keet_div_gate
.ends keet_div_flop

.subckt keet_div_nand vdd vss a b y
* two stacked 1u NMOS pull down like one 0.5u, matched by one 1u PMOS
xupper y a stack vss sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlower stack b vss vss sg13_lv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpull_up_a y a vdd vdd sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpull_up_b y b vdd vdd sg13_lv_pmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends keet_div_nand

.subckt keet_div vdd vss ck p0 p45 p90 p135 p180 p225 p270 p315 sample transfer

* make the local clock pair
xclock_first vdd vss ck clock_bar keet_div_buffer
xclock_second vdd vss clock_bar clock keet_div_buffer

* count on the rising ck edge
xcount0 vdd vss count90_q_bar clock clock_bar count0_q count0_q_bar keet_div_flop
xcount90 vdd vss count0_q clock clock_bar count90_q count90_q_bar keet_div_flop

* retime on the falling ck edge
* The clock pair is swapped here, so these two flops capture on the falling ck edge.
xretime45 vdd vss count0_q clock_bar clock retime45_q retime45_q_bar keet_div_flop
xretime135 vdd vss count90_q clock_bar clock retime135_q retime135_q_bar keet_div_flop

* buffer the phases
xbuffer0 vdd vss count0_q_bar p0 keet_div_buffer
xbuffer180 vdd vss count0_q p180 keet_div_buffer
xbuffer90 vdd vss count90_q_bar p90 keet_div_buffer
xbuffer270 vdd vss count90_q p270 keet_div_buffer
xbuffer45 vdd vss retime45_q_bar p45 keet_div_buffer
xbuffer225 vdd vss retime45_q p225 keet_div_buffer
xbuffer135 vdd vss retime135_q_bar p135 keet_div_buffer
xbuffer315 vdd vss retime135_q p315 keet_div_buffer

* gate the sample strobe (0 to 45 degrees)
* The two inputs of each gate never switch within 45 degrees of each other,
* so neither strobe glitches. The strobes are 135 degrees apart on both sides.
xsample_nand vdd vss p0 p225 sample_bar keet_div_nand
xsample_buffer vdd vss sample_bar sample keet_div_buffer

* gate the transfer strobe (180 to 225 degrees)
xtransfer_nand vdd vss p180 p45 transfer_bar keet_div_nand
xtransfer_buffer vdd vss transfer_bar transfer keet_div_buffer

.ends keet_div
