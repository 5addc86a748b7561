* KEET Wien bridge

.subckt keet_bridge dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 vss

* size the segments
* A unit is 0.9 um x 19.76 um of rhigh, 32.79 kOhm. Outer segments are 14 units (459 kOhm)
* and middle ones 10 (328 kOhm), so the conductances are 5:7:5 and the parallel value is
* 135 kOhm with the two heads of each device. Each segment is one device here and its
* units in the layout.
.param unit_width=0.9u
.param unit_length=19.76u
.param outer_length={14 * unit_length}
.param middle_length={10 * unit_length}

* Scale first_detector_length to trim the 7th and 9th harmonic residual of the
* 5:7:5 weighting (1.016 gives 1.6 percent less conductance on ip1 and in1).
.param first_detector_length={outer_length}

* The capacitors are 5 pF with the kit's sidewall term (57.68 um gives 4.9997 pF). The
* segment width keeps rhigh's body capacitance small enough for the typical centre.
.param cap_side=57.68u

* positive drive segments
xpositive_drive1 dp1 positive_top vss rhigh w={unit_width} l={outer_length}
xpositive_drive2 dp2 positive_top vss rhigh w={unit_width} l={middle_length}
xpositive_drive3 dp3 positive_top vss rhigh w={unit_width} l={outer_length}

* positive series and shunt capacitors
xcpositive_series positive_top positive_mid cap_cmim w={cap_side} l={cap_side}
xcpositive_shunt positive_mid vss cap_cmim w={cap_side} l={cap_side}

* positive shunt split into the buffer inputs
xpositive_detector1 positive_mid ip1 vss rhigh w={unit_width} l={first_detector_length}
xpositive_detector2 positive_mid ip2 vss rhigh w={unit_width} l={middle_length}
xpositive_detector3 positive_mid ip3 vss rhigh w={unit_width} l={outer_length}

* negative drive segments
xnegative_drive1 dn1 negative_top vss rhigh w={unit_width} l={outer_length}
xnegative_drive2 dn2 negative_top vss rhigh w={unit_width} l={middle_length}
xnegative_drive3 dn3 negative_top vss rhigh w={unit_width} l={outer_length}

* negative series and shunt capacitors
xcnegative_series negative_top negative_mid cap_cmim w={cap_side} l={cap_side}
xcnegative_shunt negative_mid vss cap_cmim w={cap_side} l={cap_side}

* negative shunt split into the buffer inputs
xnegative_detector1 negative_mid in1 vss rhigh w={unit_width} l={first_detector_length}
xnegative_detector2 negative_mid in2 vss rhigh w={unit_width} l={middle_length}
xnegative_detector3 negative_mid in3 vss rhigh w={unit_width} l={outer_length}

.ends keet_bridge
