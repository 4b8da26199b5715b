# caparray: MDAC capacitor array

# Units: cap_cmim, 9 x 9 um (123 fF), from the kit's generator
set unit [magic::gencell_makecell sg13g2::cap_cmim w 9 l 9]
load caparray
box values 0 0 0 0

# Pitch: 2 um between bottom plates, where 0.6 um would do (M5.f), because
# a neighbour's top plate adds 0.075 fF to a unit at 0.6 um and 0.036 fF at 2 um
set pitch 12.2
set half 5.1
set gap [expr {$pitch - 2 * $half}]

# Channel between core columns 2 and 3 holds the two summing-node spines.
# At 22.6 um between top plates the TM1 islands that cross under the spines
# end 3 um from any bottom plate, so they load no unit more than another
set channel 22.6

# A second channel, 8 um between bottom plates, splits rows 2 and 3, so every
# core unit has one neighbour of its own side, one of the other side, and
# vss on its two other sides
set row_gap 8.0
set col2 [expr {-$channel / 2.0 - 4.3}]
foreach col {0 1 2 3 4 5} x [list [expr {$col2 - 2 * $pitch}] [expr {$col2 - $pitch}] $col2 \
        [expr {-$col2}] [expr {-$col2 + $pitch}] [expr {-$col2 + 2 * $pitch}]] {
    set xc($col) $x
}
foreach row {0 1 2} {
    set yc($row) [expr {-$row_gap / 2.0 - $half - (2 - $row) * $pitch}]
    set yc([expr {5 - $row}]) [expr {-$yc($row)}]
}
set edge_x [expr {$xc(5) + $half}]
set edge_y [expr {$yc(5) + $half}]

# Core: common centroid, and a half-turn maps every p unit onto its n unit
#   row 4: p p | n n
#   row 3: n n | p p
#   row 2: n n | p p
#   row 1: p p | n n
# p1..p4 and p5..p8 each have their centroid at the centre, and each
# consecutive pair cancels a gradient across the array
set place_p {1 {1 1} 2 {3 4} 3 {4 2} 4 {2 3} 5 {1 2} 6 {3 3} 7 {4 1} 8 {2 4}}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name x y} {
    global unit half
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x - $half}]um [expr {$y - $half}]um
    getcell $unit
    identify $name
}

# Place the 16 core units, each its own device
foreach {index rc} $place_p {
    lassign $rc row col
    set unit_at($row,$col) p$index
    set unit_at([expr {5 - $row}],[expr {5 - $col}]) n$index
}
for {set row 1} {$row <= 4} {incr row} {
    for {set col 1} {$col <= 4} {incr col} {
        place xc$unit_at($row,$col) $xc($col) $yc($row)
    }
}

# Place the dummy ring
set dummy 0
foreach {row col} {0 0 0 1 0 2 0 3 0 4 0 5 1 5 2 5 3 5 4 5 5 5 5 4 5 3 5 2 5 1 5 0 4 0 3 0 2 0 1 0} {
    incr dummy
    place xcd$dummy $xc($col) $yc($row)
}
puts "caparray: placed 16 units and $dummy dummies"

# Join the dummy bottom plates into one M5 ring, top plates by TM1 bridges
foreach row {0 5} {
    rect m5 $xc(0) [expr {$yc($row) - $half}] $xc(5) [expr {$yc($row) + $half}]
    rect m6 $xc(0) [expr {$yc($row) - 2}] $xc(5) [expr {$yc($row) + 2}]
}
foreach col {0 5} {
    rect m5 [expr {$xc($col) - $half}] $yc(0) [expr {$xc($col) + $half}] $yc(5)
    rect m6 [expr {$xc($col) - 2}] $yc(0) [expr {$xc($col) + 2}] $yc(5)
}

# Floor the channels with M5 on vss, so that the units beside it see what
# the units beside a dummy see, and the wires under it are shielded
rect m5 [expr {$xc(2) + $half + $gap}] $yc(0) [expr {$xc(3) - $half - $gap}] $yc(5)
rect m5 $xc(0) [expr {$yc(2) + $half + $gap}] $xc(5) [expr {$yc(3) - $half - $gap}]

# Tie the dummy top plates to the ring in the channel, far from any MIM
foreach row {0 5} {
    rect via5 -0.5 [expr {$yc($row) - 0.5}] 0.5 [expr {$yc($row) + 0.5}]
}

# Top-plate contacts: a TM2 pad over every core unit
for {set row 1} {$row <= 4} {incr row} {
    for {set col 1} {$col <= 4} {incr col} {
        rect via6 [expr {$xc($col) - 3}] [expr {$yc($row) - 3}] [expr {$xc($col) + 3}] [expr {$yc($row) + 3}]
    }
}

# Draw the p side; the n side is the same turned half a turn
proc half_turn {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
}

# Every core unit gets exactly three TM2 straps across the edge of its
# bottom plate (east, west, and north or south), joined or not, because each
# crossing adds to that unit's capacitance alone
set strap 1.2
set spine_left -3.5
set spine_right -1.1
set stub_end 5.6

# Spine of topp: TM2 from row 1 to the top edge
half_turn m7 $spine_left [expr {$yc(1) - $strap}] $spine_right $edge_y

# Outer pairs (rows 1 and 4): straps from over the dummy column to the spine,
# and a strap out over the dummy row
foreach row {1 4} out {0 5} {
    half_turn m7 [expr {$xc(0) + 3}] [expr {$yc($row) - $strap}] $spine_right [expr {$yc($row) + $strap}]
    foreach col {1 2} {
        set y_out [expr {$out == 0 ? $yc(0) + 3 : $yc(5) - 3}]
        half_turn m7 [expr {$xc($col) - $strap}] [expr {min($yc($row), $y_out)}] \
            [expr {$xc($col) + $strap}] [expr {max($yc($row), $y_out)}]
    }
}

# Centre pairs (rows 2 and 3, columns 3 and 4): a ring of straps across the
# row channel, the west ends stopped short of the other spine and the east
# ends over the dummies
foreach row {2 3} {
    half_turn m7 $stub_end [expr {$yc($row) - $strap}] [expr {$xc(5) - 3}] [expr {$yc($row) + $strap}]
}
foreach col {3 4} {
    half_turn m7 [expr {$xc($col) - $strap}] $yc(2) [expr {$xc($col) + $strap}] $yc(3)
}

# Take the centre pairs under the other spine on a TM1 island (row 3)
set island_right [expr {$stub_end + 1.9}]
half_turn m6 $spine_left [expr {$yc(3) - $strap}] $island_right [expr {$yc(3) + $strap}]
half_turn via6 [expr {$spine_left + 0.25}] [expr {$yc(3) - 0.95}] [expr {$spine_right - 0.25}] [expr {$yc(3) + 0.95}]
half_turn via6 $stub_end [expr {$yc(3) - 0.95}] $island_right [expr {$yc(3) + 0.95}]
puts "caparray: summing nodes wired"

# Ports in the schematic's order
set order {topp topn botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8
    botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 vss}
proc port_label {name layer} {
    global order
    label $name c $layer
    select clear
    select area label
    port make [expr {[lsearch -exact $order $name] + 1}]
}

# Bottom plates: Via4 under each unit and M4 out across one gap, west into
# the dummy column (column 1) or east under the channel floor (column 2), then
# under vss metal to the edge; columns 3 and 4 are the half-turn of 2 and 1
set wire 0.5
set rise 3.5
proc wire_shape {row col} {
    global xc yc edge_x edge_y rise wire
    set w [expr {$wire / 2.0}]
    set y [expr {$yc($row) + $rise}]
    set shapes [list [list via4 [expr {$xc($col) - $w}] [expr {$y - $w}] [expr {$xc($col) + $w}] [expr {$y + $w}]]]
    if {$col == 1} {
        lappend shapes [list m4 [expr {-$edge_x}] [expr {$y - $w}] [expr {$xc($col) + $w}] [expr {$y + $w}]]
        return [list $shapes [list [expr {-$edge_x}] [expr {$y - $w}] [expr {-$edge_x + $wire}] [expr {$y + $w}]]]
    }

    # Inner rows take the tracks farther from the units, so no wires cross
    set track [expr {$row == 1 || $row == 4 ? -4.5 : -1.5}]
    lappend shapes [list m4 [expr {$xc($col) - $w}] [expr {$y - $w}] [expr {$track + $w}] [expr {$y + $w}]]
    if {$row <= 2} {
        lappend shapes [list m4 [expr {$track - $w}] [expr {-$edge_y}] [expr {$track + $w}] [expr {$y + $w}]]
        return [list $shapes [list [expr {$track - $w}] [expr {-$edge_y}] [expr {$track + $w}] [expr {-$edge_y + $wire}]]]
    }
    lappend shapes [list m4 [expr {$track - $w}] [expr {$y - $w}] [expr {$track + $w}] $edge_y]
    return [list $shapes [list [expr {$track - $w}] [expr {$edge_y - $wire}] [expr {$track + $w}] $edge_y]]
}
proc bottom_wire {name shapes end turn} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$turn} {
            rect $layer [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]
        } else {
            rect $layer $x1 $y1 $x2 $y2
        }
    }
    lassign $end x1 y1 x2 y2
    if {$turn} {
        lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    port_label $name m4
}
for {set row 1} {$row <= 4} {incr row} {
    foreach col {1 2} {
        lassign [wire_shape $row $col] shapes end
        set near [string map {p botp n botn} $unit_at($row,$col)]
        set far [string map {p botp n botn} $unit_at([expr {5 - $row}],[expr {5 - $col}])]
        bottom_wire $near $shapes $end 0
        bottom_wire $far $shapes $end 1
    }
}
puts "caparray: bottom plates wired"

# Label the summing nodes at the spine ends and vss on the ring
box values ${spine_left}um [expr {$edge_y - 1}]um ${spine_right}um ${edge_y}um
port_label topp m7
box values [expr {-$spine_right}]um [expr {-$edge_y}]um [expr {-$spine_left}]um [expr {-$edge_y + 1}]um
port_label topn m7
box values [expr {-$edge_x}]um [expr {-$edge_y}]um [expr {-$edge_x + 1}]um [expr {-$edge_y + 1}]um
port_label vss m5

# Write the GDS
file mkdir build/layout
select top cell
gds write build/layout/caparray.gds
puts "caparray: wrote build/layout/caparray.gds"
quit -noprompt
