# run from the project root: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/albedo_cdac.tcl

set handle [open layout/albedo_cdac.sizes]
foreach {key value} [read $handle] { set size($key) $value }
close $handle

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc pin {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# one capacitor, its capm centred in a square footprint with the corner at x y.
# The bottom plate has a tab below the capm for its via. A shielded unit
# drops from the tab through a hole in the met2 plane to its met1 plate line.
proc unit {x y plate side net slot shielded} {
    set inset [expr {floor(($plate - $side) * 100) / 200.0}]
    set cx [expr {$x + $plate / 2.0}]
    set cy [expr {$y + $plate / 2.0}]
    rect mimcap [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $inset + $side}] [expr {$y + $inset + $side}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + $plate + 0.2}] [expr {$y + $plate + 0.2}]
    if {$net eq "vss"} {
        # ring dummy: both plates to the shield above, and to the plane below
        rect mimcc [expr {$cx - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 1.0}]
        rect via3 [expr {$x + 0.6}] [expr {$y - 0.85}] [expr {$x + $plate - 0.6}] [expr {$y - 0.45}]
        if {$shielded} {
            rect via2 [expr {$x + 0.6}] [expr {$y - 0.85}] [expr {$x + $plate - 0.6}] [expr {$y - 0.45}]
        }
        return
    }
    hole m4 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
    rect mimcc [expr {$cx - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$cy + 1.0}]
    rect m4 [expr {$cx - 1.1}] [expr {$cy - 1.1}] [expr {$cx + 1.1}] [expr {$cy + 1.1}]
    rect via4 [expr {$cx - 0.59}] [expr {$cy - 0.59}] [expr {$cx + 0.59}] [expr {$cy + 0.59}]
    if {$shielded} {
        hole m2 [expr {$slot - 0.7}] [expr {$y - 1.9}] [expr {$slot + 0.7}] [expr {$y - 0.05}]
        rect m2 [expr {$slot - 0.4}] [expr {$y - 1.6}] [expr {$slot + 0.4}] [expr {$y - 0.35}]
        rect via1 [expr {$slot - 0.2}] [expr {$y - 1.5}] [expr {$slot + 0.2}] [expr {$y - 1.1}]
    }
    rect via2 [expr {$slot - 0.3}] [expr {$y - 0.85}] [expr {$slot + 0.3}] [expr {$y - 0.45}]
}

# a common-centroid array of 4 rows by 8 columns, rows listed from the bottom,
# with optional ring of dummies. Plate lines run in met2 under each column to
# met1 buses below the array, one bus a net, and each bus has a met2 pin stub.
# A shielded array keeps its floating plates apart with vss: a met3 fence in
# the gaps, a met2 plane under the plates, and met1 plate lines under the
# plane with vss lines between them.
proc array {x0 y0 pitch_x pitch_y plate sides pattern nets ring offsets width {shielded 0}} {
    global stub_bottom
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set skip [expr {$ring ? 1 : 0}]
    set total_x [expr {$columns + 2 * $skip}]
    set total_y [expr {$rows + 2 * $skip}]
    set edge_x [expr {$x0 + ($total_x - 1) * $pitch_x + $plate}]
    set edge_y [expr {$y0 + ($total_y - 1) * $pitch_y + $plate}]

    # shield over the gaps, opened over each active capacitor
    rect m4 [expr {$x0 - 0.8}] [expr {$y0 - 1.8}] [expr {$edge_x + 0.8}] [expr {$edge_y + 0.8}]
    if {$shielded} {
        rect m2 [expr {$x0 - 0.2}] [expr {$y0 - 1.0}] [expr {$edge_x + 0.2}] [expr {$edge_y + 0.2}]
    }

    # capacitors
    set lines {}
    for {set j 0} {$j < $total_y} {incr j} {
        for {set i 0} {$i < $total_x} {incr i} {
            set x [expr {$x0 + $i * $pitch_x}]
            set y [expr {$y0 + $j * $pitch_y}]
            set row [expr {$j - $skip}]
            set column [expr {$i - $skip}]
            if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
                unit $x $y $plate $plate vss 0 $shielded
                continue
            }
            set net [lindex $pattern $row $column]
            set order [lsort -unique [lmap r $pattern {lindex $r $column}]]
            set order [lsort -command [list compare_order $nets] $order]
            set slot [expr {$x + [lindex $offsets [lsearch $order $net]]}]
            unit $x $y $plate [dict get $sides $net] $net $slot $shielded
            dict set lines $slot [list $net $y]
        }
    }

    if {$shielded} {
        # met3 fence in every gap, 1.2 um from the bottom plates (capm.2b),
        # with vias up to the shield at its crossings
        set clear [expr {$pitch_x - $plate - 0.4}]
        for {set i 0} {$i < $total_x - 1} {incr i} {
            set x [expr {$x0 + $i * $pitch_x + $plate + 0.2 + $clear / 2.0}]
            rect m3 [expr {$x - 0.3}] [expr {$y0 - 1.0}] [expr {$x + 0.3}] [expr {$edge_y + 0.2}]
        }
        for {set j 0} {$j < $total_y - 1} {incr j} {
            set y [expr {$y0 + $j * $pitch_y + ($plate + 0.2 + $pitch_y - 1.0) / 2.0}]
            rect m3 [expr {$x0 - 0.2}] [expr {$y - 0.3}] [expr {$edge_x + 0.2}] [expr {$y + 0.3}]
            for {set i 0} {$i < $total_x - 1} {incr i} {
                set x [expr {$x0 + $i * $pitch_x + $plate + 0.2 + $clear / 2.0}]
                rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            }
        }

        # met1 vss lines between the plate lines of a column and between
        # columns, tied up to the plane at the middle of every row
        set between {}
        for {set k 1} {$k < [llength $offsets]} {incr k} {
            lappend between [expr {([lindex $offsets [expr {$k - 1}]] + [lindex $offsets $k]) / 2.0}]
        }
        lappend between [expr {$plate + ($pitch_x - $plate) / 2.0}]
        for {set i 0} {$i < $total_x} {incr i} {
            foreach offset $between {
                set x [expr {$x0 + $i * $pitch_x + $offset}]
                if {$x > $edge_x} continue
                rect m1 [expr {$x - 0.15}] [expr {$y0 - 1.0}] [expr {$x + 0.15}] [expr {$edge_y + 0.2}]
                for {set j 0} {$j < $total_y} {incr j} {
                    set cy [expr {$y0 + $j * $pitch_y + $plate / 2.0}]
                    rect via1 [expr {$x - 0.2}] [expr {$cy - 0.2}] [expr {$x + 0.2}] [expr {$cy + 0.2}]
                }
            }
        }
    }

    # buses and pin stubs
    set first_column_x [expr {$x0 + $skip * $pitch_x}]
    set gap [expr {$pitch_x - $plate}]
    set bus_right 0
    foreach net $nets {
        set track [lsearch $nets $net]
        set bus_top [expr {$y0 - 2.0 - 1.6 * $track}]
        set bus_middle [expr {$bus_top - 0.5}]
        set stub [expr {$first_column_x + $track * $pitch_x + $plate + $gap / 2.0}]
        set left [expr {$stub - $width / 2.0}]
        set right [expr {$stub + $width / 2.0}]
        dict for {slot entry} $lines {
            lassign $entry owner top_y
            if {$owner ne $net} continue
            if {$shielded} {
                # met1 under the plane, met2 below the array
                rect m1 [expr {$slot - 0.15}] [expr {$y0 - 1.7}] [expr {$slot + 0.15}] [expr {$top_y - 1.1}]
                rect via1 [expr {$slot - 0.2}] [expr {$y0 - 1.7}] [expr {$slot + 0.2}] [expr {$y0 - 1.3}]
                rect m2 [expr {$slot - $width / 2.0}] [expr {$bus_top - 1.0}] [expr {$slot + $width / 2.0}] [expr {$y0 - 1.3}]
            } else {
                rect m2 [expr {$slot - $width / 2.0}] [expr {$bus_top - 1.0}] [expr {$slot + $width / 2.0}] [expr {$top_y - 0.3}]
            }
            rect via1 [expr {$slot - 0.3}] [expr {$bus_middle - 0.3}] [expr {$slot + 0.3}] [expr {$bus_middle + 0.3}]
            set left [expr {min($left, $slot - $width / 2.0)}]
            set right [expr {max($right, $slot + $width / 2.0)}]
        }
        rect m1 [expr {$left - 0.2}] [expr {$bus_top - 1.0}] [expr {$right + 0.2}] $bus_top
        rect m2 [expr {$stub - $width / 2.0}] $stub_bottom [expr {$stub + $width / 2.0}] $bus_top
        rect via1 [expr {$stub - 0.3}] [expr {$bus_middle - 0.3}] [expr {$stub + 0.3}] [expr {$bus_middle + 0.3}]
        pin $net m2 $stub [expr {$stub_bottom + 0.5}]
        set bus_right [expr {max($bus_right, $right + 0.2)}]
    }

    if {$shielded} {
        # met1 vss between neighbouring buses, fed from the plane by a met2
        # spine under the ring column
        set spine [expr {$x0 + $plate / 2.0}]
        set last_track [expr {[llength $nets] - 1}]
        set lowest [expr {$y0 - 3.3 - 1.6 * ($last_track - 1)}]
        rect m2 [expr {$spine - 0.3}] [expr {$lowest - 0.3}] [expr {$spine + 0.3}] [expr {$y0 - 0.9}]
        for {set track 0} {$track < $last_track} {incr track} {
            set y [expr {$y0 - 3.3 - 1.6 * $track}]
            rect m1 [expr {$spine - 0.3}] [expr {$y - 0.1}] [expr {$bus_right + 0.5}] [expr {$y + 0.1}]
            rect via1 [expr {$spine - 0.2}] [expr {$y - 0.2}] [expr {$spine + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc compare_order {nets a b} {
    return [expr {[lsearch $nets $a] - [lsearch $nets $b]}]
}

cellname create albedo_cdac
load albedo_cdac
units internal
snap internal

# placement of 16 8 4 2 1 and the extra unit (a b c d e f), centroid at the middle
set pattern {
    {a a b a a b a a}
    {a b c f d c b a}
    {a b c d e c b a}
    {a a b a a b a a}
}
proc named {pattern names} {
    return [lmap row $pattern {lmap letter $row {dict get $names $letter}}]
}

set unit $size(unit)
set pitch_x [expr {$unit + 1.6}]
set pitch_y [expr {$unit + 2.4}]
set stub_bottom -12.0

# msb array in ring columns 0 to 9, lsb array in 9 to 18 (column 9 shared)
set msb [named $pattern {a b9 b b8 c b7 d b6 e b5 f bd}]
set lsb [named $pattern {a l4 b l3 c l2 d l1 e l0 f lt}]
set sides [dict create]
foreach net {b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt} { dict set sides $net $unit }
set unit_slots {1.5 5.0 8.5}
array 0 0 $pitch_x $pitch_y $unit $sides $msb {b9 b8 b7 b6 b5 bd} 1 $unit_slots 1.0
array [expr {9 * $pitch_x}] 0 $pitch_x $pitch_y $unit $sides $lsb {l4 l3 l2 l1 l0 lt} 1 $unit_slots 1.0

# trim bank beside the lsb ring, the half step in the slot of the extra unit.
# Its plates float when their switches are off, so the bank is shielded and
# ringed to keep each step free of the state of the other bits.
set trim [tcl::mathfunc::max $size(trim_t4) $size(trim_t3) $size(trim_t2) $size(trim_t1) $size(trim_t0)]
# gaps wide enough for a 0.6 um fence between the bottom plates and their tabs
set trim_pitch_x [expr {$trim + 3.4}]
set trim_pitch_y [expr {$trim + 4.2}]
set trim_x [expr {18 * $pitch_x + $unit + 1.6}]
set bank [named $pattern {a t4 b t3 c t2 d t1 e t0 f th}]
foreach net {t4 t3 t2 t1 t0} { dict set sides $net $size(trim_$net) }
dict set sides th $size(half)
rect m4 [expr {18 * $pitch_x + $unit}] -1.8 $trim_x [expr {5 * $trim_pitch_y + $trim + 0.8}]
array $trim_x 0 $trim_pitch_x $trim_pitch_y $trim $sides $bank {t4 t3 t2 t1 t0 th} 1 {0.8 2.8 4.8} 0.8 1

# top and lsbtop in met5 above the shield: one strip over each row, dummy
# rows too (in the trim bank its active rows only), so that every unit sees
# the same top-plate wiring. The strips are joined over the outer half of the
# outer dummy columns, 8 um from the nearest active plate, and meet the bridge
# above the middle column.
set middle_x [expr {9 * $pitch_x + $unit / 2.0}]
set top_bar [list [expr {$middle_x - 4.0}] [expr {$middle_x - 1.0}]]
set lsbtop_bar [list [expr {$middle_x + 1.0}] [expr {$middle_x + 4.0}]]
set left_bar [list 0 3.0]
set right_bar [list [expr {18 * $pitch_x + $unit - 3.0}] [expr {18 * $pitch_x + $unit}]]
set last_row [expr {5 * $pitch_y + $unit / 2.0}]
for {set j 0} {$j <= 5} {incr j} {
    set y [expr {$j * $pitch_y + $unit / 2.0}]
    rect m5 [lindex $left_bar 0] [expr {$y - 0.8}] [expr {$middle_x - 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$middle_x + 0.8}] [expr {$y - 0.8}] [lindex $right_bar 1] [expr {$y + 0.8}]
}
for {set j 1} {$j <= 4} {incr j} {
    set y [expr {$j * $trim_pitch_y + $trim / 2.0}]
    rect m5 [lindex $right_bar 0] [expr {$y - 0.8}] [expr {$trim_x + 8 * $trim_pitch_x + $trim}] [expr {$y + 0.8}]
}
rect m5 [lindex $left_bar 0] [expr {$unit / 2.0 - 0.8}] [lindex $left_bar 1] [expr {$last_row + 0.8}]
rect m5 [lindex $right_bar 0] [expr {$unit / 2.0 - 0.8}] [lindex $right_bar 1] [expr {$last_row + 0.8}]

# bridge above the middle column: capm contact under the top bar, bottom
# plate carried out to the lsbtop bar
set bridge_cx [expr {[lindex $top_bar 0] + 1.5}]
set lsbtop_cx [expr {[lindex $lsbtop_bar 0] + 1.5}]
set bridge_x [expr {$bridge_cx + 2.5 - $size(bridge_w)}]
set bridge_y [expr {5 * $pitch_y + $unit + 2.0}]
set bridge_top [expr {$bridge_y + $size(bridge_l)}]
set bridge_cy [expr {$bridge_y + $size(bridge_l) / 2.0}]
rect mimcap $bridge_x $bridge_y [expr {$bridge_x + $size(bridge_w)}] $bridge_top
rect m3 [expr {$bridge_x - 0.2}] [expr {$bridge_y - 0.2}] [expr {[lindex $lsbtop_bar 1] + 0.2}] [expr {$bridge_top + 0.2}]
rect mimcc [expr {$bridge_cx - 1.0}] [expr {$bridge_cy - 1.0}] [expr {$bridge_cx + 1.0}] [expr {$bridge_cy + 1.0}]
rect m4 [expr {$bridge_cx - 1.1}] [expr {$bridge_cy - 1.1}] [expr {$bridge_cx + 1.1}] [expr {$bridge_cy + 1.1}]
rect via4 [expr {$bridge_cx - 0.59}] [expr {$bridge_cy - 0.59}] [expr {$bridge_cx + 0.59}] [expr {$bridge_cy + 0.59}]
rect via3 [expr {$lsbtop_cx - 1.0}] [expr {$bridge_cy - 1.0}] [expr {$lsbtop_cx + 1.0}] [expr {$bridge_cy + 1.0}]
rect m4 [expr {$lsbtop_cx - 1.1}] [expr {$bridge_cy - 1.1}] [expr {$lsbtop_cx + 1.1}] [expr {$bridge_cy + 1.1}]
rect via4 [expr {$lsbtop_cx - 0.59}] [expr {$bridge_cy - 0.59}] [expr {$lsbtop_cx + 0.59}] [expr {$bridge_cy + 0.59}]

set edge [expr {$bridge_top + 1.2}]
rect m5 [lindex $top_bar 0] $last_row [lindex $top_bar 1] $edge
rect m5 [lindex $lsbtop_bar 0] $last_row [lindex $lsbtop_bar 1] $edge

# ports
pin top m5 $bridge_cx [expr {$edge - 0.5}]
pin lsbtop m5 $lsbtop_cx [expr {$edge - 0.5}]
pin vss m4 -0.5 [expr {$unit / 2.0}]

file mkdir build/layout
gds write build/layout/albedo_cdac.gds
quit -noprompt
