* KEET Wien bridge

* outer segment, 14 units
* Every segment is drawn as units of rhigh 0.9 um x 19.76 um in series, each with its
* own two heads, and is simulated the same way. One long device would hide 13 pairs of
* heads (0.5 percent of resistance) and lump the body capacitance at its two ends.
.subckt keet_bridge_outer first last vss
xunit1 first n1 vss rhigh w=0.5u l=10.03u
xunit2 n1 n2 vss rhigh w=0.5u l=10.03u
xunit3 n2 n3 vss rhigh w=0.5u l=10.03u
xunit4 n3 n4 vss rhigh w=0.5u l=10.03u
xunit5 n4 n5 vss rhigh w=0.5u l=10.03u
xunit6 n5 n6 vss rhigh w=0.5u l=10.03u
xunit7 n6 n7 vss rhigh w=0.5u l=10.03u
xunit8 n7 n8 vss rhigh w=0.5u l=10.03u
xunit9 n8 n9 vss rhigh w=0.5u l=10.03u
xunit10 n9 n10 vss rhigh w=0.5u l=10.03u
xunit11 n10 n11 vss rhigh w=0.5u l=10.03u
xunit12 n11 n12 vss rhigh w=0.5u l=10.03u
xunit13 n12 n13 vss rhigh w=0.5u l=10.03u
xunit14 n13 last vss rhigh w=0.5u l=10.03u
.ends keet_bridge_outer

* middle segment, 10 units
.subckt keet_bridge_middle first last vss
xunit1 first n1 vss rhigh w=0.5u l=10.03u
xunit2 n1 n2 vss rhigh w=0.5u l=10.03u
xunit3 n2 n3 vss rhigh w=0.5u l=10.03u
xunit4 n3 n4 vss rhigh w=0.5u l=10.03u
xunit5 n4 n5 vss rhigh w=0.5u l=10.03u
xunit6 n5 n6 vss rhigh w=0.5u l=10.03u
xunit7 n6 n7 vss rhigh w=0.5u l=10.03u
xunit8 n7 n8 vss rhigh w=0.5u l=10.03u
xunit9 n8 n9 vss rhigh w=0.5u l=10.03u
xunit10 n9 last vss rhigh w=0.5u l=10.03u
.ends keet_bridge_middle

.subckt keet_bridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 vss

* The capacitors are 5 pF with the kit's sidewall term (57.68 um gives 4.9997 pF).
* Outer segments carry 14 units and middle ones 10, so the conductances are 5:7:5.
* Once the 7th and 9th harmonic trim is set, the units of the first detector segments
* change here and in layout/keet_bridge.tcl together.

* positive drive segments
xpositive_drive1 dp1 positive_top vss keet_bridge_outer
xpositive_drive2 dp2 positive_top vss keet_bridge_middle
xpositive_drive3 dp3 positive_top vss keet_bridge_outer

* positive series and shunt capacitors
xcpositive_series positive_top positive_mid cap_cmim w=57.68u l=57.68u
xcpositive_shunt positive_mid vss cap_cmim w=57.68u l=57.68u

* positive shunt split into the buffer inputs
xpositive_detector1 positive_mid ip1 vss keet_bridge_outer
xpositive_detector2 positive_mid ip2 vss keet_bridge_middle
xpositive_detector3 positive_mid ip3 vss keet_bridge_outer

* negative drive segments
xnegative_drive1 dn1 negative_top vss keet_bridge_outer
xnegative_drive2 dn2 negative_top vss keet_bridge_middle
xnegative_drive3 dn3 negative_top vss keet_bridge_outer

* negative series and shunt capacitors
xcnegative_series negative_top negative_mid cap_cmim w=57.68u l=57.68u
xcnegative_shunt negative_mid vss cap_cmim w=57.68u l=57.68u

* negative shunt split into the buffer inputs
xnegative_detector1 negative_mid in1 vss keet_bridge_outer
xnegative_detector2 negative_mid in2 vss keet_bridge_middle
xnegative_detector3 negative_mid in3 vss keet_bridge_outer

.ends keet_bridge
