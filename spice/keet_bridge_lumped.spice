* KEET Wien bridge, one rhigh a half segment

* This view stands for keet_bridge in the loop benches. The drawn bridge has 152 rhigh
* units, and each is a compiled model, so a loop run with them costs about half as much
* CPU again. Each half segment here is one device of the same width and resistance, with
* its body on the segment's port as drawn. The length holds the heads of the units that
* it replaces (0.107 um of rhigh for the 177.8 Ohm of two heads). LVS and the extracted
* centre use spice/keet_bridge.spice.
.subckt keet_bridge_outer first last well
xhalf1 first centre well rhigh w=0.9u l={7 * 19.66u + 6 * 0.107u}
xhalf2 centre last well rhigh w=0.9u l={7 * 19.66u + 6 * 0.107u}
.ends keet_bridge_outer

.subckt keet_bridge_middle first last well
xhalf1 first centre well rhigh w=0.9u l={5 * 19.66u + 4 * 0.107u}
xhalf2 centre last well rhigh w=0.9u l={5 * 19.66u + 4 * 0.107u}
.ends keet_bridge_middle

.subckt keet_bridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 vss

* The capacitors are 5 pF with the kit's sidewall term (57.68 um gives 4.9997 pF).
* Outer segments carry 14 units and middle ones 10, so the conductances are 5:7:5.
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
