* KEET Wien bridge

* outer segment, 4 units
* Every segment is drawn as four units of rhigh 0.9 um wide in series, two in each row,
* and is simulated the same way. Five to seven needs two lengths, and each length holds
* its share with the unit's two heads of 177.8 Ohm at typical: 69.08 um gives
* 114.75 kOhm (459.0 kOhm a segment) and 49.31 um gives 81.96 kOhm (327.8 kOhm).
* The units of a segment lie in n-wells tied to the segment's port (the well pin), so
* their body capacitance goes to a driven node instead of vss.
.subckt keet_bridge_outer first last well
xunit1 first n1 well rhigh w=0.9u l=69.08u
xunit2 n1 centre well rhigh w=0.9u l=69.08u
xunit3 centre n3 well rhigh w=0.9u l=69.08u
xunit4 n3 last well rhigh w=0.9u l=69.08u
.ends keet_bridge_outer

* middle segment, 4 units
.subckt keet_bridge_middle first last well
xunit1 first n1 well rhigh w=0.9u l=49.31u
xunit2 n1 centre well rhigh w=0.9u l=49.31u
xunit3 centre n3 well rhigh w=0.9u l=49.31u
xunit4 n3 last well rhigh w=0.9u l=49.31u
.ends keet_bridge_middle

.subckt keet_bridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 vss

* The capacitors are 5 pF with the kit's sidewall term (57.68 um gives 4.9997 pF).
* Drive segments take their drive port as well and detector segments their buffer
* input, both held at low impedance. The well junctions to the substrate sit on those
* ports and are not in this netlist.
* Once the 7th and 9th harmonic trim is set, the units of the first detector segments
* change here and in layout/keet_bridge.tcl together.

* positive drive segments
xpositive_drive1 dp1 positive_top dp1 keet_bridge_outer
xpositive_drive2 dp2 positive_top dp2 keet_bridge_middle
xpositive_drive3 dp3 positive_top dp3 keet_bridge_outer

* positive series and shunt capacitors
xcpositive_series positive_top positive_mid cap_cmim w=57.68u l=57.68u
xcpositive_shunt positive_mid vss cap_cmim w=57.68u l=57.68u

* positive shunt split into the buffer inputs
xpositive_detector1 positive_mid ip1 ip1 keet_bridge_outer
xpositive_detector2 positive_mid ip2 ip2 keet_bridge_middle
xpositive_detector3 positive_mid ip3 ip3 keet_bridge_outer

* negative drive segments
xnegative_drive1 dn1 negative_top dn1 keet_bridge_outer
xnegative_drive2 dn2 negative_top dn2 keet_bridge_middle
xnegative_drive3 dn3 negative_top dn3 keet_bridge_outer

* negative series and shunt capacitors
xcnegative_series negative_top negative_mid cap_cmim w=57.68u l=57.68u
xcnegative_shunt negative_mid vss cap_cmim w=57.68u l=57.68u

* negative shunt split into the buffer inputs
xnegative_detector1 negative_mid in1 in1 keet_bridge_outer
xnegative_detector2 negative_mid in2 in2 keet_bridge_middle
xnegative_detector3 negative_mid in3 in3 keet_bridge_outer

.ends keet_bridge
