# KEET current buffer layout

units microns
drc off
cellname create keet_cb
load keet_cb

# Set the floorplan
set columnpitch 13.0
set columnstart 38.1
set inverterstart 26.3
set inverterpitch 2.0
set right 115.7
set nrowbottom 5.1
set prowtop 26.8
set chopperstart [expr {$inverterstart + 0.9 - 0.15}]

foreach {name y} {
    A0 0.6 A1 1.2 A2 1.8 A3 2.4 A4 3.0 A5 3.6
    B0 14.0 B1 14.6 B2 15.2 B3 15.8 B4 16.4 B5 17.0 B6 17.6 B7 18.2 B8 18.8 B9 19.4 B10 20.0
    B11 20.6 B12 21.2 B13 21.8
    C0 28.3 C1 28.9 C2 29.5 C3 30.1 C4 30.7
} {
    set track($name) $y
}

# Name the full-width tracks
set global(A0) op
set global(A1) on
set global(B0) nbias
set global(B11) pbias
set global(B12) cmgate
set global(B13) pcasc
set global(C0) op
set global(C1) on
set global(C4) vdd
# Shield the chopper lines with vss on both sides, so each sees the same neighbours
foreach {name net} {B3 vss B4 high1 B5 low1 B6 high2 B7 low2 B8 high3 B9 low3 B10 vss} {
    set global($name) $net
    set start($name) $chopperstart
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Record a via2 or via3 on a track, so its segment covers it
proc tap {trackname net x {own ""}} {
    global track global group points start
    if {$own eq ""} {
        set own $group
    }
    set shared [info exists global($trackname)]
    if {[info exists start($trackname)] && $x < $start($trackname)} {
        set shared 0
    }
    if {$shared} {
        if {$global($trackname) ne $net} {
            error "$net on the $global($trackname) track $trackname"
        }
        set key [list $trackname $net global]
    } else {
        set key [list $trackname $net $own]
    }
    lappend points($key) $x
}

# Place a device with its diffusion edge on the row line
array set cells {}
proc device {type name w l x vias} {
    global cells nrowbottom prowtop
    set key "$type $w $l $vias"
    if {![info exists cells($key)]} {
        if {$type eq "nmos"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        set cells($key) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf 1 m 1 guard 0 doports 0 {*}$contacts {*}$vias]
        load keet_cb
    }
    if {$type eq "nmos"} {
        set center [expr {$nrowbottom + $w / 2.0}]
        set origin [expr {$center + 0.095}]
    } else {
        set center [expr {$prowtop - $w / 2.0}]
        set origin [expr {$center - 0.095}]
    }
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent $x $origin
    identify $name
    return $center
}

# Connect a source or drain to its rail or to a track
proc terminal {type x center w spec} {
    global track nrowbottom prowtop
    set net [lindex $spec end]
    if {$type eq "nmos" && $net eq "vss"} {
        rect m1 [expr {$x - 0.15}] [expr {$nrowbottom - 0.9}] [expr {$x + 0.15}] $center
        return
    }
    if {$type eq "pmos" && $net eq "vdd"} {
        rect m1 [expr {$x - 0.15}] $center [expr {$x + 0.15}] [expr {$prowtop + 0.9}]
        return
    }
    # A third word names a group of its own, so a track can serve two nets side by side
    lassign $spec trackname net own
    set y $track($trackname)

    # Widen the metal1 of a narrow device to its minimum area
    if {$w < 0.5} {
        if {$type eq "nmos"} {
            rect m1 [expr {$x - 0.15}] [expr {$center - 0.35}] [expr {$x + 0.15}] $center
        } else {
            rect m1 [expr {$x - 0.15}] $center [expr {$x + 0.15}] [expr {$center + 0.35}]
        }
    }
    if {$y < $center} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $center
    } else {
        rect m2 [expr {$x - 0.1}] $center [expr {$x + 0.1}] $y
    }
    via via2 $x $y
    tap $trackname $net $x $own
}

# Draw one transistor with its three wires
proc transistor {type name w l x west gate east} {
    global track

    # Leave out the via1 of a side tied by metal1 alone, to its rail or to a neighbour
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
    set vias {}
    if {[lindex $west end] eq $rail || [lindex $west 0] eq "strap"} {
        lappend vias viadrn 0
    }
    if {[lindex $east end] eq $rail || [lindex $east 0] eq "strap"} {
        lappend vias viasrc 0
    }
    set center [device $type $name $w $l $x $vias]
    set side [expr {$l / 2.0 + 0.19}]
    if {[lindex $west 0] ne "strap"} {
        terminal $type [expr {$x - $side}] $center $w $west
    }
    if {[lindex $east 0] ne "strap"} {
        terminal $type [expr {$x + $side}] $center $w $east
    }
    lassign $gate trackname net
    set y $track($trackname)
    if {$type eq "nmos"} {
        set pad [expr {$center + $w / 2.0 + 0.22}]
        rect m2 [expr {$x - 0.1}] $pad [expr {$x + 0.1}] $y
    } else {
        set pad [expr {$center - $w / 2.0 - 0.22}]
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $pad
    }
    via via2 $x $y
    tap $trackname $net $x
}

# Join the facing sides of two neighbours of one row in metal1
proc strap {type w west east} {
    global nrowbottom prowtop
    if {$type eq "nmos"} {
        set center [expr {$nrowbottom + $w / 2.0}]
    } else {
        set center [expr {$prowtop - $w / 2.0}]
    }
    rect m1 [expr {$west - 0.15}] [expr {$center - 0.15}] [expr {$east + 0.15}] [expr {$center + 0.15}]
}

# Join tracks of one net with a metal4 riser
proc riser {net x bottom top tracknames} {
    global track
    rect m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    foreach trackname $tracknames {
        via via3 $x $track($trackname)
        tap $trackname $net $x
    }
}

proc span {first last} {
    global track
    return [list [expr {$track($first) - 0.15}] [expr {$track($last) + 0.15}]]
}

# Draw the common-mode reference, the cascode bias and the two sense pairs
# Source and drain wires of the nmos row run down and those of the pmos row run up, clear of
# the gate contacts, and risers join them to the gate tracks. The right half reuses A2 to A4
# and C2 for other nets.
set group common
transistor nmos xreferencelower 0.3 2 1.84 vss {B4 replica} {A2 replica}
transistor nmos xreferenceupper 1 1 4.72 {A2 replica} {B1 reference} {A3 reference}
transistor nmos xcascodesink 1 2 7.6 vss {B0 nbias} {A4 pcasc}
transistor nmos xtailp 1 2 10.98 vss {B0 nbias} {A2 tailp right}
transistor nmos xsensep 2 1 13.86 {A5 vdd} {B2 op} {A2 tailp right}
transistor nmos xsenserefp 2 1 16.24 {A2 tailp right} {B1 reference} {A4 cmgate right}
transistor nmos xsenserefn 2 1 18.62 {A4 cmgate right} {B1 reference} {A3 tailn right}
transistor nmos xsensen 2 1 21.0 {A3 tailn right} {B3 on} {A5 vdd}
transistor nmos xtailn 1 2 23.88 {A3 tailn right} {B0 nbias} vss
transistor pmos xreferencesource 1 2 1.84 vdd {B11 pbias} {C3 reference}
transistor pmos xcascodediode 0.5 6 8.72 vdd {B13 pcasc} {C2 pcasc}
transistor pmos xcmdiode 0.75 1 21.5 vdd {B12 cmgate} {strap cmtop}
transistor pmos xcmcascode 0.75 0.5 23.23 {strap cmtop} {B13 pcasc} {C2 cmgate right}
strap pmos 0.75 [expr {21.5 + 0.69}] [expr {23.23 - 0.44}]
riser replica 3.5 {*}[span A2 B4] {A2 B4}
riser reference 5.9 {*}[span A3 C3] {A3 B1 C3}
riser pcasc 9.5 {*}[span A4 C2] {A4 B13 C2}
riser op 15.9 {*}[span A0 C0] {A0 B2 C0}
riser vdd 19.6 {*}[span A5 C4] {A5 C4}
riser on 20.3 {*}[span A1 C1] {A1 B3 C1}
set group right
riser cmgate 18.9 {*}[span A4 C2] {A4 B12 C2}

# Draw the chopper inverters in phase order
set index 0
foreach {input output trackname} {
    p225 high1 B4  p45 low1 B5  p270 high2 B6  p90 low2 B7  p315 high3 B8  p135 low3 B9
} {
    set group inverter$index
    set x [expr {$inverterstart + $inverterpitch * $index}]
    transistor nmos xbuffer${index}n 0.5 0.5 $x [list A2 $output] [list B1 $input] vss
    transistor pmos xbuffer${index}p 1 0.5 $x [list C2 $output] [list B1 $input] vdd
    riser $output [expr {$x + 0.9}] {*}[span A2 C2] [list A2 $trackname C2]
    set label($input) [list m3 $x $track(B1)]
    incr index
}

# Shield the first input riser with a grounded metal4 strap
# Without it the last inverter's output riser, 3.9 um away, couples 0.23 fF into ip1 and into no other input.
set x [expr {$columnstart + 0.6}]
set y [expr {$nrowbottom - 0.75}]
via via1 $x $y
via via2 $x $y
via via3 $x $y
rect m2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$track(B2) + 0.15}]

# Draw the slices, each pair of a segment placed point-symmetric about the middle
set index 0
foreach {side segment} {p 1 n 2 p 3 n 3 p 2 n 1} {
    set group slice$index
    set x0 [expr {$columnstart + $columnpitch * $index}]
    set high [lindex {B4 B6 B8} [expr {$segment - 1}]]
    set low [lindex {B5 B7 B9} [expr {$segment - 1}]]
    if {$side eq "p"} {
        set first op
        set second on
    } else {
        set first on
        set second op
    }
    set firsttrack [expr {$first eq "op" ? "A0" : "A1"}]
    set secondtrack [expr {$second eq "op" ? "A0" : "A1"}]
    set firstupper [expr {$first eq "op" ? "C0" : "C1"}]
    set secondupper [expr {$second eq "op" ? "C0" : "C1"}]
    set input i$side$segment
    set drain d$side$segment
    set gate g$side$segment

    transistor nmos xsink$side$segment 4 2 [expr {$x0 + 1.34}] vss {B0 nbias} [list A3 $input]
    transistor nmos xcascode$side$segment 8 0.5 [expr {$x0 + 3.77}] [list A3 $input] [list B1 $gate] [list A2 $drain]
    transistor nmos xswitchn$side$segment 0.5 0.5 [expr {$x0 + 5.45}] [list A2 $drain] [list $high high$segment] [list $firsttrack $first]
    transistor nmos xswitchm$side$segment 0.5 0.5 [expr {$x0 + 7.23}] [list $secondtrack $second] [list $low low$segment] [list A2 $drain]
    transistor nmos xboost$side$segment 0.3 2 [expr {$x0 + 9.76}] [list A4 $gate] [list B2 $input] vss

    transistor pmos xtop$side$segment 4 1 [expr {$x0 + 2.6}] vdd {B12 cmgate} [list strap top$side$segment]
    transistor pmos xtopcascode$side$segment 4 0.5 [expr {$x0 + 4.45}] [list strap top$side$segment] {B13 pcasc} [list C2 $drain]
    strap pmos 4 [expr {$x0 + 3.29}] [expr {$x0 + 4.01}]
    transistor pmos xswitchp$side$segment 2 0.5 [expr {$x0 + 6.34}] [list C2 $drain] [list $low low$segment] [list $firstupper $first]
    transistor pmos xswitchq$side$segment 2 0.5 [expr {$x0 + 8.3}] [list $secondupper $second] [list $high high$segment] [list C2 $drain]
    transistor pmos xload$side$segment 1 2 [expr {$x0 + 10.9}] [list C3 $gate] {B11 pbias} vdd

    riser $input [expr {$x0 + 3.0}] 0 [expr {$track(B2) + 0.15}] {A3 B2}
    riser $drain [expr {$x0 + 4.6}] {*}[span A2 C2] {A2 C2}
    riser $gate [expr {$x0 + 9.0}] {*}[span A4 C3] {A4 B1 C3}
    set label($input) [list m4 [expr {$x0 + 3.0}] 0.15]

    # Tie the vdd track to the ntap strip
    set x [expr {$x0 + 12.6}]
    via via1 $x [expr {$prowtop + 0.75}]
    rect m2 [expr {$x - 0.1}] [expr {$prowtop + 0.75}] [expr {$x + 0.1}] $track(C4)
    via via2 $x $track(C4)

    # Tie the chopper shields to the substrate tap strip
    via via1 $x [expr {$nrowbottom - 0.75}]
    rect m2 [expr {$x - 0.1}] [expr {$nrowbottom - 0.75}] [expr {$x + 0.1}] $track(B10)
    via via2 $x $track(B3)
    via via2 $x $track(B10)
    incr index
}

# Join op and on at the far end as well
set group end
riser op [expr {$right - 1.2}] {*}[span A0 C0] {A0 C0}
riser on [expr {$right - 0.6}] {*}[span A1 C1] {A1 C1}

# Draw the full-width tracks
foreach trackname [array names global] {
    set first 0.3
    if {[info exists start($trackname)]} {
        set first $start($trackname)
    }
    set y $track($trackname)
    rect m3 $first [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
}

# Draw the local track segments
foreach key [array names points] {
    lassign $key trackname net group
    if {$group eq "global"} {
        continue
    }
    set xs [lsort -real $points($key)]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {[lindex $xs end] + 0.15}]
    if {$x2 - $x1 < 0.6} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.3}]
        set x2 [expr {$middle + 0.3}]
    }
    set y $track($trackname)
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Draw the substrate tap strip under the nmos row
box values 0.37 [expr {$nrowbottom - 0.83}] [expr {$right + 0.23}] [expr {$nrowbottom - 0.67}]
paint psc
rect psd 0.3 [expr {$nrowbottom - 0.9}] [expr {$right + 0.3}] [expr {$nrowbottom - 0.6}]
rect m1 0.3 [expr {$nrowbottom - 0.9}] [expr {$right + 0.3}] [expr {$nrowbottom - 0.6}]

# Draw the nwell and its tap strip over the pmos row
rect nwell 0.0 [expr {$track(B13) + 0.4}] [expr {$right + 0.6}] [expr {$prowtop + 1.3}]
box values 0.37 [expr {$prowtop + 0.67}] [expr {$right + 0.23}] [expr {$prowtop + 0.83}]
paint nsc
rect nsd 0.3 [expr {$prowtop + 0.6}] [expr {$right + 0.3}] [expr {$prowtop + 0.9}]
rect m1 0.3 [expr {$prowtop + 0.6}] [expr {$right + 0.3}] [expr {$prowtop + 0.9}]

# Label the ports
set label(vss) [list m1 1.0 [expr {$nrowbottom - 0.75}]]
set label(vdd) [list m3 1.0 $track(C4)]
set label(nbias) [list m3 1.0 $track(B0)]
set label(pbias) [list m3 [expr {$right - 0.3}] $track(B11)]
set label(op) [list m3 1.0 $track(A0)]
set label(on) [list m3 1.0 $track(A1)]
set order 0
foreach name {vdd vss ip1 ip2 ip3 in1 in2 in3 p45 p90 p135 p225 p270 p315 nbias pbias op on} {
    lassign $label($name) layer x y
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make [incr order]
}

# Write the layout
select top cell
puts "keet_cb: [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/keet_cb.gds
quit -noprompt
