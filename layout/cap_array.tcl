# cap_array layout: both sampling banks and the DAC, common centroid in a ring of dummies

set bank_units 120
set columns 64
set pitch_x 3.6
set pitch_y 5.0
set output build/layout/cap_array.gds

# One side from the centre line outwards. Each bank capacitor holds two rows at equal distance
# from the middle of its side, and so do the DAC bits, with bit 6 and the shared row of the small
# bits (s) straddling the middle.
set bank_rows {a0 a1 a2 a3 b0 b1 b2 b3}
set dac_rows {8 7 8 6 s 8 7 8}
set shared_row {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 4 4 4 4 4 4 4 4 3 3 3 3 2 2 1 0
                d 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}

# unit geometry with its bottom-plate stub up: metal3 plate, top contact, shield, metal5 exit
set plate_y {-1.93 1.93}
set top_y {-1.535 0.075}
set shield_y {2.385 2.985}
set exit_y {-1.53 0.07}
set via_y -0.73

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

# a band given stub up, turned over on the N side
proc band {layer x0 x1 y side offsets} {
    rect $layer $x0 [expr {$y + $side * [lindex $offsets 0]}] $x1 [expr {$y + $side * [lindex $offsets 1]}]
}

proc via {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc column_x {column} { return [expr {$column * $::pitch_x}] }

# unit cell from the kit's generator
load cap_array_unit -quiet
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2.00 l 2.00}]

load cap_array -quiet
box values 0 0 0 0
set last [expr {$columns + 1}]
set right [column_x $last]
set ring_row [expr {[llength $bank_rows] * 2 + [llength $dac_rows]}]
proc row_y {side row} { return [expr {$side * ($row + 0.5) * $::pitch_y}] }

# zones beside the ring: DAC bottom-plate buses and the DAC line on the left, then the bank
# lines between vss shields on both sides
set bus_x {8 -3.0 7 -4.6}
set wire_end -6.2
set dac_x -8.0
set line_width 1.2
set shield_width 0.6
set gap 0.5
set edge [expr {$dac_x - $line_width / 2 - $gap}]
set shields {}
foreach index {0 1 2 3} {
    lappend shields $edge
    set line($index) [expr {$edge - $shield_width - $gap - $line_width / 2}]
    set edge [expr {$edge - $shield_width - 2 * $gap - $line_width}]
}
lappend shields $edge
set outer [expr {$edge - $shield_width}]
set exit_end [expr {$line(3) - 0.71}]

# getcell puts the lower left corner of the unit's fixed box (without its bottom contact) at the
# cursor, so that corner sits at a different height once the unit is turned over
foreach side {1 -1} side_name {p n} orient {270 90} unit_corner {-1.93 -0.47} {
    set top_y_end [expr {[row_y $side $ring_row] + $side * 1.9}]

    for {set row 0} {$row <= $ring_row} {incr row} {
        set y [row_y $side $row]
        set first 1
        set end $columns
        set kind ring
        if {$row < $ring_row} {
            set slot [expr {$row < 8 ? $row : ($row >= 16 ? 23 - $row : -1)}]
            if {$slot >= 0} {
                # Spare columns become dummies. An odd one goes left in one row of a capacitor
                # and right in the other, mirrored between the banks, so that every capacitor's
                # straps cross the same number of dummies on their way out.
                set kind bank
                set name [lindex $bank_rows $slot]
                set inner [expr {$row < 12}]
                set count [expr {$inner ? $bank_units / 2 : ($bank_units + 1) / 2}]
                set spare [expr {$columns - $count}]
                set left [expr {$inner == ([string index $name 0] eq "a") ? $spare / 2 : ($spare + 1) / 2}]
                set first [expr {1 + $left}]
                set end [expr {$first + $count - 1}]
            } else {
                set kind dac
                set bit [lindex $dac_rows [expr {$row - 8}]]
            }
        }

        # units, with every dummy's top plate tied to its own bottom plate
        for {set column 0} {$column <= $last} {incr column} {
            set x [column_x $column]
            set corner [expr {$y + $unit_corner}]
            box values [format %.3fum [expr {$x - 1.2}]] [format %.3fum $corner] \
                [format %.3fum [expr {$x - 1.2}]] [format %.3fum $corner]
            getcell cap_array_unit $orient
            if {$kind eq "ring" || $column < $first || $column > $end} {
                band m4 [expr {$x - 0.4}] [expr {$x + 0.4}] $y $side {0.075 1.43}
            }
        }

        # vss shield beyond the stubs, joined to the ring units
        band m4 -1.14 [expr {$right + 1.14}] $y $side $shield_y
        foreach x [list 0 $right] {
            band m4 [expr {$x - 1.14}] [expr {$x + 1.14}] $y $side {1.91 2.385}
        }
        if {$kind eq "ring"} {
            band m4 $outer [expr {$right - $outer}] $y $side $shield_y
            continue
        }

        # Top-plate strap, leaving through metal5 over the dummies. The via sits on the strap
        # between two units, because Magic splits a MIM contact that a via4 lands on.
        set x_first [column_x $first]
        set x_end [column_x $end]
        band m4 [expr {$x_first - 0.805}] [expr {$x_end + 0.805}] $y $side $top_y
        set via_at [expr {$y + $side * $via_y}]
        if {$kind eq "bank"} {
            set index [string index $name 1]
            if {[string index $name 0] eq "a"} {
                set x_via [expr {$x_first + $pitch_x / 2}]
                set x_line $line($index)
                set x_exit $exit_end
            } else {
                set x_via [expr {$x_end - $pitch_x / 2}]
                set x_line [expr {$right - $line($index)}]
                set x_exit [expr {$right - $exit_end}]
            }
            via via4 $x_via $via_at 1.18
            via via4 $x_line $via_at 1.18
            band m5 $x_exit [expr {$x_via + ($x_via > $x_exit ? 0.71 : -0.71)}] $y $side $exit_y
            continue
        }
        set x_via [expr {$x_first + $pitch_x / 2}]
        via via4 $x_via $via_at 1.18
        via via4 $dac_x $via_at 1.18
        band m5 [expr {$dac_x - 0.71}] [expr {$x_via + 0.71}] $y $side $exit_y

        # DAC bottom plates: one metal3 strip per bit and a metal2 wire out to the left. Wires
        # run past their end vias, which the via2 enclosure rules ask for.
        if {$bit ne "s"} {
            band m3 [expr {$x_first - 1.2}] [expr {$x_end + 1.2}] $y $side $plate_y
            set wire_y [expr {$y - $side * 0.74}]
            set wire_x [expr {[column_x 1] + $pitch_x / 2}]
            via via2 $wire_x $wire_y 0.28
            if {[dict exists $bus_x $bit]} {
                set x_bus [dict get $bus_x $bit]
                via via2 $x_bus $wire_y 0.28
                rect m2 [expr {$x_bus - 0.24}] [expr {$wire_y - 0.14}] \
                    [expr {$wire_x + 0.24}] [expr {$wire_y + 0.14}]
                lappend bus_rows($bit) $wire_y
            } else {
                rect m2 $wire_end [expr {$wire_y - 0.14}] [expr {$wire_x + 0.24}] [expr {$wire_y + 0.14}]
                pin b${side_name}$bit metal2 [expr {$wire_end + 0.2}] $wire_y
            }
            continue
        }

        # shared row: islands of the small bits, each joined by its own metal2 wire. Single
        # units take their via in the stub region, clear of the MIM.
        set wire_offset {1 1.36 0 0.94 d 0.52 2 0.1 3 -0.32 4 -0.74 5 -1.16}
        set column 1
        while {$column <= $columns} {
            set bit_name [lindex $shared_row [expr {$column - 1}]]
            set stop $column
            while {$stop < $columns && [lindex $shared_row $stop] eq $bit_name} { incr stop }
            set x0 [column_x $column]
            set x1 [column_x $stop]
            band m3 [expr {$x0 - 1.2}] [expr {$x1 + 1.2}] $y $side $plate_y
            set wire_y [expr {$y + $side * [dict get $wire_offset $bit_name]}]
            set via_x [expr {$stop > $column ? $x0 + $pitch_x / 2 : $x0}]
            via via2 $via_x $wire_y 0.28
            if {![info exists far($bit_name)] || $via_x > $far($bit_name)} { set far($bit_name) $via_x }
            set column [expr {$stop + 1}]
        }
        foreach bit_name [dict keys $wire_offset] {
            set wire_y [expr {$y + $side * [dict get $wire_offset $bit_name]}]
            rect m2 $wire_end [expr {$wire_y - 0.14}] [expr {$far($bit_name) + 0.24}] [expr {$wire_y + 0.14}]
            pin b${side_name}$bit_name metal2 [expr {$wire_end + 0.2}] $wire_y
        }
        array unset far
    }

    # DAC bottom-plate buses and line
    foreach {bit x_bus} $bus_x {
        set ends [lsort -real $bus_rows($bit)]
        rect m3 [expr {$x_bus - 0.4}] [expr {[lindex $ends 0] - 0.4}] \
            [expr {$x_bus + 0.4}] [expr {[lindex $ends end] + 0.4}]
        pin b${side_name}$bit metal3 $x_bus [lindex $ends 0]
        unset bus_rows($bit)
    }
    set dac_bottom [expr {[row_y $side 8] - $side * 1.8}]
    set dac_top [expr {[row_y $side 15] + $side * 0.6}]
    rect m4 [expr {$dac_x - $line_width / 2}] $dac_bottom [expr {$dac_x + $line_width / 2}] $dac_top
    pin dac$side_name metal4 $dac_x [expr {($dac_bottom + $dac_top) / 2}]

    # bank lines, each the full height of its side
    foreach index {0 1 2 3} {
        foreach bank {a b} x [list $line($index) [expr {$right - $line($index)}]] {
            rect m4 [expr {$x - $line_width / 2}] [expr {$side * 0.4}] [expr {$x + $line_width / 2}] $top_y_end
            pin t$bank$side_name$index metal4 $x [expr {$top_y_end - $side * 1.0}]
        }
    }
}

# vss: ring and bank plates, shields between the lines, and the centre shield
set bottom_y [row_y -1 $ring_row]
set top_y_ring [row_y 1 $ring_row]
foreach {from to} [list [row_y -1 7] [row_y 1 7] [row_y 1 16] $top_y_ring [row_y -1 16] $bottom_y] {
    rect m3 -1.2 [expr {min($from, $to) - 1.93}] [expr {$right + 1.2}] [expr {max($from, $to) + 1.93}]
}
foreach x [list 0 $right] {
    rect m3 [expr {$x - 1.2}] [expr {$bottom_y - 1.93}] [expr {$x + 1.2}] [expr {$top_y_ring + 1.93}]
}
foreach x $shields {
    rect m4 $x [expr {$bottom_y - 2.985}] [expr {$x - $shield_width}] [expr {$top_y_ring + 2.985}]
    rect m4 [expr {$right - $x}] [expr {$bottom_y - 2.985}] [expr {$right - $x + $shield_width}] \
        [expr {$top_y_ring + 2.985}]
}
rect m4 -1.14 -0.3 [expr {$right + 1.14}] 0.3
foreach x [list 0 $right] {
    rect m4 [expr {$x - 0.4}] -0.965 [expr {$x + 0.4}] 0.965
}
pin vss metal3 0 $bottom_y

file mkdir [file dirname $output]
gds write $output
quit -noprompt
