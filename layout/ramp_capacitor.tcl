# Ramp capacitors: 8 units of cap_mim_m3_1 for each ramp, in two
# rows of a checkerboard so that ramp A and ramp B share one centroid.
# The bottom plates are metal3 on vss; the top plates reach two metal5 buses
# in the gap between the rows.

set out [lindex $argv end]
load ramp_capacitor -silent
snap internal

# UNIT GEOMETRY (um, from the unit's lower-left corner, as the kit's generator draws it)
set size 10.3
set unit_w [expr {$size + 1.86}]        ;# metal3 bottom plate
set unit_h [expr {$size + 0.4}]
set plate_top [expr {$size + 0.005}]    ;# top-plate metal4 edges
set plate_bottom 0.395
set strip_left [expr {$size + 1.36}]    ;# metal4 strip on the bottom-plate contacts
set pitch 13.0
set gap 8.0             ;# between the rows, for the two buses
set columns 8
set row_y [list 0.0 [expr {$unit_h + $gap}]]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc unit {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $::size l $::size nx 1 ny 1
}

# BUSES (metal5, 2 um wide)
set bus_a [list [expr {$unit_h + 1.5}] [expr {$unit_h + 3.5}]]
set bus_b [list [expr {$unit_h + 5.2}] [expr {$unit_h + 7.2}]]
set left [expr {-$pitch}]
set right [expr {$columns * $pitch + $unit_w}]
rect metal5 $left [lindex $bus_a 0] $right [lindex $bus_a 1]
rect metal5 $left [lindex $bus_b 0] $right [lindex $bus_b 1]

# ACTIVE UNITS
# Row 0 reaches the buses from its top edge through the left stub, row 1
# from its bottom edge through the right stub, so stubs of one column never meet.
set count(a) 0
set count(b) 0
foreach row {0 1} {
    set y [lindex $row_y $row]
    for {set column 0} {$column < $columns} {incr column} {
        set net [expr {($row + $column) % 2 == 0 ? "a" : "b"}]
        set x [expr {$column * $pitch}]
        unit unit_${net}$count($net) $x $y
        incr count($net)

        set bus [expr {$net eq "a" ? $bus_a : $bus_b}]
        if {$row == 0} {
            set stub_x [expr {$x + 1.0}]
            set stub_y1 [expr {$y + $plate_top - 0.5}]
            set stub_y2 [lindex $bus 1]
        } else {
            set stub_x [expr {$x + 6.0}]
            set stub_y1 [lindex $bus 0]
            set stub_y2 [expr {$y + $plate_bottom + 0.5}]
        }
        rect metal4 $stub_x $stub_y1 [expr {$stub_x + 1.6}] $stub_y2
        rect via4 $stub_x [lindex $bus 0] [expr {$stub_x + 1.6}] [lindex $bus 1]
    }
}

# DUMMIES
# One at each end of each row, top plate tied to its own bottom plate.
foreach row {0 1} {
    set y [lindex $row_y $row]
    foreach column [list -1 $columns] {
        set x [expr {$column * $pitch}]
        unit dummy_${row}_[expr {$column < 0 ? "left" : "right"}] $x $y
        rect metal4 [expr {$x + $plate_top - 0.5}] [expr {$y + 4.0}] [expr {$x + $strip_left + 0.3}] [expr {$y + 6.0}]
    }
}

# BOTTOM PLATES
# One metal3 plane a row, joined at the left end only, so that the buses
# cross no plate.
foreach y $row_y {
    rect metal3 $left $y $right [expr {$y + $unit_h}]
}
rect metal3 [expr {$left - 2.5}] 0 $left [expr {2 * $unit_h + $gap}]

# PORTS
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
pin ramp_a metal5 $left [lindex $bus_a 0] [expr {$left + 2}] [lindex $bus_a 1] 1
pin ramp_b metal5 $left [lindex $bus_b 0] [expr {$left + 2}] [lindex $bus_b 1] 2
pin vss metal3 [expr {$left - 2.5}] 0 $left 2 3

select top cell
gds write $out
quit -noprompt
