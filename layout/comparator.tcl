# Comparator: PMOS devices and the fold loads in a row above channel P, NMOS
# devices in a row below channel N, one metal3 track a net in each channel.
# Drops from the upper row end in channel P and drops from the lower row in
# channel N, so the two rows never cross. A net used by both rows is joined
# between its two tracks by a metal2 link near its devices.

set out [lindex $argv end]
load comparator -silent
snap internal

# CHANNELS
# Tracks are ordered so that nets which swing against each other are not
# neighbours, because the tracks' coupling slows the fold and second stages.
set channel(P) {vdd ibias core_on sink_gate inp drain_a tail drain_b inn cascode_gate fold_a load_top fold_b core_off second third mirror2 out}
set channel(N) {drain_a sink_gate drain_b cascode_gate fold_a replica fold_b tail2 second vss third core_off out mirror2 tail}
set port_channel {inp P inn P out P ibias P core_on P core_off P vdd P vss N}
set pitch 1.0
set track_width 0.4
set pmos_floor 0.5
set channel_top(P) 0.0
set channel_top(N) [expr {-$pitch * ([llength $channel(P)] + 1)}]
set nmos_ceiling [expr {$channel_top(N) - $pitch * [llength $channel(N)] - 1.0}]
set gap 2.0

proc track_y {side net} {
    set index [lsearch $::channel($side) $net]
    if {$index < 0} { error "no track for $net in channel $side" }
    return [expr {$::channel_top($side) - ($index + 1) * $::pitch}]
}

proc rect {layer x1 y1 x2 y2} {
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

# Extent of each track, widened as wires land on it.
proc land {side net x} {
    set key $side/$net
    if {![info exists ::reach($key)]} {
        set ::reach($key) [list $x $x]
        return
    }
    lassign $::reach($key) low high
    set ::reach($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# A vertical metal2 wire from (x, y) to the net's track in the given channel.
proc drop {side net x y width} {
    lappend ::drops $x
    set ty [track_y $side $net]
    rect metal2 [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] $ty
    centred via2 $x $ty 0.4 0.4
    land $side $net $x
}

# MOS
# Offsets from the device centre, as the generator draws them: source and
# drain strips at +-(l/2 + 0.145), the gate contact on the channel side of
# the diffusion and the guard-ring metal1 on the far side. Devices placed
# 2 (l/2 + 0.715) apart share their guard rings.
proc mos {name model w l x row {ring 100}} {
    set half_w [expr {$l / 2.0 + 0.715}]
    if {$row eq "upper"} {
        set half_h [expr {$w / 2.0 + 0.655}]
        set cy [expr {$::pmos_floor + $half_h}]
        set strip_y [expr {$cy + 0.18}]
        set gate_y [expr {$cy - $w / 2.0 - 0.14}]
        set bridge [list [expr {$cy + $w / 2.0}] [expr {$cy + $w / 2.0 + 0.65}]]
        set options [list guard 1 topc 0 botc 1 viagt $ring]
        set ring_y [list [expr {$cy + $w / 2.0 + 0.57}] [expr {$cy + $w / 2.0 + 0.74}]]
        set side P
        set away -1
    } else {
        set half_h [expr {$w / 2.0 + 0.63}]
        set cy [expr {$::nmos_ceiling - $half_h}]
        set strip_y [expr {$cy - 0.155}]
        set gate_y [expr {$cy + $w / 2.0 + 0.12}]
        set bridge [list [expr {$cy - $w / 2.0 - 0.65}] [expr {$cy - $w / 2.0}]]
        set options [list guard 1 topc 1 botc 0 viagb $ring]
        set ring_y [list [expr {$cy - $w / 2.0 - 0.715}] [expr {$cy - $w / 2.0 - 0.545}]]
        set side N
        set away 1
    }
    set cx [expr {$x + $half_w}]
    place $x [expr {$cy - $half_h}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 {*}$options
    set strip [expr {$l / 2.0 + 0.145}]
    return [dict create name $name cx $cx l $l side $side away $away right [expr {$x + 2 * $half_w}] \
        source [expr {$cx - $strip}] drain [expr {$cx + $strip}] strip_y $strip_y gate_y $gate_y bridge $bridge ring_y $ring_y]
}

# Metal1 from a strip to the guard ring, for a terminal on the body net.
proc bridge {device terminal} {
    set cx [dict get $device cx]
    set l [dict get $device l]
    lassign [dict get $device bridge] y1 y2
    if {$terminal eq "source"} {
        rect metal1 [expr {$cx - $l / 2.0 - 0.26}] $y1 [expr {$cx - $l / 2.0 - 0.03}] $y2
    } else {
        rect metal1 [expr {$cx + $l / 2.0 + 0.03}] $y1 [expr {$cx + $l / 2.0 + 0.26}] $y2
    }
}

# Short devices have their strips too close to the gate for three drops, so
# the source and drain go out sideways in metal2 first and the gate via lies
# flat.
proc connect {device s g d} {
    set side [dict get $device side]
    set cx [dict get $device cx]
    set strip_y [dict get $device strip_y]
    set gate_y [dict get $device gate_y]
    if {[dict get $device l] < 0.6} {
        foreach {net terminal offset} [list $s source -0.95 $d drain 0.95] {
            set x [dict get $device $terminal]
            centred via1 $x $strip_y 0.26 0.32
            rect metal2 $x [expr {$strip_y - 0.1}] [expr {$cx + $offset + ($offset > 0 ? 0.1 : -0.1)}] [expr {$strip_y + 0.1}]
            drop $side $net [expr {$cx + $offset}] $strip_y 0.2
        }
        set y [expr {$gate_y + 0.02 * [dict get $device away]}]
        centred via1 $cx $y 0.32 0.26
        drop $side $g $cx $y 0.14
        return
    }
    foreach {net x y width} [list $s [dict get $device source] $strip_y 0.2 \
                                  $d [dict get $device drain] $strip_y 0.2 \
                                  $g $cx $gate_y 0.14] {
        centred via1 $x $y 0.26 0.32
        drop $side $net $x $y $width
    }
}

# One device with its source on the body, then the gap to the next.
proc single {name model w l row s g d} {
    set device [mos $name $model $w $l $::x $row]
    connect $device $s $g $d
    if {$s in {vdd vss}} { bridge $device source }
    set ::x [expr {[dict get $device right] + $::gap + ($l < 0.6 ? 0.4 : 0.0)}]
}

# A matched row of fingers that share one guard ring, with a dummy at each
# end whose terminals all sit on the body net. Each entry of fingers is a
# name and its source, gate and drain. The generator's own ring contacts of
# abutting fingers come too close, so they are left out and one contact bar
# runs along the far side of the whole ring.
proc matched {model w l row body fingers} {
    set all [concat [list [list ${row}_dummy_[incr ::dummies] $body $body $body]] $fingers \
        [list [list ${row}_dummy_[incr ::dummies] $body $body $body]]]
    set start $::x
    foreach finger $all {
        lassign $finger name s g d
        set device [mos $name $model $w $l $::x $row 0]
        connect $device $s $g $d
        if {$s eq $body} { bridge $device source }
        set ::x [dict get $device right]
    }
    lassign [dict get $device ring_y] y1 y2
    rect mcon $start $y1 $::x $y2
    rect metal1 [expr {$start - 0.06}] [expr {$y1 - 0.03}] [expr {$::x + 0.06}] [expr {$y2 + 0.03}]
    set ::x [expr {$::x + $::gap}]
}

# Fingers in the order a b b a a b b a ..., so each side has its centroid at
# the middle of the row.
proc interleave {count a b} {
    set fingers {}
    set index(a) 0
    set index(b) 0
    for {set position 0} {$position < 2 * $count} {incr position} {
        set which [expr {($position % 4 == 0 || $position % 4 == 3) ? "a" : "b"}]
        lassign [set $which] prefix s g d
        lappend fingers [list ${prefix}_$index($which) $s $g $d]
        incr index($which)
    }
    return $fingers
}
set dummies 0
set drops {}

# FOLD LOAD
# A snake of nx segments of the 0.69 um poly. Its terminals are at the
# bottom of the first segment (fold node, dropped straight down) and the top
# of the last (load_top, taken beside the resistor and down).
set load_segment 18.99
set load_segments 9
proc fold_load {name fold} {
    set segment $::load_segment
    set count $::load_segments
    set half_w [expr {0.325 + 0.585 * $count}]
    set half_h [expr {$segment / 2.0 + 3.245}]
    place $::x $::pmos_floor
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $segment nx $count snake 1
    set rx [expr {$::x + $half_w}]
    set ry [expr {$::pmos_floor + $half_h}]
    set reach [expr {($count - 1) / 2.0 * 1.17}]
    foreach {sign net} [list 1 load_top -1 $fold] {
        set x1 [expr {$rx + $sign * ($reach - 0.345)}]
        set x2 [expr {$rx + $sign * ($reach + 0.345)}]
        set y1 [expr {$ry + $sign * ($segment / 2.0 + 0.62)}]
        set y2 [expr {$ry + $sign * ($segment / 2.0 + 2.58)}]
        rect mcon $x1 $y1 $x2 $y2
        rect metal1 [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
        set terminal($net) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    lassign $terminal($fold) fx fy
    centred via1 $fx $fy 0.26 0.32
    drop P $fold $fx $fy 0.2
    lassign $terminal(load_top) tx ty
    set beside [expr {$rx + $half_w + 0.6}]
    centred via1 $tx $ty 0.26 0.32
    rect metal2 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$beside + 0.1}] [expr {$ty + 0.1}]
    drop P load_top $beside $ty 0.2
    set ::x [expr {$rx + $half_w + $::gap + 0.8}]
}

# UPPER ROW
set x 0.0
foreach {name model w l s g d} {
    diode        pfet_01v8     2 2    vdd ibias   ibias
    park_ibias   pfet_01v8_hvt 1 0.15 vdd core_on ibias
    sink_feed1   pfet_01v8     2 2    vdd ibias   sink_gate
    sink_feed2   pfet_01v8     2 2    vdd ibias   sink_gate
    cascode_feed pfet_01v8     2 2    vdd ibias   cascode_gate
    tail1        pfet_01v8     2 2    vdd ibias   tail
    tail2        pfet_01v8     2 2    vdd ibias   tail
    tail3        pfet_01v8     2 2    vdd ibias   tail
} {
    single $name $model $w $l upper $s $g $d
}

# Input pair, 8 fingers of W 12 a side in a well on the tail.
matched pfet_01v8_lvt 12 2 upper tail [interleave 8 {inp tail inp drain_a} {inn tail inn drain_b}]

foreach {name model w l s g d} {
    tail4        pfet_01v8     2 2    vdd ibias    tail
    tail5        pfet_01v8     2 2    vdd ibias    tail
    tail6        pfet_01v8     2 2    vdd ibias    tail
    load_switch  pfet_01v8_hvt 4 0.15 vdd core_off load_top
} {
    single $name $model $w $l upper $s $g $d
}
fold_load load_a fold_a
fold_load load_b fold_b
foreach {name model w l s g d} {
    mirror2_diode pfet_01v8_lvt 2 2     vdd mirror2 mirror2
    mirror2_out   pfet_01v8_lvt 2 2     vdd mirror2 second
    park_mirror2  pfet_01v8_hvt 0.42 0.15 vdd core_on mirror2
    third_p       pfet_01v8_hvt 1 0.15  vdd second  third
    out_p         pfet_01v8_hvt 0.84 0.15 vdd third out
} {
    single $name $model $w $l upper $s $g $d
}

# LOWER ROW
set x 0.0
foreach {name model w l s g d} {
    cascode_diode        nfet_01v8     6 1       vss     cascode_gate cascode_gate
    sink_replica_cascode nfet_01v8_lvt 6 0.5     replica cascode_gate sink_gate
    sink_replica         nfet_01v8     18.29 4   vss     sink_gate    replica
    park_sink            nfet_01v8     0.42 0.15 vss     core_off     sink_gate
    park_cascode         nfet_01v8     0.42 0.15 vss     core_off     cascode_gate
} {
    single $name $model $w $l lower $s $g $d
}

# Sinks, 4 fingers of W 16 a side, and cascodes, 4 fingers of W 6 a side.
matched nfet_01v8 16 4 lower vss [interleave 4 {sink_a vss sink_gate drain_a} {sink_b vss sink_gate drain_b}]
matched nfet_01v8_lvt 6 1 lower vss [interleave 4 {cascode_a drain_a cascode_gate fold_a} {cascode_b drain_b cascode_gate fold_b}]

foreach {name model w l s g d} {
    park_fold_a   nfet_01v8 0.42 0.15 vss   core_off fold_a
    park_fold_b   nfet_01v8 0.42 0.15 vss   core_off fold_b
    second_tail1  nfet_01v8 9.14 4    vss   sink_gate tail2
    second_tail2  nfet_01v8 9.14 4    vss   sink_gate tail2
    second_tail3  nfet_01v8 9.14 4    vss   sink_gate tail2
    pair2_a       nfet_01v8 4 1       tail2 fold_a   second
    pair2_b       nfet_01v8 4 1       tail2 fold_b   mirror2
    park_second   nfet_01v8 0.42 0.15 vss   core_off second
    park_tail     nfet_01v8 0.42 0.15 vss   core_off tail
    park_drain_a  nfet_01v8 0.42 0.15 vss   core_off drain_a
    park_drain_b  nfet_01v8 0.42 0.15 vss   core_off drain_b
    park_tail2    nfet_01v8 0.42 0.15 vss   core_off tail2
    park_replica  nfet_01v8 0.42 0.15 vss   core_off replica
    third_n       nfet_01v8 0.42 1    vss   second   third
    out_n         nfet_01v8 0.42 0.15 vss   third    out
} {
    single $name $model $w $l lower $s $g $d
}

# LINKS BETWEEN THE CHANNELS
# Each link stands at the free place nearest the middle of its net's
# landings, at least 0.8 um from every drop and 1 um from other links.
proc free {target} {
    for {set step 0} {$step < 2000} {incr step} {
        foreach x [list [expr {$target + $step * 0.1}] [expr {$target - $step * 0.1}]] {
            set clear 1
            foreach used $::drops {
                if {abs($x - $used) < 0.8} { set clear 0; break }
            }
            foreach used $::links {
                if {abs($x - $used) < 1.0} { set clear 0; break }
            }
            if {$clear} { return [format %.2f $x] }
        }
    }
    error "no room for a link near $target"
}
set links {}
foreach net $channel(P) {
    if {![info exists reach(P/$net)] || ![info exists reach(N/$net)]} { continue }
    lassign $reach(P/$net) low_p high_p
    lassign $reach(N/$net) low_n high_n
    set column [free [expr {(max($low_p, $low_n) + min($high_p, $high_n)) / 2.0}]]
    lappend links $column
    set top [track_y P $net]
    set bottom [track_y N $net]
    rect metal2 [expr {$column - 0.1}] $top [expr {$column + 0.1}] $bottom
    centred via2 $column $top 0.4 0.4
    centred via2 $column $bottom 0.4 0.4
    land P $net $column
    land N $net $column
}

# TRACKS
foreach key [array names reach] {
    lassign [split $key /] side net
    lassign $reach($key) low high
    set y [track_y $side $net]
    rect metal3 [expr {$low - 0.3}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.3}] [expr {$y + $track_width / 2.0}]
}

# PORTS
# Each label sits at the left end of the port's track.
set index 1
foreach {net side} $port_channel {
    set y [track_y $side $net]
    set low [lindex $reach($side/$net) 0]
    rect metal3 [expr {$low - 0.3}] [expr {$y - $track_width / 2.0}] [expr {$low + 0.5}] [expr {$y + $track_width / 2.0}]
    label $net c metal3
    port make $index
    incr index
}

select top cell
gds write $out
quit -noprompt
