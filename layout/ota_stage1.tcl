# ota_stage1 layout, drawn with the kit's device generators and straight wires
# Run from build/layout (make layout): writes ota_stage1.gds there.

# Devices: finger width and length, fingers per unit, and each group's row of units.
# A row letter is one unit; D is a dummy with every terminal on the group's supply.
# Unit nets are {gate even-stripes odd-stripes}, stripes counted from the left.
# bus_order, where given, stacks the source and drain buses from the bottom up. In the
# switches FP and FN go nearest the gate buses, side by side, so that CP and CN shield
# neither, and the two cascode rows take opposite orders so that their sum is balanced.
# The sink stacks (M16 M20 M22 M24 and M17 M21 M23 M25) share two rows in a checkerboard,
# so that each side's centroid is the middle of the pair, and M16 and M17, which set the
# noise and offset, sit either side of the centre.
set groups {
    tail {
        device nfet_01v8 w 10 l 2 nf 8 dummy_nf 2
        row DAAD
        units {A {IREF TAIL VSS}}
    }
    pair {
        device nfet_01v8 w 20 l 0.5 nf 5 dummy_nf 2
        row DABBAABBAABBAABBAABBAD
        units {A {VGP DP TAIL} B {VGN DN TAIL}}
    }
    pair_cascodes {
        device nfet_01v8 w 20 l 0.5 nf 5 dummy_nf 2
        row DABBAABBAABD
        units {A {VBNC FP DP} B {VBNC FN DN}}
        bus_order {DP FP FN DN}
    }
    folding {
        device pfet_01v8 w 3 l 3 nf 3 dummy_nf 1
        row DABBAABBAABBAD
        units {A {VFOLD FP VDD} B {VFOLD FN VDD}}
    }
    switches {
        device pfet_01v8_lvt w 4 l 0.35 nf 4 dummy_nf 2
        row DABCED
        units {A {GA CP FP} B {GB CN FP} C {GB CP FN} E {GA CN FN}}
        bus_order {CP CN FP FN}
    }
    cascodes_low {
        device pfet_01v8_lvt w 10 l 8 nf 2 dummy_nf 1
        row DABBAABBAD
        units {A {VBPC O1P CP} B {VBPC O1N CN}}
        bus_order {O1P CP O1N CN}
    }
    cascodes_high {
        device pfet_01v8_lvt w 10 l 8 nf 2 dummy_nf 1
        row DBAABBAABD
        units {A {VBPC O1P CP} B {VBPC O1N CN}}
        bus_order {O1N CN O1P CP}
    }
    sinks_low {
        device nfet_01v8 w 20 l 20 nf 1 dummy_nf 1
        row DEABCD
        units {A {VBNS O1P SP} B {VBNS SN O1N} C {VBNS SP2 SP} E {VBNS SN SN2}}
    }
    sinks_high {
        device nfet_01v8 w 20 l 20 nf 1 dummy_nf 1
        row DHGFJD
        units {F {VBNS SP3 SP2} G {VBNS SN2 SN3} H {VBNS VSS SP3} J {VBNS SN3 VSS}}
    }
    clock_n {
        device nfet_01v8 w 1 l 0.15 nf 1 dummy_nf 1
        row DABD
        units {A {CLK GA VSS} B {CLKB GB VSS}}
    }
    clock_p {
        device pfet_01v8 w 2 l 0.15 nf 1 dummy_nf 1
        row DABD
        units {A {CLK GA VDD} B {CLKB GB VDD}}
    }
}

# Groups from bottom to top, all centred on x = 0
set stack {tail pair pair_cascodes folding switches clock_n clock_p cascodes_low cascodes_high sinks_low sinks_high}

# Vertical metal3 tracks, innermost first. The two sides mirror each other, so that
# FP and FN (and VGP and VGN) see the same neighbours. The clock inverters sit right
# above the switches, so the clock tracks stay short, in the middle and far from the
# pair, and cross no other row. GA and GB each get a mirrored pair of tracks, because
# M6 mirrors M7 and M8 mirrors M9. CLK and CLKB are reached from above, on their tracks.
# SP2 and SN2 join the two sink rows on short tracks in the unit gaps between their stripes.
set left_tracks {VGP DP FP CP O1P TAIL IREF VBNC VSS VDD}
set right_tracks {VGN DN FN CN O1N VFOLD VBPC VBNS VSS VDD}
set centre_tracks {GA -1.5 GA 1.5 GB -3.0 GB 3.0 CLK -4.5 CLKB 4.5 SP2 21.4 SN2 -21.4}
set port_edges {VGP bottom VGN bottom IREF bottom VSS bottom VDD top
    O1P top O1N top VFOLD top VBPC top VBNC top VBNS top}
set ports {VGP VGN O1P O1N CLK CLKB IREF VFOLD VBPC VBNC VBNS VDD VSS}

# Spacings in um
set unit_gap 0.8
set ring_side 1.0
set ring_bottom 1.0
set ring_top 0.7
set group_gap 2.6
set track_pitch 1.2
set track_width 0.6
set track_clearance 2.0

# Helpers

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc via1 {x y} {
    box values [on_grid [expr {$x - 0.135}]]um [on_grid [expr {$y - 0.135}]]um \
        [on_grid [expr {$x + 0.135}]]um [on_grid [expr {$y + 0.135}]]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [on_grid [expr {$x - 0.145}]]um [on_grid [expr {$y - 0.145}]]um \
        [on_grid [expr {$x + 0.145}]]um [on_grid [expr {$y + 0.145}]]um
    sky130::via2_draw
}

# Read a unit's stripes and gate contacts back from its saved .mag, in um
proc unit_shape {cell} {
    set scale 0.01
    set section ""
    set stripes {}
    set gates {}
    set xmin 1e9
    set xmax -1e9
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> section]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set box [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            switch -- $section {
                ndiffc - pdiffc { lappend stripes $box }
                polycont { lappend gates $box }
            }
            if {[lsearch {checkpaint nwell properties} $section] < 0} {
                set xmin [expr {min($xmin, [lindex $box 0])}]
                set xmax [expr {max($xmax, [lindex $box 2])}]
            }
        }
    }
    close $file
    return [dict create stripes [lsort -real -index 0 $stripes] \
        gates [lsort -real -index 0 $gates] xmin $xmin xmax $xmax]
}

# Groups with equal devices share their unit cells
proc make_unit {device w l nf} {
    global made
    set key [list $device $w $l $nf]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device \
            w $w l $l nf $nf guard 0 botc 0]
        load $made($key)
        save $made($key)
    }
    return $made($key)
}

# Unit cells
set shapes {}
dict for {name group} $groups {
    dict with group {
        dict set cells $name unit [make_unit $device $w $l $nf]
        dict set cells $name dummy [make_unit $device $w $l $dummy_nf]
    }
    foreach kind {unit dummy} {
        set cell [dict get $cells $name $kind]
        dict set shapes $cell [unit_shape $cell]
    }
}

load ota_stage1
box values 0 0 0 0

# Buses and rings drawn so far, for the tracks
set buses {}
set rings {}

proc add_bus {net y x1 x2 width} {
    global buses
    rect metal2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
    dict lappend buses $net [list $y $x1 $x2 $width]
}

# Buses whose reaches do not overlap share a height, so that a mirrored pair of nets
# (FP on the left switches, FN on the right ones) can sit at the same height
proc bus_levels {nets reaches} {
    set levels {}
    set level_of {}
    foreach net $nets {
        lassign [dict get $reaches $net] x1 x2
        set level 0
        while {$level < [llength $levels]} {
            set free 1
            foreach other [lindex $levels $level] {
                lassign $other o1 o2
                if {$x1 < $o2 + 1.0 && $o1 < $x2 + 1.0} { set free 0 }
            }
            if {$free} break
            incr level
        }
        if {$level == [llength $levels]} { lappend levels {} }
        lset levels $level [concat [lindex $levels $level] [list [list $x1 $x2]]]
        dict set level_of $net $level
    }
    return $level_of
}

# The gate jog sits on the middle gate, or for an even count on the one nearer the
# centre line, so that mirrored units get mirrored jogs
proc jog_index {count x} {
    return [expr {$x < 0 ? $count / 2 : ($count - 1) / 2}]
}

# How far a net's bus reaches: its own stripes or gates, and on towards its track
proc bus_reach {net xs} {
    global left_tracks right_tracks centre_tracks
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[lsearch $left_tracks $net] >= 0} { set x1 -1e6 }
    if {[lsearch $right_tracks $net] >= 0} { set x2 1e6 }
    foreach {track x} $centre_tracks {
        if {$track ne $net} continue
        set x1 [expr {min($x1, $x - 0.5)}]
        set x2 [expr {max($x2, $x + 0.5)}]
    }
    return [list $x1 $x2]
}

proc draw_group {name group base} {
    global cells shapes unit_gap ring_side ring_bottom ring_top rings
    dict with group {}
    set supply [expr {[string index $device 0] eq "n" ? "VSS" : "VDD"}]

    # Nets of the row
    set sd_nets {}
    set gate_nets {}
    foreach letter [lsort -unique [split [string map {D ""} $row] ""]] {
        lassign [dict get $group units $letter] gate even odd
        foreach net [list $even $odd] {
            if {$net ne $supply && [lsearch $sd_nets $net] < 0} { lappend sd_nets $net }
        }
        if {$gate ne $supply && [lsearch $gate_nets $gate] < 0} { lappend gate_nets $gate }
    }
    if {[dict exists $group bus_order]} { set sd_nets [dict get $group bus_order] }

    # Unit positions: the row is centred on x = 0, every stripe bottom at y0
    set places {}
    set width 0
    foreach letter [split $row ""] {
        set cell [dict get $cells $name [expr {$letter eq "D" ? "dummy" : "unit"}]]
        set shape [dict get $shapes $cell]
        set span [expr {[dict get $shape xmax] - [dict get $shape xmin]}]
        lappend places [list $letter $cell $width]
        set width [expr {$width + $span + $unit_gap}]
    }
    set width [expr {$width - $unit_gap}]
    set left [expr {-$width / 2}]

    # Bus heights by level, from where each net's stripes and gate jogs sit along the row
    set xs {}
    foreach place $places {
        lassign $place letter cell offset
        if {$letter eq "D"} continue
        set shape [dict get $shapes $cell]
        set x [on_grid [expr {$left + $offset - [dict get $shape xmin]}]]
        lassign [dict get $group units $letter] gate even odd
        set k 0
        foreach stripe [dict get $shape stripes] {
            set net [expr {$k % 2 ? $odd : $even}]
            dict lappend xs $net [expr {$x + ([lindex $stripe 0] + [lindex $stripe 2]) / 2}]
            incr k
        }
        set gates [dict get $shape gates]
        set middle [lindex $gates [jog_index [llength $gates] $x]]
        dict lappend xs $gate [expr {$x + ([lindex $middle 0] + [lindex $middle 2]) / 2}]
    }
    set reaches {}
    foreach net [concat $sd_nets $gate_nets] {
        dict set reaches $net [bus_reach $net [dict get $xs $net]]
    }
    set sd_level [bus_levels $sd_nets $reaches]
    set gate_level [bus_levels $gate_nets $reaches]
    set sd_count [expr {1 + max(0, [tcl::mathfunc::max -1 {*}[dict values $sd_level]])}]
    set gate_count [expr {1 + [tcl::mathfunc::max -1 {*}[dict values $gate_level]]}]

    # Stripes too short for their buses reach down to buses below the row
    set below [expr {($w - 0.5) / $sd_count < 0.8}]
    set y0 [expr {$base + $ring_bottom + ($below ? 0.8 * $sd_count : 0)}]

    # Stripe and gate geometry of every unit in the cell
    set stripe_top 0
    set gate_top 0
    set placed {}
    foreach place $places {
        lassign $place letter cell offset
        set shape [dict get $shapes $cell]
        set first [lindex [dict get $shape stripes] 0]
        set x [on_grid [expr {$left + $offset - [dict get $shape xmin]}]]
        set y [on_grid [expr {$y0 - [lindex $first 1] + 0.06}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0
        set stripes {}
        foreach s [dict get $shape stripes] {
            lassign $s x1 y1 x2 y2
            lappend stripes [list [expr {$x + ($x1 + $x2) / 2}] \
                [expr {$y + $y1 - 0.06}] [expr {$y + $y2 + 0.06}]]
        }
        set gates {}
        foreach g [dict get $shape gates] {
            lassign $g x1 y1 x2 y2
            lappend gates [list [expr {$x + $x1 - 0.06}] [expr {$x + $x2 + 0.06}] \
                [expr {$y + ($y1 + $y2) / 2}]]
        }
        set stripe_top [lindex $stripes 0 2]
        set gate_top [expr {[lindex $gates 0 2] + 0.115}]
        lappend placed [list $letter $stripes $gates $x]
    }

    # Bus heights: source and drain buses across the stripes, gate buses above the straps
    set low [expr {$y0 + 0.25}]
    set high [expr {$stripe_top - 0.25}]
    set pitch [expr {($high - $low) / $sd_count}]
    set bus_width [expr {max(0.36, min(1.5, $pitch - 0.3))}]
    set bus_y {}
    dict for {net level} $sd_level {
        if {$below} {
            dict set bus_y $net [expr {$y0 - 0.75 - 0.8 * $level}]
        } else {
            dict set bus_y $net [expr {$low + ($level + 0.5) * $pitch}]
        }
    }
    if {$below} { set bus_width 0.4 }
    dict for {net level} $gate_level {
        dict set bus_y $net [expr {$gate_top + 0.75 + 0.9 * $level}]
    }
    set ring_y1 $base
    set ring_y2 [expr {$gate_top + 0.9 * $gate_count + $ring_top}]
    set ring_x1 [expr {$left - $ring_side}]
    set ring_x2 [expr {-$left + $ring_side}]

    # Stripes to their buses or down to the ring, gates to theirs or up to the ring
    foreach unit $placed {
        lassign $unit letter stripes gates origin
        if {$letter eq "D"} {
            set nets [list $supply $supply $supply]
        } else {
            set nets [dict get $group units $letter]
        }
        set k 0
        foreach stripe $stripes {
            lassign $stripe x ya
            set net [lindex $nets [expr {1 + $k % 2}]]
            if {$net eq $supply} {
                rect metal1 [expr {$x - 0.115}] [expr {$ring_y1 - 0.115}] [expr {$x + 0.115}] $ya
            } else {
                set y [dict get $bus_y $net]
                if {$below} { rect metal1 [expr {$x - 0.115}] [expr {$y - 0.13}] [expr {$x + 0.115}] $ya }
                via1 $x $y
            }
            incr k
        }
        set gx1 [lindex $gates 0 0]
        set gx2 [lindex $gates end 1]
        set gy [lindex $gates 0 2]
        rect metal1 $gx1 [expr {$gy - 0.115}] $gx2 [expr {$gy + 0.115}]
        set middle [lindex $gates [jog_index [llength $gates] $origin]]
        set jog [expr {([lindex $middle 0] + [lindex $middle 1]) / 2}]
        set net [lindex $nets 0]
        if {$net eq $supply} {
            set top [expr {$ring_y2 + 0.115}]
        } else {
            set top [expr {[dict get $bus_y $net] + 0.13}]
        }
        rect metal1 [expr {$jog - 0.15}] $gy [expr {$jog + 0.15}] $top
        if {$net ne $supply} { via1 $jog [dict get $bus_y $net] }
    }

    # Buses over their own stripes and jogs, the tracks extend them later
    foreach net [concat $sd_nets $gate_nets] {
        set width [expr {[lsearch $sd_nets $net] >= 0 ? $bus_width : 0.5}]
        set spots [dict get $xs $net]
        add_bus $net [dict get $bus_y $net] [expr {[tcl::mathfunc::min {*}$spots] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$spots] + 0.2}] $width
    }

    # Guard ring: p-tap round nfets, n-well tie round pfets, metal1 on top
    box values [on_grid $ring_x1]um [on_grid $ring_y1]um [on_grid $ring_x2]um [on_grid $ring_y2]um
    if {$supply eq "VSS"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 $ring_y1 $ring_x1 $ring_y2 $ring_x2 $ring_y2 \
            $ring_x1 $ring_y1 $ring_x1 $ring_y2 $ring_x2 $ring_y1 $ring_x2 $ring_y2] {
        rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
        if {$x1 == $x2} {
            rect mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
        } else {
            rect mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
        }
    }
    lappend rings [list $supply $ring_x1 $ring_y1 $ring_x2 $ring_y2]
    return $ring_y2
}

# Groups
set y 0
foreach name $stack {
    set group_top [draw_group $name [dict get $groups $name] $y]
    set y [expr {$group_top + $group_gap}]
}

# Tracks beside the groups, each bus extended to its own track
set ring_edge 0
foreach ring $rings {
    set ring_edge [expr {max($ring_edge, [lindex $ring 3])}]
}
set bottom [expr {[lindex $rings 0 2] - 1.5}]
set top [expr {[lindex $rings end 4] + 1.5}]
set track_x {}
set i 0
foreach net $left_tracks {
    dict lappend track_x $net [expr {-($ring_edge + $track_clearance + $i * $track_pitch)}]
    incr i
}
set i 0
foreach net $right_tracks {
    dict lappend track_x $net [expr {$ring_edge + $track_clearance + $i * $track_pitch}]
    incr i
}
foreach {net x} $centre_tracks {
    dict lappend track_x $net $x
}

dict for {net places} $track_x {
    foreach x $places {
        set ys {}
        if {[dict exists $buses $net]} {
            foreach bus [dict get $buses $net] {
                lassign $bus y x1 x2 width
                if {$x < $x1} { rect metal2 [expr {$x - 0.3}] [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}] }
                if {$x > $x2} { rect metal2 $x2 [expr {$y - $width / 2}] [expr {$x + 0.3}] [expr {$y + $width / 2}] }
                via2 $x $y
                lappend ys $y
            }
        }
        foreach ring $rings {
            lassign $ring supply x1 y1 x2 y2
            if {$supply ne $net} continue
            set corner [expr {$x < 0 ? $x1 : $x2}]
            via1 $corner $y1
            rect metal2 [expr {min($x, $corner) - 0.2}] [expr {$y1 - 0.18}] [expr {max($x, $corner) + 0.2}] [expr {$y1 + 0.18}]
            via2 $x $y1
            lappend ys $y1
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {[dict exists $port_edges $net]} {
            if {[dict get $port_edges $net] eq "bottom"} { set y1 $bottom } else { set y2 $top }
        }
        rect metal3 [expr {$x - $track_width / 2}] $y1 [expr {$x + $track_width / 2}] $y2
        if {[dict exists $port_edges $net]} {
            set label_y [expr {[dict get $port_edges $net] eq "bottom" ? $y1 + 0.3 : $y2 - 0.3}]
        } else {
            set label_y [expr {($y1 + $y2) / 2}]
        }
        box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$label_y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$label_y + 0.1}]]um
        label $net c metal3
        set index [lsearch $ports $net]
        if {$index >= 0} { port make [expr {$index + 1}] }
    }
}

select top cell
drc check
drc catchup
puts "drc: [drc list count total]"
puts "size: [box values]"

gds write ota_stage1
quit -noprompt
