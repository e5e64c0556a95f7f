# unit-capacitor array of the stage: 2 x 9 active cap_cmim units and 27 dummies, with its probe cell
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl

set out build/layout
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# tile pitch: a plate, a shield line and a finger in each row gap, at TopMetal1 width and space
set pitch_x 13.86
set pitch_y 20.16
set half_mim 4.54
set half_contact 4.34
set plate_x 5.14
set plate_y 5.84
set plate_space 0.65
set ring_in 5.98
set ring_out 7.62
set line_out 7.88
set finger 0.82
set strip_x1 2.70
set strip_x2 4.34
# track offsets of rows 0 to 2: a track that passes under other units keeps farthest from the
# strips, where the Metal5 gaps around the plates would let it see a summing node
set tracks {1.6 -0.7 -3.0}
set track_hole 0.85

# columns -1 and 7 and rows -1 and 3 are the dummy ring, column 3 the dummies at the centre
set columns {-1 0 1 2 3 4 5 6 7}
set rows {-1 0 1 2 3}

# each P unit and its N partner sit point-symmetric about the centre tile (3,1), so both sides
# and every pair share one centroid, and the feedback units flank the centre
array set unit {
    0,0 BPP1  4,2 BPP2  1,1 BPP3  5,0 BPP4  6,1 BPP5  0,2 BPP6  4,0 BPP7  5,2 BPP8  2,1 BPPF
    6,2 BPN1  2,0 BPN2  5,1 BPN3  1,2 BPN4  0,1 BPN5  6,0 BPN6  2,2 BPN7  1,0 BPN8  4,1 BPNF
}

# summing-node fingers in the row gaps, above rows -1 to 2: SUMP, SUMN, SUMP, SUMN
set gap_net {P N P N}

# outline, bus channels and TopMetal2 gaps (wider TopMetal2 needs slits, Slt.c, and 5 um space, TM2.bR)
set centre_x [expr {3 * $pitch_x}]
set west_end [expr {-$pitch_x - $line_out}]
set inner_x2 [expr {$west_end - 1.64}]
set inner_x1 [expr {$inner_x2 - 1.9}]
set bus_x2 [expr {$inner_x1 - 1.64}]
set bus_x1 [expr {$bus_x2 - 2.0}]
set outer_x2 [expr {$bus_x1 - 1.64}]
set outer_x1 [expr {$outer_x2 - 1.9}]
set left $outer_x1
set right [expr {2 * $centre_x - $left}]
set bottom [expr {-$pitch_y - $ring_out - 2.0}]
set top [expr {3 * $pitch_y + $ring_out + 5.0}]
set bus_top [expr {$top - 3.0}]
set tm2_gaps {6.93 34.65 62.37}

proc mirror {x} {
    global centre_x
    return [expr {2 * $centre_x - $x}]
}

proc gap_y {index} {
    global pitch_y
    return [expr {($index - 0.5) * $pitch_y}]
}

proc draw_array {} {
    global pitch_x pitch_y half_mim half_contact plate_x plate_y plate_space ring_in ring_out line_out
    global finger strip_x1 strip_x2 tracks track_hole columns rows unit gap_net centre_x west_end
    global inner_x1 inner_x2 bus_x1 bus_x2 outer_x1 outer_x2 left right bottom top bus_top tm2_gaps

    # Metal1 to Metal3 in one strip a row, split under the fingers where Metal5 covers, 0.6 um apart (M1.f)
    foreach row $rows {
        set y1 [expr {($row - 0.5) * $pitch_y + 0.3}]
        set y2 [expr {($row + 0.5) * $pitch_y - 0.3}]
        if {$row == -1} { set y1 $bottom }
        if {$row == 3} { set y2 $top }
        foreach layer {metal1 metal2 metal3} {
            rect $layer $left $y1 $right $y2
        }
    }

    # Metal4 in one strip a column, with the bottom-plate tracks in slots
    set x1 $left
    foreach column $columns {
        set x2 [expr {($column + 0.5) * $pitch_x - 0.3}]
        if {$column == 7} { set x2 $right }
        rect metal4 $x1 $bottom $x2 $top
        set x1 [expr {$x2 + 0.6}]
    }
    foreach key [array names unit] {
        lassign [split $key ,] column row
        set cx [expr {$column * $pitch_x + [lindex $tracks $row]}]
        set track_top [expr {$row * $pitch_y - 5.33}]
        hole metal4 [expr {$cx - $track_hole}] $bottom [expr {$cx + $track_hole}] [expr {$track_top + 0.6}]
        rect metal4 [expr {$cx - 0.25}] $bottom [expr {$cx + 0.25}] $track_top
    }

    # Metal4 shield strips between the tracks, tied to Metal3 and Metal5 at the exit too
    foreach column {0 1 2 4 5 6} {
        foreach offset {-1.85 0.45} {
            set cx [expr {$column * $pitch_x + $offset}]
            rect via3 [expr {$cx - 0.2}] [expr {$bottom + 0.3}] [expr {$cx + 0.2}] [expr {$bottom + 0.7}]
            rect via4 [expr {$cx - 0.2}] [expr {$bottom + 1.0}] [expr {$cx + 0.2}] [expr {$bottom + 1.4}]
        }
    }

    # Metal5 shield plane
    rect metal5 $left $bottom $right $top

    foreach column $columns {
        foreach row $rows {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set active [info exists unit($column,$row)]

            # bottom plate in its own hole of the Metal5 shield, the same for dummies
            hole metal5 [expr {$x - $plate_x - $plate_space}] [expr {$y - $plate_y - $plate_space}] \
                [expr {$x + $plate_x + $plate_space}] [expr {$y + $plate_y + $plate_space}]
            rect metal5 [expr {$x - $plate_x}] [expr {$y - $plate_y}] [expr {$x + $plate_x}] [expr {$y + $plate_y}]

            # via to this row's track, or to the shield below a dummy, kept 0.81 um off the cap (MIM.i)
            if {$active} {
                set cx [expr {$x + [lindex $tracks $row]}]
            } else {
                set cx [expr {$x + 3.52}]
            }
            rect via4 [expr {$cx - 0.2}] [expr {$y - 5.78}] [expr {$cx + 0.2}] [expr {$y - 5.38}]

            rect mimcap [expr {$x - $half_mim}] [expr {$y - $half_mim}] [expr {$x + $half_mim}] [expr {$y + $half_mim}]
            rect mimcc [expr {$x - $half_contact}] [expr {$y - $half_contact}] \
                [expr {$x + $half_contact}] [expr {$y + $half_contact}]

            # TopMetal1 ring: shield lines above and below every tile and one beside it
            set ring_x1 [expr {$x - $pitch_x / 2}]
            set ring_x2 [expr {$x + $pitch_x / 2}]
            if {$column == -1} { set ring_x1 $inner_x1 }
            if {$column == 7} { set ring_x2 [mirror $inner_x1] }
            rect metal6 $ring_x1 [expr {$y + $ring_in}] $ring_x2 [expr {$y + $ring_out}]
            rect metal6 $ring_x1 [expr {$y - $ring_out}] $ring_x2 [expr {$y - $ring_in}]
            rect metal6 [expr {$x + $ring_in}] [expr {$y - $ring_out}] [expr {$x + $line_out}] [expr {$y + $ring_out}]
            if {$column == -1} {
                rect metal6 [expr {$x - $line_out}] [expr {$y - $ring_out}] [expr {$x - $ring_in}] [expr {$y + $ring_out}]
            }

            # shield vias beside every tile: Metal1 up to TopMetal1
            set vx [expr {$x + 6.2}]
            rect via1 [expr {$vx - 0.2}] [expr {$y - 3.2}] [expr {$vx + 0.2}] [expr {$y - 2.8}]
            rect via2 [expr {$vx - 0.2}] [expr {$y - 2.2}] [expr {$vx + 0.2}] [expr {$y - 1.8}]
            rect via3 [expr {$vx - 0.2}] [expr {$y - 1.2}] [expr {$vx + 0.2}] [expr {$y - 0.8}]
            rect via4 [expr {$vx - 0.2}] [expr {$y - 0.2}] [expr {$vx + 0.2}] [expr {$y + 0.2}]
            rect via5 [expr {$x + 6.62}] [expr {$y + 1.0}] [expr {$x + 7.24}] [expr {$y + 1.62}]
        }
    }

    # top plates: a strip through the ring to the own side's finger, or into the ring for a dummy
    foreach column $columns {
        foreach row $rows {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set sx1 [expr {$x + $strip_x1}]
            set sx2 [expr {$x + $strip_x2}]
            if {![info exists unit($column,$row)]} {
                rect metal6 $sx1 [expr {$y + $half_contact}] $sx2 [expr {$y + $ring_in}]
                continue
            }
            set side [string index $unit($column,$row) 2]
            if {[lindex $gap_net [expr {$row + 1}]] eq $side} {
                hole metal6 [expr {$sx1 - 1.64}] [expr {$y + $ring_in}] [expr {$x + $ring_in}] [expr {$y + $ring_out}]
                rect metal6 $sx1 [expr {$y + $half_contact}] $sx2 [expr {$y + $pitch_y / 2 - $finger}]
            } else {
                hole metal6 [expr {$sx1 - 1.64}] [expr {$y - $ring_out}] [expr {$x + $ring_in}] [expr {$y - $ring_in}]
                rect metal6 $sx1 [expr {$y - $pitch_y / 2 + $finger}] $sx2 [expr {$y - $half_contact}]
            }
        }
    }

    # summing-node buses in shielded channels at the west (SUMN) and east (SUMP) edges, both leaving north;
    # they end 3 um inside the outline, so a line along it passes over and under the planes only
    set bus_bottom [expr {[gap_y 0] - $finger}]
    foreach {x1 x2} [list $outer_x1 $outer_x2 $inner_x1 $inner_x2] {
        rect metal6 $x1 $bottom $x2 $top
        rect metal6 [mirror $x2] $bottom [mirror $x1] $top
    }
    rect metal6 $bus_x1 $bus_bottom $bus_x2 $bus_top
    rect metal6 [mirror $bus_x2] $bus_bottom [mirror $bus_x1] $bus_top

    # fingers: each joins its bus through a gap in the inner shield line and stops short of the other
    foreach index {0 1 2 3} {
        set y [gap_y $index]
        if {[lindex $gap_net $index] eq "P"} {
            hole metal6 [mirror $inner_x1] [expr {$y - $finger - 1.64}] [mirror $inner_x2] [expr {$y + $finger + 1.64}]
            rect metal6 $west_end [expr {$y - $finger}] [mirror $bus_x1] [expr {$y + $finger}]
        } else {
            hole metal6 $inner_x1 [expr {$y - $finger - 1.64}] $inner_x2 [expr {$y + $finger + 1.64}]
            rect metal6 $bus_x1 [expr {$y - $finger}] [mirror $west_end] [expr {$y + $finger}]
        }
    }

    # TopMetal2 plane in strips over the shield lines, tied down on the lines under each strip
    set edges [list $left]
    foreach offset [lsort -real -decreasing $tm2_gaps] {
        lappend edges [expr {$centre_x - $offset - 2.5}] [expr {$centre_x - $offset + 2.5}]
    }
    foreach offset [lsort -real $tm2_gaps] {
        lappend edges [expr {$centre_x + $offset - 2.5}] [expr {$centre_x + $offset + 2.5}]
    }
    lappend edges $right
    foreach {x1 x2} $edges {
        rect metal7 $x1 $bottom $x2 $top
    }
    foreach row $rows {
        set y [expr {$row * $pitch_y}]
        foreach column {-1 1 4 6} {
            set lx [expr {$column * $pitch_x + ($ring_in + $line_out) / 2}]
            rect via6 [expr {$lx - 0.95}] [expr {$y + 2.5}] [expr {$lx + 0.95}] [expr {$y + 4.4}]
        }
        rect via6 [expr {$centre_x - 0.95}] [expr {$y - 0.95}] [expr {$centre_x + 0.95}] [expr {$y + 0.95}]
        foreach {x1 x2} [list $outer_x1 $outer_x2 $inner_x1 $inner_x2] {
            foreach lx [list [expr {($x1 + $x2) / 2}] [mirror [expr {($x1 + $x2) / 2}]]] {
                rect via6 [expr {$lx - 0.95}] [expr {$y + 2.5}] [expr {$lx + 0.95}] [expr {$y + 4.4}]
            }
        }
    }

    array_ports
}

# ports: summing nodes at the top of their channels, bottom plates at the track ends
proc array_ports {} {
    global pitch_x tracks unit bus_x1 bus_x2 left bottom top bus_top
    set boxes [list SUMN metal6 $bus_x1 [expr {$bus_top - 2.0}] $bus_x2 $bus_top \
        SUMP metal6 [mirror $bus_x2] [expr {$bus_top - 2.0}] [mirror $bus_x1] $bus_top]
    foreach key [lsort [array names unit]] {
        lassign [split $key ,] column row
        set cx [expr {$column * $pitch_x + [lindex $tracks $row]}]
        lappend boxes $unit($key) metal4 [expr {$cx - 0.25}] $bottom [expr {$cx + 0.25}] [expr {$bottom + 0.5}]
    }
    lappend boxes SHIELD metal7 $left [expr {$top - 2.0}] [expr {$left + 2.0}] $top
    foreach {name layer x1 y1 x2 y2} $boxes {
        rect $layer $x1 $y1 $x2 $y2
        pin $name $layer $x1 $y1 $x2 $y2
    }
}

load array
box 0 0 0 0
draw_array
select top cell
puts "array bbox [box values]"
drc catchup
foreach {why boxes} [drc listall why] { puts "magic drc: $why ([llength $boxes])" }

# probe cell: the array with lines that a chip-level route could run beside it, one net each;
# no route can cross it, because the array fills every metal over its whole outline
set probe_lines {
    metal1 0.5 0.6 M1
    metal2 0.5 0.6 M2
    metal3 0.5 0.6 M3
    metal4 0.5 0.6 M4
    metal5 0.5 0.6 M5
    metal6 1.64 1.64 TM1
    metal7 2.0 5.0 TM2
}
load array_probe
box 0 0 0 0
getcell array child 0 0 parent 0 0

# the array's ports again, on the probe's own shapes
array_ports
set probe_ports {}
foreach {layer width space name} $probe_lines {
    set near_left [expr {$left - $space - $width}]
    set near_right [expr {$right + $space + $width}]
    set near_bottom [expr {$bottom - $space - $width}]
    set near_top [expr {$top + $space + $width}]
    rect $layer $near_left $bottom [expr {$left - $space}] $top
    pin ${name}_WEST $layer $near_left $bottom [expr {$left - $space}] [expr {$bottom + $width}]
    rect $layer [expr {$right + $space}] $bottom $near_right $top
    pin ${name}_EAST $layer [expr {$right + $space}] $bottom $near_right [expr {$bottom + $width}]
    lappend probe_ports ${name}_WEST ${name}_EAST

    # the summing nodes leave north on TopMetal1 and the bottom plates south on Metal4
    if {$name eq "TM1"} {
        set x1 [expr {$inner_x2 + 1.64}]
        set x2 [mirror $x1]
    } else {
        set x1 $left
        set x2 $right
    }
    rect $layer $x1 [expr {$top + $space}] $x2 $near_top
    pin ${name}_NORTH $layer $x1 [expr {$top + $space}] [expr {$x1 + $width}] $near_top
    lappend probe_ports ${name}_NORTH
    if {$name ne "M4"} {
        rect $layer $left $near_bottom $right [expr {$bottom - $space}]
        pin ${name}_SOUTH $layer $left $near_bottom [expr {$left + $width}] [expr {$bottom - $space}]
        lappend probe_ports ${name}_SOUTH
    }
}
select top cell
drc catchup
foreach {why boxes} [drc listall why] { puts "magic drc probe: $why ([llength $boxes])" }

cd $out

# the probe's schematic and its bench fragments, written here so they follow the drawn lines
set array_ports {SUMP SUMN BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPP8 BPPF BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 BPN8 BPNF SHIELD}
set handle [open array_probe.spice w]
puts $handle "* generated by layout/array.tcl: the probe cell, the array with the lines drawn beside it"
puts $handle ".subckt array_probe $array_ports $probe_ports"
puts $handle "xarr $array_ports array"
puts $handle ".ends"
close $handle
set handle [open array_probe_lines.spice w]
puts $handle "* generated by layout/array.tcl: the probe cell with each line on its own source"
puts $handle "xprobe [string tolower [concat $array_ports $probe_ports]] array_probe"
foreach port $probe_ports {
    puts $handle "v[string tolower $port] [string tolower $port] 0 dc 0 ac 0"
}
close $handle
set handle [open array_probe_sources.spice w]
puts $handle "* generated by layout/array.tcl: the probe's line sources, for a control block"
puts $handle "set lines = ( [string tolower [lmap port $probe_ports {string cat v $port}]] )"
close $handle
save array
save array_probe
gds write array_probe
load array
gds write array

# extract the written GDS as the sign-off does, so tests can check the device names that benches probe
cellname rename array array_drawn
gds read array.gds
load array
extract all
ext2spice lvs
ext2spice -o array_magic.spice
quit -noprompt
