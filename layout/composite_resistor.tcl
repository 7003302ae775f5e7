# Composite resistor: one row of devices above a channel of metal3 tracks,
# one track a net. From the left: the switch drivers, the triode device, the
# trim array and the shunt. The array is a single row of 1.41 um res_high_po
# units that abut and share their guard rings, each with its unit switch below
# it. The bits are interleaved about bit 3 at the centre, the fixed units sit
# at both ends and a dummy closes each end.

set out [lindex $argv end]
load composite_resistor -silent
snap internal

# UNIT GEOMETRY (um, as the kit's generators draw them)
# The lengths repeat UNIT_LENGTH and SHUNT_LENGTH of cells/composite_resistor.py.
# LVS does not compare resistor bodies, so a change must be made in both.
set unit_length 43.08
set shunt_length 97.2
set column 2.54                 ;# abutting units share their guard rings
set switch_w 6.0
set switch_model nfet_01v8_lvt
set switch_l 0.15

# CHANNEL
set tracks {
    f0 f1 f2 f3 f4 f5 f6 vswitch on0 on1 on2 on3 on4 on5 on6 vgate
    r_top fixed1 fixed2 fixed3 bit0 bit1 bit2 bit3 bit4_0 bit4
    bit5_0 bit5_1 bit5_2 bit5 bit6_0 bit6_1 bit6_2 bit6_3 bit6_4 bit6_5 bit6_6 bit6 vss
}
set ports {r_top vgate f0 f1 f2 f3 f4 f5 f6 vswitch vss}
set pitch 1.0
set track_width 0.4
set floor 0.5
set gap 2.0
set left -3.0

proc track_y {net} {
    set index [lsearch $::tracks $net]
    if {$index < 0} { error "no track for $net" }
    return [expr {-($index + 1) * $::pitch}]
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

foreach net $tracks {
    set reach($net) [expr {[lsearch $ports $net] >= 0 ? [list $left $left] : [list {} {}]}]
}
proc land {net x} {
    lassign $::reach($net) low high
    if {$low eq "" || $x < $low} { set low $x }
    if {$high eq "" || $x > $high} { set high $x }
    set ::reach($net) [list $low $high]
}

# A vertical metal2 wire from (x, y) down to the net's track.
proc drop {net x y width} {
    set ty [track_y $net]
    rect metal2 [expr {$x - $width / 2.0}] $ty [expr {$x + $width / 2.0}] $y
    centred via2 $x $ty 0.4 0.4
    land $net $x
}

# A via1 on metal1 at (x, y), a metal2 stub across to x_wire, then the drop.
proc tap_down {net x y x_wire} {
    centred via1 $x $y 0.26 0.32
    rect metal2 $x [expr {$y - 0.1}] [expr {$x_wire + ($x_wire > $x ? 0.1 : -0.1)}] [expr {$y + 0.1}]
    drop $net $x_wire $y 0.2
}

# MOS WITH THE GATE CONTACT TOWARDS THE CHANNEL
# Offsets from the device centre: strips at +-(l/2 + 0.145), gate contact
# below the diffusion, guard-ring metal1 above it.
proc mos {name model w l x} {
    set half_w [expr {$l / 2.0 + 0.715}]
    if {[string match pfet* $model]} {
        set half_h [expr {$w / 2.0 + 0.655}]
        set strip_dy 0.18
        set gate_dy [expr {-$w / 2.0 - 0.14}]
    } else {
        set half_h [expr {$w / 2.0 + 0.63}]
        set strip_dy 0.155
        set gate_dy [expr {-$w / 2.0 - 0.12}]
    }
    set cx [expr {$x + $half_w}]
    set cy [expr {$::floor + $half_h}]
    place $x $::floor
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 topc 0 botc 1 viagt 100
    set strip [expr {$l / 2.0 + 0.145}]
    return [dict create cx $cx cy $cy right [expr {$x + 2 * $half_w}] top [expr {$cy + $half_h}] \
        source [expr {$cx - $strip}] drain [expr {$cx + $strip}] strip_y [expr {$cy + $strip_dy}] \
        gate_y [expr {$cy + $gate_dy}] bridge [list [expr {$cy + $w / 2.0}] [expr {$cy + $w / 2.0 + 0.65}]] l $l]
}

# Metal1 from a strip up to the guard ring, for a source that is also the body.
proc bridge {device side} {
    set cx [dict get $device cx]
    set l [dict get $device l]
    lassign [dict get $device bridge] y1 y2
    if {$side eq "source"} {
        rect metal1 [expr {$cx - $l / 2.0 - 0.26}] $y1 [expr {$cx - $l / 2.0 - 0.03}] $y2
    } else {
        rect metal1 [expr {$cx + $l / 2.0 + 0.03}] $y1 [expr {$cx + $l / 2.0 + 0.26}] $y2
    }
}

proc wire_mos {device s g d} {
    set strip_y [dict get $device strip_y]
    foreach {net x y width} [list $s [dict get $device source] $strip_y 0.2 \
                                  $d [dict get $device drain] $strip_y 0.2 \
                                  $g [dict get $device cx] [dict get $device gate_y] 0.14] {
        centred via1 $x $y 0.26 0.32
        drop $net $x $y $width
    }
}

# UNIT RESISTOR
# Terminal metal1 ends at +-(l/2 + 1.0) from the centre; the top terminal
# falls on a wire right of the centre, the bottom one on a wire left of it.
proc resistor {name length x y} {
    place $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $length nx 1 snake 1
    set cx [expr {$x + 1.27}]
    set cy [expr {$y + $length / 2.0 + 2.645}]
    return [dict create cx $cx top_y [expr {$cy + $length / 2.0 + 1.0}] bottom_y [expr {$cy - $length / 2.0 - 1.0}] \
        top [expr {$y + $length + 5.29}]]
}

# DRIVERS AND TRIODE DEVICE
set x 0.0
for {set bit 0} {$bit < 7} {incr bit} {
    set device [mos inverter_n$bit nfet_01v8 1 1 $x]
    bridge $device source
    wire_mos $device vss f$bit on$bit
    set x [expr {[dict get $device right] + $gap}]
    set device [mos inverter_p$bit pfet_01v8 1 1 $x]
    bridge $device source
    wire_mos $device vswitch f$bit on$bit
    set x [expr {[dict get $device right] + $gap}]
}
set device [mos triode nfet_01v8 1 4 $x]
bridge $device source
wire_mos $device vss vgate bit0
set x [expr {[dict get $device right] + $gap + 0.5}]

# TRIM ARRAY
# Each bit's units lie mirror-symmetric about bit 3, so every bit has its
# centroid at the centre of the row.
set half {6 0 5 1 6 0 4 2 6 0 5 1 6 0}
set order [concat [lreverse $half] 3 $half]
set count [dict create]
set units {}
foreach bit $order {
    dict incr count $bit
    lappend units [list $bit [expr {[dict get $count $bit] - 1}]]
}

# Nets of a unit (top, bottom, gate). The bits run from bit 6 below the
# fixed string down to bit 0 on the triode device.
set chain {6 5 4 3 2 1 0}
proc unit_nets {bit index} {
    set position [lsearch $::chain $bit]
    set above [expr {$position == 0 ? "fixed3" : "bit[lindex $::chain [expr {$position - 1}]]"}]
    if {$bit <= 3} {
        return [list $above bit$bit on$bit]
    }
    set length [expr {1 << ($bit - 3)}]
    set top [expr {$index == 0 ? $above : "bit${bit}_[expr {$index - 1}]"}]
    set bottom [expr {$index == $length - 1 ? "bit$bit" : "bit${bit}_$index"}]
    return [list $top $bottom on$bit]
}

set switch_top [expr {$floor + $switch_w + 1.26}]
set resistor_floor [expr {$switch_top + 1.0}]

# name, top net, bottom net, switch gate (a dummy switch has none)
set columns {{dummy_left vss vss {}} {rf0 r_top fixed1 {}} {rf2_0 fixed2 fixed3 {}} {rf2_1 fixed2 fixed3 {}}}
foreach unit $units {
    lassign $unit bit index
    lassign [unit_nets $bit $index] top bottom gate
    lappend columns [list r${bit}_$index $top $bottom $gate]
}
lappend columns {rf2_2 fixed2 fixed3 {}} {rf2_3 fixed2 fixed3 {}} {rf1 fixed1 fixed2 {}} {dummy_right vss vss {}}

foreach entry $columns {
    lassign $entry name top bottom gate
    set unit [resistor $name $unit_length $x $resistor_floor]
    set cx [dict get $unit cx]
    tap_down $top [expr {$cx + 0.3}] [dict get $unit top_y] [expr {$cx + 0.95}]
    tap_down $bottom [expr {$cx - 0.3}] [dict get $unit bottom_y] [expr {$cx - 0.95}]

    set switch_x [expr {$cx - $switch_l / 2.0 - 0.715}]
    set switch_name [expr {$gate eq "" ? "dummy_$name" : "s[string range $name 1 end]"}]
    set switch [mos $switch_name $switch_model $switch_w $switch_l $switch_x]
    set strip_y [dict get $switch strip_y]
    if {$gate eq ""} {
        # A dummy switch has its gate, strips and ring joined by metal1 and
        # dropped to vss, since LVS refuses a tie through the substrate alone.
        bridge $switch source
        bridge $switch drain
        set strip_bottom [expr {[dict get $switch cy] - $switch_w / 2.0 + 0.155}]
        rect metal1 [expr {$cx - 0.335}] [expr {[dict get $switch gate_y] - 0.115}] [expr {$cx + 0.335}] [expr {$strip_bottom + 0.2}]
        set gate_y [expr {[dict get $switch gate_y] - 0.02}]
        centred via1 $cx $gate_y 0.32 0.26
        drop vss $cx $gate_y 0.14
    } else {
        # source on the bottom net, drain on the top net
        foreach {net side wire} [list $bottom source -0.95 $top drain 0.95] {
            set strip_x [dict get $switch $side]
            centred via1 $strip_x $strip_y 0.26 0.32
            rect metal2 $strip_x [expr {$strip_y - 0.1}] [expr {$cx + $wire}] [expr {$strip_y + 0.1}]
        }
        # The gate via lies flat, clear of the closely spaced strips above it.
        set gate_y [expr {[dict get $switch gate_y] - 0.02}]
        centred via1 $cx $gate_y 0.32 0.26
        drop $gate $cx $gate_y 0.14
    }
    set x [expr {$x + $column}]
}

# SHUNT
# Eight straight segments in series, joined by metal1 at alternate ends;
# the first and last free ends are both at the top.
set x [expr {$x + $gap + 0.5}]
for {set index 0} {$index < 8} {incr index} {
    set segment [resistor shunt$index $shunt_length $x $floor]
    set cx [dict get $segment cx]
    if {$index == 0} {
        tap_down bit0 [expr {$cx + 0.3}] [dict get $segment top_y] [expr {$cx + 0.95}]
    }
    if {$index == 7} {
        tap_down vss [expr {$cx + 0.3}] [dict get $segment top_y] [expr {$cx + 0.95}]
    } else {
        set joint_y [dict get $segment [expr {$index % 2 == 0 ? "bottom_y" : "top_y"}]]
        rect metal1 [expr {$cx - 0.655}] [expr {$joint_y - 1.0}] [expr {$cx + $column + 0.655}] [expr {$joint_y + 1.0}]
    }
    set x [expr {$x + $column}]
}

# TRACKS
foreach net $tracks {
    lassign $reach($net) low high
    if {$low eq ""} { error "track $net has no wire" }
    set y [track_y $net]
    rect metal3 [expr {$low - 0.3}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.3}] [expr {$y + $track_width / 2.0}]
}

# PORTS
set index 1
foreach net $ports {
    set y [track_y $net]
    rect metal3 [expr {$left - 0.3}] [expr {$y - $track_width / 2.0}] [expr {$left + 0.5}] [expr {$y + $track_width / 2.0}]
    label $net c metal3
    port make $index
    incr index
}

select top cell
gds write $out
quit -noprompt
