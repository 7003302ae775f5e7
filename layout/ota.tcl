# OTA: PMOS devices in a row above a channel of metal3 tracks, one track a
# net, and NMOS devices in a row below it further right. The nulling resistor
# and the Miller capacitor sit above the channel between the two rows, so no
# vertical wire of one row meets one of the other.

set out [lindex $argv end]
load ota -silent
snap internal

# CHANNEL
set tracks {vdd ibias core_on tail inp inn first mirror out core_off vss}
set pitch 1.0
set track_width 0.4
set pmos_floor 0.5
set nmos_ceiling [expr {-($pitch * [llength $tracks]) - 1.0}]
set gap 2.0
set ports {inp inn out ibias core_on core_off vdd vss}
set left -3.0

proc track_y {net} {
    set index [lsearch $::tracks $net]
    if {$index < 0} { error "no track for $net" }
    return [expr {-($index + 1) * $::pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Extent of each track, widened as wires land on it.
foreach net $tracks {
    set reach($net) [expr {[lsearch $ports $net] >= 0 ? [list $left $left] : [list {} {}]}]
}
proc land {net x} {
    lassign $::reach($net) low high
    if {$low eq "" || $x < $low} { set low $x }
    if {$high eq "" || $x > $high} { set high $x }
    set ::reach($net) [list $low $high]
}

# A vertical metal2 wire from a via1 on a device terminal to its track.
proc drop {net x y width} {
    set ty [track_y $net]
    rect metal2 [expr {$x - $width / 2.0}] [expr {min($y, $ty)}] [expr {$x + $width / 2.0}] [expr {max($y, $ty)}]
    centred via2 $x $ty 0.4 0.4
    land $net $x
}

# DEVICES
# Source strips sit on the left, drains on the right. The source is bridged
# to the guard ring on the side away from the channel, since every body here
# is its own source (vdd, vss, or the tail of the input pair).
proc device {name model w l x row s g d} {
    set half_w [expr {$l / 2.0 + 0.715}]
    if {$row eq "pmos"} {
        set half_h [expr {$w / 2.0 + 0.655}]
        set cy [expr {$::pmos_floor + $half_h}]
        set strip_y [expr {$cy + 0.18}]
        set gate_y [expr {$cy - $w / 2.0 - 0.14}]
        set bridge [list [expr {$cy + $w / 2.0}] [expr {$cy + $w / 2.0 + 0.65}]]
        set options [list guard 1 topc 0 botc 1 viagt 100]
    } else {
        set half_h [expr {$w / 2.0 + 0.63}]
        set cy [expr {$::nmos_ceiling - $half_h}]
        set strip_y [expr {$cy - 0.155}]
        set gate_y [expr {$cy + $w / 2.0 + 0.12}]
        set bridge [list [expr {$cy - $w / 2.0 - 0.65}] [expr {$cy - $w / 2.0}]]
        set options [list guard 1 topc 1 botc 0 viagb 100]
    }
    set cx [expr {$x + $half_w}]
    box [format %.3f $x]um [format %.3f [expr {$cy - $half_h}]]um [format %.3f $x]um [format %.3f [expr {$cy - $half_h}]]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 {*}$options

    set strip [expr {$l / 2.0 + 0.145}]
    rect metal1 [expr {$cx - $l / 2.0 - 0.26}] [lindex $bridge 0] [expr {$cx - $l / 2.0 - 0.03}] [lindex $bridge 1]
    foreach {net x_terminal y width} [list $s [expr {$cx - $strip}] $strip_y 0.2 $d [expr {$cx + $strip}] $strip_y 0.2 $g $cx $gate_y 0.14] {
        centred via1 $x_terminal $y 0.26 0.32
        drop $net $x_terminal $y $width
    }
    return [expr {$x + 2 * $half_w + $::gap}]
}

set x 0.0
# name model W L source gate drain
foreach {name model w l s g d} {
    diode        pfet_01v8_lvt 2 2  vdd  ibias   ibias
    park_ibias   pfet_01v8     1 1  vdd  core_on ibias
    tail1        pfet_01v8_lvt 2 2  vdd  ibias   tail
    tail2        pfet_01v8_lvt 2 2  vdd  ibias   tail
    tail3        pfet_01v8_lvt 2 2  vdd  ibias   tail
    inp          pfet_01v8_lvt 20 8 tail inp     first
    inn          pfet_01v8_lvt 20 8 tail inn     mirror
    load1        pfet_01v8_lvt 2 2  vdd  ibias   out
    load2        pfet_01v8_lvt 2 2  vdd  ibias   out
    load3        pfet_01v8_lvt 2 2  vdd  ibias   out
    load4        pfet_01v8_lvt 2 2  vdd  ibias   out
    load5        pfet_01v8_lvt 2 2  vdd  ibias   out
    load6        pfet_01v8_lvt 2 2  vdd  ibias   out
} {
    set x [device $name $model $w $l $x pmos $s $g $d]
}

# NULLING RESISTOR (three segments of the 0.69 um poly, first at the top right, zero at the bottom left)
set resistor_x [expr {$x + 1.0}]
set segment 35.0
set resistor_half_w 2.08
set resistor_half_h [expr {$segment / 2.0 + 3.245}]
box [format %.3f $resistor_x]um ${pmos_floor}um [format %.3f $resistor_x]um ${pmos_floor}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 null l $segment nx 3 snake 1
set rx [expr {$resistor_x + $resistor_half_w}]
set ry [expr {$pmos_floor + $resistor_half_h}]
set contact_low [expr {$segment / 2.0 + 0.62}]
set contact_high [expr {$segment / 2.0 + 2.58}]
foreach {sign net} {1 first -1 zero} {
    set x1 [expr {$rx + $sign * 0.825}]
    set x2 [expr {$rx + $sign * 1.515}]
    set y1 [expr {$ry + $sign * $contact_low}]
    set y2 [expr {$ry + $sign * $contact_high}]
    rect mcon [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    rect metal1 [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
    set terminal($net) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# first: down beside the resistor to its track
lassign $terminal(first) fx fy
centred via1 $fx $fy 0.26 0.32
set side [expr {$rx + $resistor_half_w + 0.6}]
rect metal2 [expr {$fx - 0.1}] [expr {$fy - 0.1}] [expr {$side + 0.1}] [expr {$fy + 0.1}]
drop first $side $fy 0.2

# MILLER CAPACITOR (top plate zero, bottom plate out)
set mim 22.0
set mim_x [expr {$rx + $resistor_half_w + 5.0}]
set mim_y [expr {$pmos_floor + 1.0}]
box [format %.3f $mim_x]um [format %.3f $mim_y]um [format %.3f $mim_x]um [format %.3f $mim_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 miller w $mim l $mim nx 1 ny 1

# out: a metal3 tab off the bottom plate, reached from its track by metal2
set tab_x [expr {$mim_x - 2.0}]
rect metal3 $tab_x $mim_y [expr {$mim_x + 1.0}] [expr {$mim_y + 1.2}]
drop out [expr {$tab_x + 0.5}] [expr {$mim_y + 0.6}] 0.3
centred via2 [expr {$tab_x + 0.5}] [expr {$mim_y + 0.6}] 0.4 0.4

# zero: from the resistor's bottom terminal up to metal4 left of the resistor,
# then a metal4 finger over the first wire and into the top plate
lassign $terminal(zero) zx zy
set post_x [expr {$rx - $resistor_half_w - 0.4}]
centred via1 $zx $zy 0.26 0.32
rect metal2 [expr {$post_x - 0.2}] [expr {$zy - 0.2}] [expr {$zx + 0.1}] [expr {$zy + 0.2}]
centred via2 $post_x $zy 0.4 0.4
rect metal3 [expr {$post_x - 1.2}] [expr {$zy - 0.3}] [expr {$post_x + 0.2}] [expr {$zy + 0.3}]
centred via3 [expr {$post_x - 0.8}] $zy 0.6 0.6
rect metal4 [expr {$post_x - 1.2}] [expr {$zy - 0.5}] [expr {$mim_x + 2.0}] [expr {$zy + 0.5}]

set x [expr {$mim_x + $mim + 4.0}]
foreach {name model w l s g d} {
    mirror_diode nfet_01v8 3 6 vss mirror   mirror
    mirror_out   nfet_01v8 3 6 vss mirror   first
    stage1       nfet_01v8 3 6 vss first    out
    stage2       nfet_01v8 3 6 vss first    out
    stage3       nfet_01v8 3 6 vss first    out
    stage4       nfet_01v8 3 6 vss first    out
    park_first   nfet_01v8 1 1 vss core_off first
    park_mirror  nfet_01v8 1 1 vss core_off mirror
    park_out     nfet_01v8 1 1 vss core_off out
    park_tail    nfet_01v8 1 1 vss core_off tail
} {
    set x [device $name $model $w $l $x nmos $s $g $d]
}

# TRACKS
foreach net $tracks {
    lassign $reach($net) low high
    if {$low eq ""} { continue }
    set y [track_y $net]
    rect metal3 [expr {$low - 0.3}] [expr {$y - $track_width / 2.0}] [expr {$high + 0.3}] [expr {$y + $track_width / 2.0}]
}

# PORTS
set index 1
foreach net {inp inn out ibias core_on core_off vdd vss} {
    set y [track_y $net]
    box [format %.3f [expr {$left - 0.3}]]um [format %.3f [expr {$y - $track_width / 2.0}]]um [format %.3f [expr {$left + 0.5}]]um [format %.3f [expr {$y + $track_width / 2.0}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
gds write $out
quit -noprompt
