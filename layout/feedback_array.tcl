set root [file dirname [file dirname [file normalize [info script]]]]

# narrow (feedback_array) or wide (feedback_array_wide)
set string narrow
if {[info exists env(FEEDBACK_STRING)]} {
    set string $env(FEEDBACK_STRING)
}
eval [exec python3 $root/cells/feedback_gen.py --layout $string]

# each array keeps its cells in a folder of its own beside its GDS
set out $root/build/layout
file delete -force $out/$array $out/$array.gds
file mkdir $out/$array
cd $out/$array

# floorplan
set per_row 20
set row_space 1.8
set cap_space 3.0
set lane_pitch 1.2
set channel_margin 2.0
set spine_width 2.0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layer_box {layer} {
    select top cell
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# via stack between two metal levels
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $metals [expr {$level - 1}]] $x $y 0.5
        square [lindex $vias [expr {$level - 1}]] $x $y 0.3
    }
    square [lindex $metals [expr {$to - 1}]] $x $y 0.5
}

# device from the kit generator
load $array -silent
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos pmos w $finger_width l $gate_length nf $fingers \
    guard 0 topc 1 botc 0 conn_gates 1 diffcov 40 viasrc 0 viadrn 0 viagate 0 doports 0
set device [instance list celldef pmos]
select cell pmos
delete

load $device
set well [layer_box nwell]
set diffcont [layer_box pdiffc]
set gatecont [layer_box polycont]
set poly [layer_box poly]
set metal [layer_box metal1]

lassign $diffcont dx1 dy1 dx2 dy2
set strip_half [expr {0.08 + [lindex $metal 2] - $dx2}]
set strip_pitch [expr {($dx2 - $dx1 - 0.16) / $fingers}]
set first_strip [expr {$dx1 + 0.08}]
set bar_reach [lindex $metal 2]
set gate_y1 [lindex $gatecont 1]

# device rows: odd rows upside down, so that each pair of rows shares one
# bar, drains between rows 0 and 1, gate contacts between rows 1 and 2
if {$device_rows % 2 == 0} {
    puts stderr "$device_rows device rows: the script draws an odd number, so that the last row ends on a far bar"
    exit 1
}
set far_y2 [expr {min($dy1 - 0.22, [lindex $poly 1])}]
set far_y1 [expr {$far_y2 - 0.26}]
set row_y(0) 0
for {set row 1} {$row < $device_rows} {incr row} {
    if {$row % 2} {
        set step [expr {-($far_y1 + $far_y2)}]
    } else {
        set step [expr {2 * [lindex $poly 3] + 0.2}]
    }
    set row_y($row) [expr {$row_y([expr {$row - 1}]) - $step}]
}
set last_row [expr {$device_rows - 1}]
set strap_x1 [expr {$bar_reach + 0.2}]
set strap_x2 [expr {$strap_x1 + 0.26}]

# unit: device rows, N+ tie above the gate contacts of the top row, near
# and far bars
set tap_y1 [expr {[lindex $poly 3] + 0.14}]
set tap_y2 [expr {$tap_y1 + 0.36}]
set near_y1 $gate_y1
set near_y2 [expr {$tap_y2 - 0.05}]
set well_x1 [lindex $well 0]
set well_x2 [lindex $well 2]
set well_y1 [expr {$row_y($last_row) + [lindex $well 1]}]
set well_y2 [expr {$tap_y2 + 0.24}]

load $unit_cell -silent
box 0 0 0 0
for {set row 0} {$row < $device_rows} {incr row} {
    if {$row % 2} {
        getcell $device v child 0 0 parent 0 $row_y($row)um
    } else {
        getcell $device child 0 0 parent 0 $row_y($row)um
    }
}
paint_box nwell $well_x1 $well_y1 $well_x2 $well_y2
paint_box nsd -$bar_reach $tap_y1 $bar_reach $tap_y2
paint_box nsc [expr {-$bar_reach + 0.1}] [expr {$tap_y1 + 0.1}] [expr {$bar_reach - 0.1}] [expr {$tap_y2 - 0.1}]
paint_box metal1 -$bar_reach $near_y1 $bar_reach $near_y2
for {set row 0} {$row < $device_rows} {incr row} {
    set y $row_y($row)
    if {$row % 2} {
        # gate contacts of this row and the next share one near bar
        set next $row_y([expr {$row + 1}])
        paint_box metal1 -$bar_reach [expr {$next + $gate_y1}] $bar_reach [expr {$y - $gate_y1}]
        set sides [list [expr {$y - $gate_y1}] [expr {$y - $dy2}] [expr {$y - $dy1}] [expr {$y - $far_y2}]]
    } else {
        # the far bar stays below the gates, off the fingers
        if {$device_rows == 1} {
            paint_box metal1 -$bar_reach $far_y1 $bar_reach $far_y2
        } elseif {$row == $last_row} {
            paint_box metal1 -$bar_reach [expr {$y + $far_y1}] $strap_x2 [expr {$y + $far_y2}]
        } else {
            # shared with the row below, clear of the first strip, which
            # joins the two rows' near sides
            set inner [expr {$first_strip + $strip_pitch - $strip_half}]
            paint_box metal1 $inner [expr {$y + $far_y1}] $strap_x2 [expr {$y + $far_y2}]
            set below $row_y([expr {$row + 1}])
            paint_box metal1 [expr {$first_strip - $strip_half}] [expr {$below - $dy1}] \
                [expr {$first_strip + $strip_half}] [expr {$y + $dy1}]
        }
        set sides [list [expr {$y + $dy2}] [expr {$y + $gate_y1}] [expr {$y + $far_y2}] [expr {$y + $dy1}]]
    }
    lassign $sides even_y1 even_y2 odd_y1 odd_y2
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first_strip + $strip * $strip_pitch}]
        if {$strip % 2 == 0} {
            paint_box metal1 [expr {$x - $strip_half}] $even_y1 [expr {$x + $strip_half}] $even_y2
        } else {
            paint_box metal1 [expr {$x - $strip_half}] $odd_y1 [expr {$x + $strip_half}] $odd_y2
        }
    }
}

# far bars joined outside the well on the right, past the near bars' ends
if {$device_rows > 1} {
    paint_box metal1 $strap_x1 [expr {$row_y($last_row) + $far_y1}] $strap_x2 $far_y2
}
set far_y1 [expr {$row_y($last_row) + $far_y1}]
set far_y2 [expr {$row_y($last_row) + $far_y2}]

set drawn_x [snap [expr {$well_x2 - $well_x1}]]
set drawn_y [snap [expr {$well_y2 - $well_y1}]]
if {abs($drawn_x - $well_x) > 0.001 || abs($drawn_y - $well_y) > 0.001} {
    set prefix [expr {$string eq "wide" ? "WIDE_" : ""}]
    puts stderr "drawn well ${drawn_x} um by ${drawn_y} um, generator has ${well_x} um by ${well_y} um: set ${prefix}WELL_X_UM and ${prefix}WELL_Y_UM"
    exit 1
}

# units in rows, serpentine, all in one orientation
load $array -silent
set pitch_x [expr {$drawn_x + $row_space}]
set pitch_y [expr {$drawn_y + $row_space}]
for {set unit 0} {$unit < $units} {incr unit} {
    set row [expr {$unit / $per_row}]
    set column [expr {$unit % $per_row}]
    if {$row % 2} {
        set column [expr {$per_row - 1 - $column}]
    }
    set unit_x($unit) [snap [expr {$column * $pitch_x}]]
    set unit_y($unit) [snap [expr {-$row * $pitch_y}]]
    box values $unit_x($unit)um $unit_y($unit)um $unit_x($unit)um $unit_y($unit)um
    getcell $unit_cell child 0 0 parent $unit_x($unit)um $unit_y($unit)um
}

# string nodes: far bar of one unit to the near bar of the next
set link_half 0.15
set x0 $unit_x(0)
set y0 $unit_y(0)
paint_box metal1 [expr {$x0 - $bar_reach - 1.2}] [expr {$y0 + $near_y1}] [expr {$x0 - $bar_reach + 0.3}] [expr {$y0 + $near_y2}]
set node_x(0) [expr {$x0 - $bar_reach + 0.15}]
set node_y(0) [expr {$y0 + ($near_y1 + $near_y2) / 2}]
set route_x(0) [expr {$x0 - $bar_reach - 0.8}]
set route_y(0) $node_y(0)

for {set node 1} {$node < $units} {incr node} {
    set xa $unit_x([expr {$node - 1}])
    set ya $unit_y([expr {$node - 1}])
    set xb $unit_x($node)
    set yb $unit_y($node)
    if {$ya == $yb} {
        set way [expr {$xb > $xa ? 1 : -1}]
        set middle [expr {$xa + $way * $pitch_x / 2}]
        paint_box metal1 [expr {$xa + $way * $bar_reach}] [expr {$ya + $far_y1}] [expr {$middle + $way * $link_half}] [expr {$ya + $far_y2}]
        paint_box metal1 [expr {$middle - $link_half}] [expr {$ya + $far_y1}] [expr {$middle + $link_half}] [expr {$ya + $near_y2}]
        paint_box metal1 [expr {$middle - $way * $link_half}] [expr {$yb + $near_y1}] [expr {$xb - $way * $bar_reach}] [expr {$yb + $near_y2}]
        set node_x($node) $middle
        set node_y($node) [expr {$ya + ($far_y1 + $near_y2) / 2}]
        set route_x($node) $middle
        set route_y($node) {}
    } else {
        set edge [expr {$xa > 0 ? $bar_reach - $link_half : -$bar_reach + $link_half}]
        set x [expr {$xa + $edge}]
        paint_box metal1 [expr {$x - $link_half}] [expr {$ya + $far_y2}] [expr {$x + $link_half}] [expr {$yb + $near_y1}]
        set node_x($node) $x
        set node_y($node) [expr {($ya + $far_y2 + $yb + $near_y1) / 2}]
        set route_x($node) $x
        set route_y($node) [expr {$node_y($node) + 0.6}]
    }
}

# output end: a stub on the side where the last row runs on, which is empty
set last [expr {$units - 1}]
set way [expr {($last / $per_row) % 2 ? -1 : 1}]
set xl $unit_x($last)
set yl $unit_y($last)
paint_box metal1 [expr {$xl + $way * ($bar_reach + 1.2)}] [expr {$yl + $far_y1 - 0.24}] [expr {$xl + $way * ($bar_reach - 0.3)}] [expr {$yl + $far_y2}]
set node_x($units) [expr {$xl + $way * ($bar_reach - 0.15)}]
set node_y($units) [expr {$yl + ($far_y1 + $far_y2) / 2}]
set route_x($units) [expr {$xl + $way * ($bar_reach + 0.8)}]
set route_y($units) [expr {$yl + ($far_y1 + $far_y2) / 2 - 0.12}]

# substrate tie below the rows
set bottom [expr {-(($units - 1) / $per_row) * $pitch_y + $far_y1}]
set right [expr {($per_row - 1) * $pitch_x + $well_x2}]
set tie_y2 [expr {$bottom - 2.0}]
set tie_y1 [expr {$tie_y2 - 0.36}]
paint_box psd $well_x1 $tie_y1 $right $tie_y2
paint_box psc [expr {$well_x1 + 0.1}] [expr {$tie_y1 + 0.1}] [expr {$right - 0.1}] [expr {$tie_y2 - 0.1}]
paint_box metal1 [expr {$well_x1 + 0.05}] [expr {$tie_y1 + 0.05}] [expr {$right - 0.05}] [expr {$tie_y2 - 0.05}]
paint_box metal1 [expr {$well_x1 + 0.05}] [expr {$tie_y1 - 0.6}] [expr {$well_x1 + 0.65}] [expr {$tie_y2 - 0.05}]
set tie_x [expr {$well_x1 + 0.35}]
set tie_y [expr {$tie_y1 - 0.3}]

# capacitor column in string order, each near its tap's row
set count [llength $capacitors]
set lanes_right [expr {$well_x1 - $channel_margin}]
set spine_x2 [expr {$lanes_right - $count * $lane_pitch - $channel_margin}]
set spine_x1 [expr {$spine_x2 - $spine_width}]
set column_right [expr {$spine_x1 - $channel_margin}]

set ordered [lsort -dictionary -index 2 $capacitors]
set ceiling [expr {$well_y2 + $cap_space}]
set slot 0
# a capacitor larger than MIM.g allows comes as equal pieces, stacked here
foreach capacitor $ordered {
    lassign $capacitor name top bottom side parts part_length
    set pieces($name) $parts
    set piece($name) $part_length
    set tap [string range $bottom 1 end]
    set plate [expr {$pieces($name) * ($piece($name) + 1.2 + $cap_space) - $cap_space}]
    set centre [expr {min($node_y($tap), $ceiling - $plate / 2)}]
    set cap_y($name) [snap $centre]
    set ceiling [expr {$centre - $plate / 2 - $cap_space}]
    set cap_slot($name) $slot
    incr slot
}

set spine_bottom [expr {$route_y($units) - 1.0}]
set spine_top $spine_bottom
set levels {}
foreach capacitor $ordered {
    lassign $capacitor name top bottom side
    set tap [string range $bottom 1 end]
    set plate [expr {$side + 1.2}]
    set cx [snap [expr {$column_right - $plate / 2}]]
    set cy $cap_y($name)
    set corner_x [snap [expr {$cx - $plate / 2}]]
    set length $piece($name)
    set pitch [expr {$length + 1.2 + $cap_space}]
    set centres {}
    for {set part 0} {$part < $pieces($name)} {incr part} {
        set y [snap [expr {$cy + (($pieces($name) - 1) / 2.0 - $part) * $pitch}]]
        lappend centres $y
        set corner_y [snap [expr {$y - ($length + 1.2) / 2}]]
        box values ${corner_x}um ${corner_y}um ${corner_x}um ${corner_y}um
        set instance [expr {$pieces($name) > 1 ? "${name}_$part" : $name}]

        # the generator clamps a side to 30 um by default, and MIM.g limits
        # the area, not the side
        magic::gencell sg13g2::cap_cmim $instance w $side l $length wmax $side lmax $side doports 0

        # top plate to the spine
        paint_box metal6 $cx [expr {$y - 1.0}] $spine_x2 [expr {$y + 1.0}]
    }

    # bottom plate to its tap
    set lane [expr {$lanes_right - ($cap_slot($name) + 0.5) * $lane_pitch}]
    if {$route_y($tap) eq {}} {
        set route_y($tap) [expr {$node_y($tap) + $cap_slot($name) - 1.5}]
    }
    set level $route_y($tap)
    lappend levels $level
    stack $route_x($tap) $level 1 3
    paint_box metal3 $route_x($tap) [expr {$level - 0.2}] $lane [expr {$level + 0.2}]
    stack $lane $level 3 4
    foreach y $centres {
        paint_box metal4 [expr {$lane - 0.2}] $level [expr {$lane + 0.2}] $y
        stack $lane $y 4 5
        paint_box metal5 $lane [expr {$y - 0.25}] [expr {$cx + $plate / 2 - 0.1}] [expr {$y + 0.25}]
    }
    set spine_bottom [expr {min($spine_bottom, [lindex $centres end] - ($length + 1.2) / 2 - $cap_space)}]
    set spine_top [expr {max($spine_top, [lindex $centres 0] + 1.0)}]
}

# spine down to the output end of the string
set spine_x [expr {($spine_x1 + $spine_x2) / 2}]
lappend levels [expr {$spine_bottom + 1.0}]
set levels [lsort -real $levels]
foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
    if {$upper - $lower < 1.0} {
        puts stderr "two metal3 routes to the capacitors run [expr {$upper - $lower}] um apart: move a tap or the floorplan"
        exit 1
    }
}
paint_box metal6 $spine_x1 $spine_bottom $spine_x2 $spine_top
square metal6 $spine_x [expr {$spine_bottom + 1.0}] 2.0
# magic cuts TopVia1 0.1 um inside its via5 box
square via5 $spine_x [expr {$spine_bottom + 1.0}] 0.62
square metal5 $spine_x [expr {$spine_bottom + 1.0}] 1.0
stack $spine_x [expr {$spine_bottom + 1.0}] 3 5
paint_box metal3 $spine_x [expr {$spine_bottom + 0.8}] $route_x($units) [expr {$spine_bottom + 1.2}]
paint_box metal3 [expr {$route_x($units) - 0.2}] [expr {$spine_bottom + 0.8}] [expr {$route_x($units) + 0.2}] $route_y($units)
stack $route_x($units) $route_y($units) 1 3

# string nodes as ports
for {set node 0} {$node <= $units} {incr node} {
    set x [snap $node_x($node)]
    set y [snap $node_y($node)]
    box values ${x}um ${y}um ${x}um ${y}um
    label s$node c metal1
    port make [expr {$node + 1}]
}
set x [snap $tie_x]
set y [snap $tie_y]
box values ${x}um ${y}um ${x}um ${y}um
label vss c metal1
port make [expr {$units + 2}]

cellname delete (UNNAMED)
select top cell
writeall force
gds write $out/$array

# magic reports contacts it could not cut as feedback, not as errors
if {[feedback count] > 0} {
    for {set entry 1} {$entry <= [feedback count]} {incr entry} {
        feedback find $entry
        puts stderr "[feedback why] at [box values]"
    }
    file delete $out/$array.gds
    exit 1
}
quit -noprompt
