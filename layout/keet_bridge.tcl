# KEET bridge layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
file mkdir $out_dir

# unit and array sizes
set unit_width 0.9
set unit_length(outer) 69.08
set unit_length(middle) 49.31
set units_a_row 2
set cap_side 57.68
set pitch 1.38
set track_pitch 0.6
set wire 0.2
set head_gap 0.5
set cap_gap 7.0
set columns 24

# segments of row A from the left edge to the centre: name, node, unit kind
# Each negative segment takes the mirror place of its positive one. Outer and
# middle units differ in length, because four units of one length cannot give
# 5:7:5. Each length holds its share with the unit's two heads (177.8 Ohm at
# typical), and the heads do not follow the rhigh corners, so the ratio is exact
# at typical and moves by 0.02 percent at wcs and bcs.
# Drive and detector halves meet only where the dp1 well's tap faces the ip2
# well. Their coupling (about 1.2 fF extracted) reaches the chopped detector with
# nearly the weight that the in-phase .ac of the f0 reference gives it, so it
# moves the lock and the reference alike. Beside ip3 or ip1 it would not.
set segments {
    ip1 pmid outer    ip3 pmid outer    ip2 pmid middle
    dp1 ptop outer    dp2 ptop middle   dp3 ptop outer
}
set counterpart {dp1 dn1 dp2 dn2 dp3 dn3 ip1 in1 ip2 in2 ip3 in3}
set counterpart_node {ptop ntop pmid nmid}
set port_order {dp1 dp2 dp3 dn1 dn2 dn3 ip1 ip2 ip3 in1 in2 in3 vss}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um \
        [expr {$x + $half}]um [expr {$y + $half}]um
    units internal
    sg13g2::${kind}_draw
    units microns
}

proc pad {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc place {cell name x y} {
    load $cell
    select top cell
    set bbox [box values]
    load keet_bridge
    set x1 [expr {$x + [lindex $bbox 0]}]
    set y1 [expr {$y + [lindex $bbox 1]}]
    box values ${x1}um ${y1}um ${x1}um ${y1}um
    getcell $cell
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    global port_order
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make [expr {[lsearch $port_order $name] + 1}]
    select clear
}

proc column_x {k} {
    global column_pos
    return $column_pos($k)
}

proc column_half {k} {
    global column_length
    return [expr {$column_length($k) / 2.0}]
}

# set the columns
# Every half segment lies in an n-well of its own, tapped on its outer side and
# tied to the segment's port, so the columns step wider at each well edge. The
# wells are 1.8 um apart because neighbouring wells are on different nets.
set salblock_half [expr {$unit_width / 2.0 + 0.2}]
set tap_offset [expr {$salblock_half + 0.55}]
set well_outer [expr {$tap_offset + 0.55}]
set well_inner [expr {$salblock_half + 0.35}]
set well_space 1.8
set group_start {}
set k 0
foreach {name node kind} $segments {
    lappend group_start $k
    incr k $units_a_row
}
set x [expr {-$well_inner - $well_space / 2.0}]
for {set k [expr {$columns / 2 - 1}]} {$k >= 0} {incr k -1} {
    set column_pos($k) $x
    set column_pos([expr {$columns - 1 - $k}]) [expr {-$x}]
    set x [expr {$x - ($k in $group_start ? $well_outer + $well_space + $well_inner : $pitch)}]
}
set column_pos(-1) [expr {$column_pos(0) - $well_outer - 0.6 - $salblock_half}]
set column_pos($columns) [expr {-$column_pos(-1)}]

# generate the devices
foreach kind {outer middle} {
    puts "generating rhigh $unit_width x $unit_length($kind)"
    set unit($kind) [magic::gencell_makecell sg13g2::rhigh w $unit_width l $unit_length($kind) \
        bar 0 guard 0 vias 0 doports 0]
}
puts "generating cap_cmim $cap_side x $cap_side"
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side doports 0]
cellname create keet_bridge
load keet_bridge
box values 0 0 0 0

# chain the units of every segment
# Each segment has one half in row A and the other half in row B. Row B is row A
# turned by 180 degrees, so the two halves sit on opposite sides of the centre and
# the centroid of every segment falls on the centre of the block. The chain runs
# through its half in row A towards the centre, crosses over to row B on one
# metal2 track and runs outwards again, so only the crossing is long.
set chains {}
set k 0
foreach {name node kind} $segments {
    set a_chain {}
    for {set i 0} {$i < $units_a_row} {incr i} {lappend a_chain [expr {$k + $i}]}
    set mirror_chain {}
    foreach column $a_chain {
        lappend mirror_chain [expr {$columns - 1 - $column}]
        set column_length($column) $unit_length($kind)
        set column_length([expr {$columns - 1 - $column}]) $unit_length($kind)
    }
    dict set chains $name [list $a_chain [lreverse $mirror_chain] $node $kind]
    dict set chains [dict get $counterpart $name] \
        [list $mirror_chain [lreverse $a_chain] [dict get $counterpart_node $node] $kind]
    incr k $units_a_row
}
set column_length(-1) $unit_length(outer)
set column_length($columns) $unit_length(outer)

# set the floorplan
# The 2 x 2 capacitor array is centred on the origin and the resistor block sits
# on top of it. The positive series capacitor is top right and its shunt bottom
# left, the negative pair takes the other diagonal, so both pairs centre on the
# origin.
set tracks [expr {2 * [dict size $chains] + 3}]
set plate_half [expr {$cap_side / 2.0 + 0.6}]
set cap_offset [expr {$plate_half + $cap_gap / 2.0}]
set array_top [expr {$cap_offset + $plate_half}]
set pad_inner 0.095
set pad_outer 0.385
set pad_mid [expr {($pad_inner + $pad_outer) / 2.0}]
set row_half [expr {$unit_length(outer) / 2.0 + $pad_outer}]
set bus_y(top) [expr {$array_top + 3.5}]
set bus_y(mid) [expr {$bus_y(top) + $track_pitch}]
set row_y(b) [expr {$bus_y(mid) + $head_gap + $row_half}]
set track_base [expr {$row_y(b) + $row_half + $head_gap}]
set row_y(a) [expr {$track_base + ($tracks - 1) * $track_pitch + $head_gap + $row_half}]
set top_edge [expr {$row_y(a) + $row_half + 0.6}]

proc head_y {row side k} {
    global row_y pad_mid
    set offset [expr {[column_half $k] + $pad_mid}]
    return [expr {$row_y($row) + ($side eq "top" ? $offset : -$offset)}]
}

# draw a vertical wire from a head to a height
proc stub {layer row side k y} {
    global wire
    set x [column_x $k]
    set y0 [head_y $row $side $k]
    set half [expr {$wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y) - $half}] \
        [expr {$x + $half}] [expr {max($y0, $y) + $half}]
}

# join two neighbouring heads on metal1
proc jumper {row side k1 k2} {
    global pad_inner pad_outer row_y unit_width
    set half [expr {$unit_width / 2.0 - 0.02}]
    set x1 [expr {[column_x [expr {min($k1, $k2)}]] - $half}]
    set x2 [expr {[column_x [expr {max($k1, $k2)}]] + $half}]
    set inner [expr {[column_half $k1] + $pad_inner}]
    set outer [expr {[column_half $k1] + $pad_outer}]
    if {$side eq "top"} {
        rect m1 $x1 [expr {$row_y($row) + $inner}] $x2 [expr {$row_y($row) + $outer}]
    } else {
        rect m1 $x1 [expr {$row_y($row) - $outer}] $x2 [expr {$row_y($row) - $inner}]
    }
}

# draw a via stack from a metal1 head up to metal3
proc head_via {row side k} {
    set x [column_x $k]
    set y [head_y $row $side $k]
    via via1 $x $y
    via via2 $x $y
    pad m2 $x $y
}

# place the units and join each half
# A half of two units enters and leaves at its top heads, so its far end runs
# over its own units on metal3 to the tracks below it.
puts "placing [expr {2 * $columns + 4}] rhigh units in two rows"
foreach {name chain} $chains {
    lassign $chain a_chain b_chain node kind
    foreach row {a b} half [list $a_chain $b_chain] {
        set i 1
        foreach k $half {
            place $unit($kind) ${name}_$row$i [column_x $k] $row_y($row)
            if {$i < [llength $half]} {
                set side [expr {$i % 2 ? "bottom" : "top"}]
                jumper $row $side $k [lindex $half $i]
            }
            incr i
        }
    }
}
foreach row {a b} {
    place $unit(outer) dummy_${row}_left [column_x -1] $row_y($row)
    place $unit(outer) dummy_${row}_right [column_x $columns] $row_y($row)
}

# draw the wells and their taps
# Each well takes the segment's port, so the body capacitance of the units goes to
# a driven node instead of the substrate.
set well_taps {}
foreach {name chain} $chains {
    lassign $chain a_chain b_chain node kind
    set well_half [expr {$unit_length($kind) / 2.0 + 0.96}]
    set taps {}
    foreach row {a b} half [list $a_chain $b_chain] {
        set xs {}
        foreach k $half {lappend xs [column_x $k]}
        set sign [expr {[lindex $xs 0] < 0 ? -1 : 1}]
        set outer [expr {$sign * [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]}]
        set inner [expr {$sign * [tcl::mathfunc::min {*}[lmap x $xs {expr {abs($x)}}]]}]
        set x_tap [expr {$outer + $sign * $tap_offset}]
        set x1 [expr {$outer + $sign * $well_outer}]
        set x2 [expr {$inner - $sign * $well_inner}]
        rect nwell [expr {min($x1, $x2)}] [expr {$row_y($row) - $well_half}] \
            [expr {max($x1, $x2)}] [expr {$row_y($row) + $well_half}]
        set y1 [expr {$row_y($row) - $unit_length($kind) / 2.0}]
        set y2 [expr {$row_y($row) + $unit_length($kind) / 2.0}]
        rect nsd [expr {$x_tap - 0.25}] $y1 [expr {$x_tap + 0.25}] $y2
        rect nsc [expr {$x_tap - 0.18}] [expr {$y1 + 0.07}] [expr {$x_tap + 0.18}] [expr {$y2 - 0.07}]
        lappend taps $x_tap
    }
    dict set well_taps $name $taps
    set x_port [column_x [lindex $a_chain 0]]
    rect m1 [expr {min([lindex $taps 0], $x_port) - 0.1}] [expr {$top_edge - 0.3}] \
        [expr {max([lindex $taps 0], $x_port) + 0.1}] [expr {$top_edge + $wire / 2.0}]
}

# join the two wells of every segment
# Detector wells take the lowest tracks and drive wells the next ones, with a vss
# track after each group, because a drive track beside a detector track of the
# other side feeds the drive straight into the buffer input. Row A taps come down
# on metal1 and row B taps go up on metal3.
set shields {}
set track 0
foreach group {i d} {
    foreach name [lsort [dict keys $well_taps $group*]] {
        lassign [dict get $well_taps $name] x_a x_b
        set y [expr {$track_base + $track * $track_pitch}]
        incr track
        rect m1 [expr {$x_a - 0.1}] [expr {$y - 0.1}] [expr {$x_a + 0.1}] [expr {$top_edge + $wire / 2.0}]
        via via1 $x_a $y
        set kind [lindex [dict get $chains $name] 3]
        set y_b [expr {$row_y(b) + $unit_length($kind) / 2.0 - 0.3}]
        via via1 $x_b $y_b
        via via2 $x_b $y_b
        pad m2 $x_b $y_b
        rect m3 [expr {$x_b - 0.15}] [expr {$y_b - 0.15}] [expr {$x_b + 0.15}] [expr {$y + 0.15}]
        via via2 $x_b $y
        rect m2 [expr {min($x_a, $x_b) - 0.15}] [expr {$y - $wire / 2.0}] \
            [expr {max($x_a, $x_b) + 0.15}] [expr {$y + $wire / 2.0}]
    }
    lappend shields [expr {$track_base + $track * $track_pitch}]
    incr track
}

# cross from row A to row B
# Positive crossings take the upper tracks and negative ones the lower tracks,
# with a vss track between, because a positive crossing and its negative mirror
# span the same columns in opposite phase. The row A end comes down on metal3 over
# its unit and the row B start goes up on metal1, since the two mirrors meet in
# one column.
set order {}
foreach group {p n} {
    set by_length {}
    foreach {name chain} $chains {
        if {[string index $name 1] ne $group} continue
        lassign $chain a_chain b_chain node
        lappend by_length [list [expr {abs([lindex $a_chain end] - [lindex $b_chain 0])}] $name]
    }
    foreach entry [lsort -integer -decreasing -index 0 $by_length] {lappend order [lindex $entry 1]}
    if {$group eq "p"} {lappend order vss}
}
foreach name [lreverse $order] {
    set y [expr {$track_base + $track * $track_pitch}]
    incr track
    if {$name eq "vss"} {
        lappend shields $y
        continue
    }
    lassign [dict get $chains $name] a_chain b_chain node
    set k_a [lindex $a_chain end]
    set k_b [lindex $b_chain 0]
    head_via a top $k_a
    stub m3 a top $k_a $y
    via via2 [column_x $k_a] $y
    stub m1 b top $k_b $y
    via via1 [column_x $k_b] $y
    rect m2 [expr {min([column_x $k_a], [column_x $k_b]) - 0.15}] [expr {$y - $wire / 2.0}] \
        [expr {max([column_x $k_a], [column_x $k_b]) + 0.15}] [expr {$y + $wire / 2.0}]
}

# bring out the ports and the node ends
set bus_reach {}
foreach {name chain} $chains {
    lassign $chain a_chain b_chain node
    set k_port [lindex $a_chain 0]
    stub m1 a top $k_port $top_edge
    pin $name m1 [expr {[column_x $k_port] - $wire / 2.0}] [expr {$top_edge - 0.3}] \
        [expr {[column_x $k_port] + $wire / 2.0}] [expr {$top_edge + $wire / 2.0}]
    set k_end [lindex $b_chain end]
    set y $bus_y([string range $node 1 end])
    head_via b top $k_end
    stub m3 b top $k_end $y
    via via2 [column_x $k_end] $y
    dict lappend bus_reach $node [column_x $k_end]
}

# run the node buses to the capacitor drops
# Each positive node drops onto the top right (positive series) capacitor, each
# negative node onto the top left one.
set drop_x {ptop 28.0 pmid 22.0 ntop -28.0 nmid -22.0}
foreach node {ptop pmid ntop nmid} {
    set y $bus_y([string range $node 1 end])
    set x_drop [dict get $drop_x $node]
    set reach [concat [dict get $bus_reach $node] $x_drop]
    rect m2 [expr {[tcl::mathfunc::min {*}$reach] - 0.15}] [expr {$y - $wire / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$reach] + 0.15}] [expr {$y + $wire / 2.0}]
    via via2 $x_drop $y
    if {[string match *mid $node]} {
        set y_via [expr {$array_top + 0.5}]
        rect m5 [expr {$x_drop - 0.3}] [expr {$array_top - 0.4}] \
            [expr {$x_drop + 0.3}] [expr {$y_via + 0.2}]
    } else {
        set y_via [expr {$array_top + 1.9}]
        via via5 $x_drop $y_via 0.62
        rect m6 [expr {$x_drop - 0.82}] [expr {$array_top - 2.0}] \
            [expr {$x_drop + 0.82}] [expr {$y_via + 0.63}]
    }
    rect m3 [expr {$x_drop - 0.15}] [expr {$y_via - 0.15}] \
        [expr {$x_drop + 0.15}] [expr {$y + 0.15}]
    via via3 $x_drop $y_via
    via via4 $x_drop $y_via
    pad m4 $x_drop $y_via
}

# place the capacitors
puts "placing the capacitor array"
place $cap negative_series [expr {-$cap_offset}] $cap_offset
place $cap positive_series $cap_offset $cap_offset
place $cap positive_shunt [expr {-$cap_offset}] [expr {-$cap_offset}]
place $cap negative_shunt $cap_offset [expr {-$cap_offset}]

# join each series bottom plate to the top plate of its shunt across the centre
# Each link drops from a Metal5 tab of the series bottom plate to TopMetal1, one
# above the centre line and one below it, so the two cross on different layers.
set inner [expr {$cap_gap / 2.0}]
foreach sign {-1 1} {
    set x_tab [expr {$sign * ($inner - 0.75)}]
    set y_via [expr {-$sign * 1.72}]
    rect m5 [expr {min($sign * $inner, $sign * ($inner - 1.5))}] [expr {$y_via - 0.41}] \
        [expr {max($sign * $inner, $sign * ($inner - 1.5))}] [expr {$inner + 1.5}]
    via via5 $x_tab $y_via 0.62
    set x_far [expr {-$sign * 7.14}]
    set x_near [expr {-$sign * 5.5}]
    rect m6 [expr {min($x_tab + $sign * 0.85, $x_far)}] [expr {$y_via - 0.82}] \
        [expr {max($x_tab + $sign * 0.85, $x_far)}] [expr {$y_via + 0.82}]
    rect m6 [expr {min($x_near, $x_far)}] [expr {-$inner - 2.0}] \
        [expr {max($x_near, $x_far)}] $y_via
}

# tie the substrate and the dummies to vss
set strip_x [expr {[column_x $columns] + $unit_width / 2.0 + 1.45}]
set vss_x [expr {max($cap_offset + $plate_half + 1.5, $strip_x)}]
set vss_y $row_y(b)
foreach sign {-1 1} {
    set x [expr {$sign * $strip_x}]
    set y1 [expr {$row_y(b) - $row_half - 0.2}]
    set y2 [expr {$row_y(a) + $row_half + 0.2}]
    rect psd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect psc [expr {$x - 0.18}] [expr {$y1 + 0.07}] [expr {$x + 0.18}] [expr {$y2 - 0.07}]
    set k [expr {$sign < 0 ? -1 : $columns}]
    foreach row {a b} {
        foreach side {top bottom} {
            set y [head_y $row $side $k]
            rect m1 [expr {min($x, [column_x $k])}] [expr {$y - 0.145}] \
                [expr {max($x, [column_x $k])}] [expr {$y + 0.145}]
        }
    }
    foreach shield_y $shields {
        rect m2 [expr {min($x, -$x) - 0.15}] [expr {$shield_y - $wire / 2.0}] \
            [expr {max($x, -$x) + 0.15}] [expr {$shield_y + $wire / 2.0}]
        via via1 $x $shield_y
    }
    set xs [expr {$sign * $vss_x}]
    rect m1 [expr {min($x, $xs) - 0.2}] [expr {$vss_y - 0.2}] [expr {max($x, $xs) + 0.2}] [expr {$vss_y + 0.2}]
    foreach kind {via1 via2 via3 via4} {via $kind $xs $vss_y}
    pad {m2 m3 m4} $xs $vss_y
    rect m5 [expr {$xs - 0.5}] [expr {-$cap_offset - 8.0}] [expr {$xs + 0.5}] [expr {$vss_y + 0.2}]
    rect m5 [expr {min($xs, $sign * ($cap_offset + $plate_half - 0.5))}] [expr {-$cap_offset - 8.0}] \
        [expr {max($xs, $sign * ($cap_offset + $plate_half - 0.5))}] [expr {-$cap_offset + 8.0}]
}
pin vss m1 [expr {-$strip_x - 0.18}] [expr {$vss_y - 0.2}] [expr {-$strip_x + 0.18}] [expr {$vss_y + 0.2}]

# write the layout
select top cell
puts "bounding box: [box values]"
puts "writing [file join $out_dir keet_bridge_magic.gds]"
gds write [file join $out_dir keet_bridge_magic.gds]
quit -noprompt
