# Comparator: PMOS devices and the load resistors in a row above a routing
# channel, NMOS devices in a row below it. The stages follow the signal from
# left to right, each with its PMOS over its NMOS: bias, the input pair over
# its sinks, the level shift and the loads over the cascodes and the second
# pair, the output stage, the buffer, the wake delay and the control logic.
# Only the nets between the two rows use the channel, on metal3 tracks shared
# along its length, so each net runs only between its own devices. Nets of
# one row, and the bias and control nets, run on metal3 over their own row.
# Metal2 drops reach the tracks, and metal4 links join the tracks of a net in
# the upper and lower parts of the channel. Supply sources reach metal1 rails
# at the top and bottom through the guard rings.

set out [lindex $argv end]
load comparator -silent
snap internal

# SIZES
# W and L in um. A device drawn in fingers keeps its schematic W in total.
array set size {
    idle_p1         {0.42 0.15}
    idle_p2         {0.42 0.15}
    idle_n1         {0.5 16}
    idle_n2         {0.42 0.15}
    idle_inv_p      {0.84 0.15}
    idle_inv_n      {0.42 1}
    ready_p         {0.42 12}
    ready_n         {0.42 0.15}
    ready_cap       {3 3}
    diode           {1 1}
    power_ibias     {1 0.15}
    sink_feed       {1 1}
    feed_switch     {2 0.15}
    replica         {20.58 3}
    tail_feed       {1 2}
    tail_diode      {1 2}
    tail_keep       {1 1}
    tail            {1 1}
    tail_switch     {8 0.15}
    inp             {150 1.28}
    inn             {150 1.28}
    sink_a          {89.18 3}
    sink_b          {89.18 3}
    cascode_a       {10 0.5}
    cascode_b       {10 0.5}
    load_switch     {8 0.15}
    second_tail     {11.4 2}
    second_a        {4 0.5}
    second_b        {4 0.5}
    out_tail        {12.7 2}
    out_pair_a      {2 0.5}
    out_pair_b      {2 0.5}
    out_switch      {8 0.15}
    copy_switch     {4 0.15}
    up_diode        {2 0.5}
    down_diode      {2 0.5}
    down_copy       {2 0.5}
    down_gate_diode {1 0.5}
    pull_up         {2 0.5}
    pull_down       {1 0.5}
    down_switch     {4 0.15}
    park_decide     {0.42 0.15}
    sharp_enable    {2 0.15}
    sharp_p         {1 0.35}
    sharp_n         {0.42 0.15}
    buffer_p1       {0.84 0.15}
    buffer_p2       {0.42 0.15}
    buffer_n1       {1 0.15}
    buffer_n2       {1 0.15}
    out_p           {1.5 0.15}
    out_n           {0.84 0.15}
    park            {0.42 0.15}
}
set sink_feeds 3
set tail_units 10
set pull_ups 2
set pull_downs 2
array set fingers {inp 6 inn 6 sink_a 4 sink_b 4 cascode_a 2 cascode_b 2}   ;# a side

# Resistors are res_high_po of W 0.69 in an even number of segments, so both
# ends face the channel. Each length must be copied from the schematic's L,
# from which the segment length is worked out. An L in odd hundredths cannot
# be met exactly by an even count, and extracts 0.01 um off.
array set resistor_length {
    shift         232.42
    load_a        105.04
    load_b        105.04
    second_load_a 94.42
    second_load_b 94.42
}
array set resistor_segments {shift 10 load_a 6 load_b 6 second_load_a 4 second_load_b 4}

# DEVICES
# model, source, gate, drain
array set device {
    idle_p1         {pfet_01v8_hvt vdd           park        idle_stack}
    idle_p2         {pfet_01v8_hvt idle_stack    core_off    idle_b}
    idle_n1         {nfet_01v8     vss           park        idle_b}
    idle_n2         {nfet_01v8     vss           core_off    idle_b}
    idle_inv_p      {pfet_01v8_hvt vdd           idle_b      idle}
    idle_inv_n      {nfet_01v8     vss           idle_b      idle}
    ready_p         {pfet_01v8_lvt vdd           idle        ready}
    ready_n         {nfet_01v8     vss           idle        ready}
    ready_cap       {nfet_01v8     vss           ready       vss}
    diode           {pfet_01v8     vdd           ibias       ibias}
    power_ibias     {pfet_01v8_hvt vdd           core_on     ibias}
    feed_switch     {pfet_01v8_hvt feed_switched idle        sink_gate}
    replica         {nfet_01v8     vss           sink_gate   sink_gate}
    tail_feed       {pfet_01v8     vdd           ibias       tail_gate}
    tail_diode      {nfet_01v8     vss           tail_gate   tail_gate}
    tail_keep       {pfet_01v8     vdd           ibias       cascode_gate}
    tail_switch     {pfet_01v8_hvt tail_switched idle        tail}
    inp             {pfet_01v8_lvt tail          inp         drain_a}
    inn             {pfet_01v8_lvt tail          inn         drain_b}
    sink_a          {nfet_01v8     vss           sink_gate   drain_a}
    sink_b          {nfet_01v8     vss           sink_gate   drain_b}
    cascode_a       {nfet_01v8_lvt drain_a       cascode_gate fold_a}
    cascode_b       {nfet_01v8_lvt drain_b       cascode_gate fold_b}
    load_switch     {pfet_01v8_hvt vdd           idle        load_top}
    second_tail     {nfet_01v8     vss           tail_gate   second_tail}
    second_a        {nfet_01v8     second_tail   fold_a      second_a}
    second_b        {nfet_01v8     second_tail   fold_b      second_b}
    out_tail        {nfet_01v8     vss           tail_gate   out_tail}
    out_pair_a      {nfet_01v8     out_tail      second_a    down_mirror}
    out_pair_b      {nfet_01v8     out_tail      second_b    up_gate}
    out_switch      {pfet_01v8_hvt vdd           idle        out_supply}
    copy_switch     {pfet_01v8_hvt out_supply    core_off    copy_source}
    up_diode        {pfet_01v8_lvt out_supply    up_gate     up_gate}
    down_diode      {pfet_01v8_lvt out_supply    down_mirror down_mirror}
    down_copy       {pfet_01v8_lvt copy_source   down_mirror down_gate}
    down_gate_diode {nfet_01v8     down_source   down_gate   down_gate}
    down_switch     {nfet_01v8     vss           idle_b      down_source}
    park_decide     {pfet_01v8_hvt vdd           idle_b      decide}
    sharp_enable    {pfet_01v8_hvt vdd           idle        sharp_top}
    sharp_p         {pfet_01v8_lvt sharp_top     decide      sharp}
    sharp_n         {nfet_01v8     vss           decide      sharp}
    buffer_p1       {pfet_01v8     vdd           sharp       buffer}
    buffer_p2       {pfet_01v8     vdd           ready       buffer}
    buffer_n1       {nfet_01v8     buffer_stack  sharp       buffer}
    buffer_n2       {nfet_01v8     vss           ready       buffer_stack}
    out_p           {pfet_01v8_hvt vdd           buffer      out}
    out_n           {nfet_01v8     vss           buffer      out}
}
foreach {stem count model s g d} [subst {
    sink_feed $sink_feeds pfet_01v8     vdd         ibias     feed_switched
    tail      $tail_units pfet_01v8     vdd         ibias     tail_switched
    pull_up   $pull_ups   pfet_01v8_lvt out_supply  up_gate   decide
    pull_down $pull_downs nfet_01v8     down_source down_gate decide
}] {
    for {set index 1} {$index <= $count} {incr index} {
        set device($stem$index) [list $model $s $g $d]
        set size($stem$index) $size($stem)
    }
}
lset device(sink_feed1) 3 sink_gate   ;# the others reach sink_gate through feed_switch
foreach {name target} {
    park_sink sink_gate  park_tail_gate tail_gate  park_tail tail  park_drain_a drain_a  park_drain_b drain_b
    park_fold_a fold_a  park_fold_b fold_b  park_second_tail second_tail  park_out_tail out_tail
    park_down_gate down_gate
} {
    set device($name) [list nfet_01v8 vss core_off $target]
    set size($name) $size(park)
}

# Resistor ends, left then right
array set resistor {
    shift         {tail cascode_gate}
    load_a        {fold_a load_top}
    load_b        {load_top fold_b}
    second_load_a {second_a load_top}
    second_load_b {load_top second_b}
}

set ports {inp inn out ibias park core_on core_off vdd vss}
set pitch 1.0
set track_width 0.4
set pmos_floor 0.5
set gap 2.0
set resistor_gap 0.5                  ;# between neighbouring resistors
set body_gap 0.5                      ;# between devices on one body net, whose wells merge

# DRAWING
# The rows are laid out twice: once to collect the via1s, from which the
# channel is sized, and once more to draw, with the lower row below it.
proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} { return }
    box [format %.3f [expr {min($x1, $x2)}]]um [format %.3f [expr {min($y1, $y2)}]]um \
        [format %.3f [expr {max($x1, $x2)}]]um [format %.3f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc place {x y} {
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
}

# A via1 whose metal2 runs on to the net's track.
proc pin {row net x y} {
    lappend ::pins [list $row $net $x $y]
}

proc grow {row low high top} {
    set ::row_low($row) [expr {min($::row_low($row), $low)}]
    set ::row_high($row) [expr {max($::row_high($row), $high)}]
    set ::row_outer($row) [expr {$row eq "P" ? max($::row_outer($row), $top) : min($::row_outer($row), $top)}]
}

# FINGERS
# One gencell a finger, with offsets from its centre as the generator draws
# them: strips at +-(l/2 + 0.145), the gate contact just past the diffusion
# on the channel side, the guard ring on the cell's boundary. Fingers placed
# l + 1.43 apart share their rings. The generator's own ring contacts of
# abutting fingers come too close, so one contact bar runs along the far
# side of the whole ring instead.
proc finger_list {names} {
    set list {}
    foreach name $names {
        lassign $::size($name) w l
        if {[info exists ::fingers($name)]} {
            set w [format %.3f [expr {$w / $::fingers($name)}]]
            set label ${name}_[incr ::finger_count($name)]
        } else {
            set label $name
        }
        lappend list [list $label $w $l {*}$::device($name)]
    }
    return $list
}

proc row_width {names dummies} {
    lassign $::size([lindex $names 0]) w l
    return [expr {([llength $names] + 2 * $dummies) * ($l + 1.43)}]
}

# Strips on the body net are bridged to the ring. A body other than a supply
# is taken to the routing from the first of them, and on a long row from the
# last one too. A finger with the same drain net as its left neighbour is
# mirrored, so that the two drains face each other rather than a source.
# Each run of neighbouring fingers with one gate net shares a metal1 strap
# over the gate contacts, with its via between two of them. A lone finger
# shorter than 0.6 um has no room for a via beside its strips, so its strap
# runs out to the ring on one side. A dummy's strips and gate are tied by one
# metal1 patch on the channel side.
proc fingers {row body names {dummies 0}} {
    set list [finger_list $names]
    lassign [lindex $list 0] label w l model
    foreach finger $list {
        if {[lrange $finger 1 3] ne [list $w $l $model]} { error "$label and [lindex $finger 0] differ in size or model" }
    }
    if {$dummies} {
        set list [concat [list [list dummy_[incr ::dummies] $w $l $model $body $body $body]] $list \
            [list [list dummy_[incr ::dummies] $w $l $model $body $body $body]]]
    }
    set half_w [expr {$l / 2.0 + 0.715}]
    set step [expr {2 * $half_w}]
    set strip [expr {$l / 2.0 + 0.145}]
    set contact [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$row eq "P"} {
        set half_h [expr {$w / 2.0 + 0.655}]
        set cy [expr {$::pmos_floor + $half_h}]
        set end [expr {$cy - $w / 2.0 + 0.18}]
        set via_y [expr {$end + 0.16}]
        set gate_y [expr {$cy - $w / 2.0 - 0.14}]
        set tie [list [expr {$gate_y - 0.115}] [expr {$end + 0.3}]]
        set bridge [list [expr {$cy + $w / 2.0}] [expr {$cy + $w / 2.0 + 0.65}]]
        set bar [list [expr {$cy + $w / 2.0 + 0.57}] [expr {$cy + $w / 2.0 + 0.74}]]
        set options {guard 1 topc 0 botc 1 viagt 0}
    } else {
        set half_h [expr {$w / 2.0 + 0.63}]
        set cy [expr {$::nmos_ceiling - $half_h}]
        set end [expr {$cy + $w / 2.0 - 0.155}]
        set via_y [expr {$end - 0.16}]
        set gate_y [expr {$cy + $w / 2.0 + 0.12}]
        set tie [list [expr {$end - 0.3}] [expr {$gate_y + 0.115}]]
        set bridge [list [expr {$cy - $w / 2.0 - 0.65}] [expr {$cy - $w / 2.0}]]
        set bar [list [expr {$cy - $w / 2.0 - 0.715}] [expr {$cy - $w / 2.0 - 0.545}]]
        set options {guard 1 topc 1 botc 0 viagb 0}
    }
    if {[info exists ::last_body($row)] && $::last_body($row) eq [list $body $::edge($row)]} {
        set ::edge($row) [expr {$::edge($row) - $::gap + $::body_gap}]
    }
    set start $::edge($row)
    set bridged {}

    set index 0
    set previous {}
    set flipped 0
    foreach finger $list {
        lassign $finger label w l model s g d
        set left [expr {$start + $index * $step}]
        set cx [expr {$left + $half_w}]
        if {$::drawing} {
            place $left [expr {$cy - $half_h}]
            magic::gencell sky130::sky130_fd_pr__$model $label w $w l $l nf 1 {*}$options
        }
        set flipped [expr {!$flipped && $d eq $previous && $d ne $body}]
        set previous $d
        set side [expr {$flipped ? -1 : 1}]
        foreach {net x} [list $s [expr {$cx - $side * $strip}] $d [expr {$cx + $side * $strip}]] {
            if {$net eq $body} {
                rect metal1 [expr {$x - 0.115}] [lindex $bridge 0] [expr {$x + 0.115}] [lindex $bridge 1]
                lappend bridged $x
                continue
            }
            centred via1 $x $via_y 0.26 0.32
            pin $row $net $x $via_y
        }
        if {[string match dummy_* $label]} {
            rect metal1 [expr {$cx - $strip - 0.115}] [lindex $tie 0] [expr {$cx + $strip + 0.115}] [lindex $tie 1]
        }
        lappend centres $cx
        lappend gates [expr {[string match dummy_* $label] ? "" : $g}]
        incr index
    }

    set used {}
    set first 0
    while {$first < [llength $gates]} {
        set net [lindex $gates $first]
        set last $first
        while {$last + 1 < [llength $gates] && [lindex $gates [expr {$last + 1}]] eq $net} { incr last }
        if {$net ne ""} {
            if {$last > $first} {
                set boundary [expr {$first + ($last - $first + 1) / 2}]
                set x [expr {$start + $boundary * $step}]
            } elseif {$l >= 0.6} {
                set x [lindex $centres $first]
            } else {
                set boundary [expr {$first in $used ? $first + 1 : $first}]
                lappend used $boundary
                set x [expr {$start + $boundary * $step}]
            }
            set strap_low [expr {min([lindex $centres $first] - $contact, $x - 0.16)}]
            set strap_high [expr {max([lindex $centres $last] + $contact, $x + 0.16)}]
            rect metal1 $strap_low [expr {$gate_y - 0.115}] $strap_high [expr {$gate_y + 0.115}]
            centred via1 $x $gate_y 0.32 0.26
            pin $row $net $x $gate_y
        }
        set first [expr {$last + 1}]
    }

    set stop [expr {$start + $index * $step}]
    if {$body ni {vdd vss}} {
        set taps [lindex $bridged 0]
        if {$stop - $start > 15.0} {
            lappend taps [lindex $bridged end]
            lappend ::rings [list $body {*}$taps]
        }
        foreach x $taps {
            centred via1 $x $via_y 0.26 0.32
            pin $row $body $x $via_y
        }
    }
    lassign $bar y1 y2
    rect mcon $start $y1 $stop $y2
    rect metal1 [expr {$start - 0.06}] [expr {$y1 - 0.03}] [expr {$stop + 0.06}] [expr {$y2 + 0.03}]
    set outer [expr {$row eq "P" ? $y2 + 0.03 : $y1 - 0.03}]
    if {$body in {vdd vss}} {
        lappend ::stubs [list $row [expr {($start + $stop) / 2.0}] $outer]
    }
    grow $row $start $stop $outer
    set ::edge($row) [expr {$stop + $::gap}]
    set ::last_body($row) [list $body $::edge($row)]
}

# Finger names in the order a b b a a b b a ..., so each side has its
# centroid at the middle of the row.
proc interleave {a b} {
    set names {}
    for {set position 0} {$position < 2 * $::fingers($a)} {incr position} {
        lappend names [expr {$position % 4 == 0 || $position % 4 == 3 ? $a : $b}]
    }
    return $names
}

proc units {stem count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} { lappend names $stem$index }
    return $names
}

# RESISTORS
# The kit's snake of nx segments extracts as nx l + 1.41 - 0.21 nx, once l is
# on the 0.01 um grid; off it, the generator draws a snake some 0.4 um short.
# Its ends lie at the bottom of the first and last segments, so a snake in
# the lower row is turned upside down to face the channel.
proc resistor {row name} {
    set count $::resistor_segments($name)
    set segment [format %.2f [expr {($::resistor_length($name) - 1.41 + 0.21 * $count) / $count}]]
    set reach [expr {($count - 1) / 2.0 * 1.17}]
    set half_w [expr {$reach + 0.91}]
    set half_h [expr {$segment / 2.0 + 1.905}]
    set left $::edge($row)
    if {[info exists ::last_resistor($row)] && $::last_resistor($row) == $left} {
        set left [expr {$left - $::gap + $::resistor_gap}]
    }
    set rx [expr {$left + $half_w}]
    if {$row eq "P"} {
        set ry [expr {$::pmos_floor + $half_h}]
        set ends [list [expr {$ry - $segment / 2.0 - 1.34}] [expr {$ry - $segment / 2.0 + 0.82}]]
        set via_y [expr {[lindex $ends 0] + 0.3}]
        set outer [expr {$ry + $half_h}]
    } else {
        set ry [expr {$::nmos_ceiling - $half_h}]
        set ends [list [expr {$ry + $segment / 2.0 - 0.82}] [expr {$ry + $segment / 2.0 + 1.34}]]
        set via_y [expr {[lindex $ends 1] - 0.3}]
        set outer [expr {$ry - $half_h}]
    }
    if {$::drawing} {
        place $left [expr {$ry - $half_h}]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $segment nx $count snake 1
        if {$row eq "N"} {
            select cell $name
            upsidedown
            select clear
        }
    }
    lassign $ends y1 y2
    foreach net $::resistor($name) x [list [expr {$rx - $reach}] [expr {$rx + $reach}]] {
        rect mcon [expr {$x - 0.345}] [expr {$y1 + 0.1}] [expr {$x + 0.345}] [expr {$y2 - 0.1}]
        rect metal1 [expr {$x - 0.405}] [expr {$y1 + 0.04}] [expr {$x + 0.405}] [expr {$y2 - 0.04}]
        centred via1 $x $via_y 0.26 0.32
        pin $row $net $x $via_y
    }
    grow $row $left [expr {$left + 2 * $half_w}] $outer
    set ::edge($row) [expr {$left + 2 * $half_w + $::gap}]
    set ::last_resistor($row) $::edge($row)
}

proc align {} {
    set x [expr {max($::edge(P), $::edge(N))}]
    set ::edge(P) $x
    set ::edge(N) $x
}

# ROWS
proc rows {} {
    array unset ::finger_count
    set ::dummies 0
    set ::pins {}
    set ::stubs {}
    set ::rings {}
    array unset ::last_resistor
    array unset ::last_body
    foreach row {P N} {
        set ::edge($row) 0.0
        set ::row_low($row) 1e9
        set ::row_high($row) -1e9
        set ::row_outer($row) [expr {$row eq "P" ? -1e9 : 1e9}]
    }

    # bias
    fingers P vdd {power_ibias}
    fingers P vdd {tail_feed}
    fingers P vdd {feed_switch}
    fingers P vdd [concat [lreverse [units sink_feed $::sink_feeds]] diode [units tail $::tail_units]]
    fingers P vdd {tail_switch}
    fingers N vss {park_sink park_tail_gate}
    fingers N vss {replica}
    fingers N vss {tail_diode}

    # input pair over the sinks, centre on centre
    set pair [interleave inp inn]
    set sinks [interleave sink_a sink_b]
    set middle [expr {max($::edge(P) + [row_width $pair 1] / 2.0, $::edge(N) + [row_width $sinks 1] / 2.0)}]
    set ::edge(P) [expr {$middle - [row_width $pair 1] / 2.0}]
    set ::edge(N) [expr {$middle - [row_width $sinks 1] / 2.0}]
    fingers P tail $pair 1
    fingers N vss $sinks 1

    # level shift and loads over the cascodes and the second pair
    resistor P shift
    fingers P vdd {tail_keep}
    resistor P load_a
    resistor P load_b
    resistor P second_load_a
    resistor P second_load_b
    fingers N vss {park_tail park_drain_a park_drain_b}
    fingers N vss [interleave cascode_a cascode_b] 1
    fingers N vss {park_fold_a park_fold_b}
    fingers N vss {second_a second_b}

    # output stage, the mirror inputs over the output pair
    set lead [expr {[row_width out_switch 0] + $::body_gap + [row_width copy_switch 0] + $::gap}]
    set ::edge(N) [expr {max($::edge(N), $::edge(P) + $lead)}]
    set ::edge(P) [expr {$::edge(N) - $lead}]
    fingers P vdd {out_switch}
    fingers P vdd {copy_switch}
    fingers P out_supply [concat down_diode down_copy up_diode [units pull_up $::pull_ups]]
    fingers P vdd {park_decide}
    fingers N vss {out_pair_a out_pair_b}
    fingers N vss {park_down_gate}
    fingers N vss [concat down_gate_diode [units pull_down $::pull_downs]]

    # buffer, wake delay and control
    align
    fingers P vdd {sharp_p}
    fingers P vdd {buffer_p1}
    fingers P vdd {buffer_p2}
    fingers P vdd {out_p}
    fingers P vdd {sharp_enable}
    fingers N vss {sharp_n}
    fingers N vss {buffer_n1 buffer_n2}
    fingers N vss {out_n}
    fingers N vss {second_tail}
    fingers N vss {out_tail}
    fingers N vss {park_second_tail park_out_tail}
    fingers N vss {down_switch}
    fingers P vdd {load_switch}
    align
    fingers P vdd {ready_p}
    fingers N vss {ready_n}
    fingers N vss {ready_cap}
    align
    fingers P vdd {idle_p1 idle_p2}
    fingers P vdd {idle_inv_p}
    fingers N vss {idle_n1}
    fingers N vss {idle_n2}
    fingers N vss {idle_inv_n}
}

# ROUTING
# A net of both rows keeps one channel track in the row where its ends spread
# wider. Its ends in the other row are grouped where they lie close together,
# and each group gets a track piece of its own with a link to the main track.
# Nets of one row and the bias and control nets are routed over their row
# instead, above the PMOS via1s and below the NMOS ones, where no other metal3
# lies; a bias net of both rows is linked straight across. No other metal4 is
# drawn, so a link keeps clear only of other links. A net that is a guard
# ring's body is routed as two nets, one for each half of the ring, since the
# ring's contact bar joins them. Each part is packed with the shortest pieces
# nearest the via1s.
set cluster_gap 8.0
set off_channel {ibias sink_gate tail_gate idle idle_b core_on core_off park load_top ready}
array set outside {P above N below}

proc free {target} {
    for {set step 0} {$step < 4000} {incr step} {
        foreach x [list [expr {$target + $step * 0.05}] [expr {$target - $step * 0.05}]] {
            set clear 1
            foreach link $::links {
                if {abs($x - [lindex $link 2]) < 0.8} { set clear 0; break }
            }
            if {$clear} { return [format %.2f $x] }
        }
    }
    error "no room for a link near $target"
}

proc span {pins} {
    set xs {}
    foreach index $pins { lappend xs [lindex $::pins $index 2] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc whole {key} {
    regsub {:[0-9]+$} $key "" key
    return $key
}

# The other side's net of a differential pair. Its track must not be a
# neighbour, because the coupling between the two sides cuts the gain.
proc partner {key} {
    set key [whole $key]
    if {[regsub {_a$} $key _b partner] || [regsub {_b$} $key _a partner]} { return $partner }
    return ""
}

proc plan_channel {} {
    array unset ::reach
    array unset ::piece
    set ::links {}
    set names {}
    set index 0
    foreach pin $::pins {
        lassign $pin row net x
        foreach ring $::rings {
            lassign $ring body left right
            if {$net eq $body && $x > ($left + $right) / 2.0} { set net $net:right }
        }
        lappend members($net/$row) $index
        if {$net ni $names} { lappend names $net }
        incr index
    }

    foreach net $names {
        set rows {}
        foreach row {P N} {
            if {[info exists members($net/$row)]} { lappend rows $row }
        }
        if {[llength $rows] == 1 || $net in $::off_channel} {
            foreach row $rows {
                foreach index $members($net/$row) { set ::piece($index) $::outside($row)/$net }
            }
            if {[llength $rows] == 2} {
                lassign [span $members($net/P)] low_p high_p
                lassign [span $members($net/N)] low_n high_n
                set column [free [expr {(max($low_p, $low_n) + min($high_p, $high_n)) / 2.0}]]
                lappend ::links [list above/$net below/$net $column]
            }
            continue
        }
        lassign [span $members($net/P)] low_p high_p
        lassign [span $members($net/N)] low_n high_n
        set main [expr {$high_p - $low_p >= $high_n - $low_n ? "P" : "N"}]
        set other [expr {$main eq "P" ? "N" : "P"}]
        lassign [span $members($net/$main)] low high
        foreach index $members($net/$main) { set ::piece($index) $main/$net }

        set groups {}
        set group {}
        set last {}
        foreach index [lsort -command [list apply {{a b} {
            expr {[lindex $::pins $a 2] < [lindex $::pins $b 2] ? -1 : 1}
        }}] $members($net/$other)] {
            set x [lindex $::pins $index 2]
            if {$last ne "" && $x - $last > $::cluster_gap} {
                lappend groups $group
                set group {}
            }
            lappend group $index
            set last $x
        }
        lappend groups $group
        set number 0
        foreach group $groups {
            set key $other/$net:[incr number]
            foreach index $group { set ::piece($index) $key }
            lassign [span $group] group_low group_high
            set target [expr {min(max(($group_low + $group_high) / 2.0, $low), $high)}]
            lappend ::links [list $main/$net $key [free $target]]
        }
    }

    foreach index [array names ::piece] {
        lappend ::reach($::piece($index)) [lindex $::pins $index 2]
    }
    foreach link $::links {
        lassign $link from to column
        lappend ::reach($from) $column
        lappend ::reach($to) $column
    }

    array unset ::label
    foreach net $::ports {
        foreach key [list P/$net N/$net above/$net below/$net] {
            if {[info exists ::reach($key)]} {
                set ::label($net) $key
                break
            }
        }
    }
    foreach row {P N above below} {
        set spans {}
        foreach key [array names ::reach $row/*] {
            set low [expr {[tcl::mathfunc::min {*}$::reach($key)] - 0.35}]
            set high [expr {[tcl::mathfunc::max {*}$::reach($key)] + 0.35}]
            if {$key in [array get ::label]} { set low [expr {$low - 0.8}] }
            lappend spans [list $key $low $high [expr {$high - $low}]]
        }
        set tracks {}
        foreach span [lsort -real -index 3 [lsort -real -index 1 $spans]] {
            lassign $span key low high
            set partner [partner $key]
            set track 0
            while 1 {
                set clear 1
                foreach used [lindex $tracks $track] {
                    lassign $used used_low used_high
                    if {$low < $used_high + 0.4 && $high > $used_low - 0.4} { set clear 0; break }
                }
                foreach near [list [expr {$track - 1}] [expr {$track + 1}]] {
                    foreach used [lindex $tracks $near] {
                        lassign $used used_low used_high used_key
                        if {$used_key eq $partner && $low < $used_high && $high > $used_low} { set clear 0 }
                    }
                }
                if {$clear} { break }
                incr track
            }
            while {$track >= [llength $tracks]} { lappend tracks {} }
            lset tracks $track [concat [lindex $tracks $track] [list [list $low $high [whole $key]]]]
            set index_of($key) $track
        }
        set count($row) [llength $tracks]
    }

    # channel tracks downward from y = 0
    set total [expr {$count(P) + $count(N)}]
    set ::nmos_ceiling [expr {-($total - 0.5) * $::pitch - 1.0}]
    foreach key [array names index_of] {
        set track $index_of($key)
        switch [lindex [split $key /] 0] {
            P { set ::track_y($key) [expr {-($track + 0.5) * $::pitch}] }
            N { set ::track_y($key) [expr {-($total - $track - 0.5) * $::pitch}] }
            above { set ::track_y($key) [expr {$::pmos_floor + 2.0 + $track * $::pitch}] }
            below { set ::track_y($key) [expr {$::nmos_ceiling - 2.0 - $track * $::pitch}] }
        }
    }
}

set drawing 0
set nmos_ceiling 0.0
rows
plan_channel
set drawing 1
rows

# WIRES
set index 0
foreach pin $pins {
    lassign $pin row net x y
    set ty $track_y($piece($index))
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty
    centred via2 $x $ty 0.4 0.4
    incr index
}
foreach link $links {
    lassign $link from to x
    rect metal4 [expr {$x - 0.15}] $track_y($from) [expr {$x + 0.15}] $track_y($to)
    centred via3 $x $track_y($from) 0.4 0.4
    centred via3 $x $track_y($to) 0.4 0.4
}
foreach key [array names reach] {
    set low [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.35}]
    set high [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.35}]
    set y $track_y($key)
    rect metal3 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
}

# RAILS
# A row of fingers on a supply body reaches its rail by a metal1 stub from
# the middle of its contact bar.
set left [expr {min($row_low(P), $row_low(N))}]
set right [expr {max($row_high(P), $row_high(N))}]
set rail(P) [list [expr {$row_outer(P) + 0.6}] [expr {$row_outer(P) + 1.6}]]
set rail(N) [list [expr {$row_outer(N) - 1.6}] [expr {$row_outer(N) - 0.6}]]
foreach row {P N} {
    rect metal1 $left [lindex $rail($row) 0] $right [lindex $rail($row) 1]
}
foreach stub $stubs {
    lassign $stub row x y
    set to [expr {$row eq "P" ? [lindex $rail(P) 0] : [lindex $rail(N) 1]}]
    rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $to
}

# PORTS
set index 1
foreach net $ports {
    if {$net in {vdd vss}} {
        lassign $rail([expr {$net eq "vdd" ? "P" : "N"}]) y1 y2
        rect metal1 $left $y1 [expr {$left + 1.0}] $y2
        label $net c metal1
    } else {
        set key $label($net)
        set low [expr {[tcl::mathfunc::min {*}$reach($key)] - 1.15}]
        set y $track_y($key)
        rect metal3 $low [expr {$y - $track_width / 2.0}] [expr {$low + 0.8}] [expr {$y + $track_width / 2.0}]
        label $net c metal3
    }
    port make $index
    incr index
}

select top cell
gds write $out
quit -noprompt
