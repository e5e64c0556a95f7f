# unit-capacitor array of the stage: 2 x 9 active cap_cmim units in a ring of 22 dummies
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

# tile pitch, cap size and the TopMetal1 finger beside every tile
set pitch_x 13.72
set pitch_y 13.7
set half_mim 4.54
set half_contact 4.34
set half_plate 5.14
set plate_south 5.84
set plate_space 0.65
set finger_x1 6.04
set finger_x2 7.68
set line_y1 5.98
set line_y2 7.62
set tracks {-2.2 0.0 2.2}

# columns -1 and 6 and rows -1 and 3 are the dummy ring
set columns {-1 0 1 2 3 4 5 6}
set rows {-1 0 1 2 3}

# each P unit and its N partner sit point-symmetric about the array centre
array set unit {
    0,2 BPP1  2,2 BPP2  4,2 BPP3  4,1 BPP4  4,0 BPP5  2,0 BPP6  0,0 BPP7  0,1 BPP8  2,1 BPPF
    5,0 BPN1  3,0 BPN2  1,0 BPN3  1,1 BPN4  1,2 BPN5  3,2 BPN6  5,2 BPN7  5,1 BPN8  3,1 BPNF
}

load array
box 0 0 0 0

set left -21.0
set right 92.0
set bottom -28.0
set top 55.0
set track_end -29.0
set track_top [expr {3 * $pitch_y + $pitch_y / 2}]

# shield planes on Metal4 and Metal5
foreach layer {metal4 metal5} {
    rect $layer $left $bottom $right $top
}

# Metal1 to Metal3 under the ring in strips of one row, because wider metal needs slits (Slt.c)
foreach row $rows {
    set y [expr {$row * $pitch_y}]
    foreach layer {metal1 metal2 metal3} {
        rect $layer $left [expr {$y - 6.1}] $right [expr {$y + 6.6}]
    }
}

# bottom-plate tracks under the active columns, between Metal4 shield strips
foreach column {0 1 2 3 4 5} {
    set x [expr {$column * $pitch_x}]
    foreach offset $tracks {
        set cx [expr {$x + $offset}]
        hole metal4 [expr {$cx - 0.85}] $track_end [expr {$cx + 0.85}] [expr {$track_top + 0.6}]
        rect metal4 [expr {$cx - 0.25}] $track_end [expr {$cx + 0.25}] $track_top
    }
}

foreach column $columns {
    foreach row $rows {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set active [info exists unit($column,$row)]

        if {$active} {
            # bottom plate, cut out of the Metal5 shield
            hole metal5 [expr {$x - $half_plate - $plate_space}] [expr {$y - $plate_south - $plate_space}] \
                [expr {$x + $half_plate + $plate_space}] [expr {$y + $half_plate + $plate_space}]
            rect metal5 [expr {$x - $half_plate}] [expr {$y - $plate_south}] \
                [expr {$x + $half_plate}] [expr {$y + $half_plate}]

            # via to this row's track, kept 0.81 um off the cap (MIM.i)
            set cx [expr {$x + [lindex $tracks $row]}]
            rect via4 [expr {$cx - 0.2}] [expr {$y - 5.78}] [expr {$cx + 0.2}] [expr {$y - 5.38}]
        }

        rect mimcap [expr {$x - $half_mim}] [expr {$y - $half_mim}] [expr {$x + $half_mim}] [expr {$y + $half_mim}]
        rect mimcc [expr {$x - $half_contact}] [expr {$y - $half_contact}] \
            [expr {$x + $half_contact}] [expr {$y + $half_contact}]

        if {$active} {
            # top plate to the finger on its east side
            rect metal6 [expr {$x + $half_contact}] [expr {$y - 0.82}] [expr {$x + $finger_x1}] [expr {$y + 0.82}]
        } else {
            # dummy top plate to the shield line above it
            rect metal6 [expr {$x - 0.82}] [expr {$y + $half_contact}] [expr {$x + 0.82}] [expr {$y + $line_y1}]
        }

        # TopMetal1 shield line above every tile, so every plate has the shield above and below
        rect metal6 [expr {$x - 4.4}] [expr {$y + $line_y1}] [expr {$x + 4.4}] [expr {$y + $line_y2}]
        rect via5 [expr {$x - 0.31}] [expr {$y + 6.49}] [expr {$x + 0.31}] [expr {$y + 7.11}]

        # shield vias in the corner of every tile
        set cy1 [expr {$y + 5.95}]
        set cy2 [expr {$y + 6.35}]
        rect via1 [expr {$x + 5.85}] $cy1 [expr {$x + 6.25}] $cy2
        rect via2 [expr {$x + 6.35}] $cy1 [expr {$x + 6.75}] $cy2
        rect via3 [expr {$x + 6.85}] $cy1 [expr {$x + 7.25}] $cy2
        rect via4 [expr {$x + 7.35}] $cy1 [expr {$x + 7.75}] $cy2
    }
}

# summing-node fingers in every column gap, SUMN on odd columns and SUMP on even ones
# each finger passes the three active rows by more than the 8 um extraction halo
set ring_bottom [expr {-$pitch_y - 0.5}]
set ring_top [expr {3 * $pitch_y}]
set sump_bus [expr {3 * $pitch_y + $line_y2 + 1.7}]
set sumn_bus [expr {-1.5 * $pitch_y - 1.7}]
foreach column $columns {
    set x [expr {$column * $pitch_x}]
    if {$column % 2 == 0} {
        rect metal6 [expr {$x + $finger_x1}] $ring_bottom [expr {$x + $finger_x2}] $sump_bus
    } else {
        rect metal6 [expr {$x + $finger_x1}] $sumn_bus [expr {$x + $finger_x2}] $ring_top
    }
}
set p_left $finger_x1
set p_right [expr {6 * $pitch_x + $finger_x2}]
set n_left [expr {-$pitch_x + $finger_x1}]
set n_right [expr {5 * $pitch_x + $finger_x2}]
rect metal6 $p_left $sump_bus $p_right [expr {$sump_bus + 2.0}]
rect metal6 $n_left [expr {$sumn_bus - 2.0}] $n_right $sumn_bus

# ports
pin SUMP metal6 $p_left $sump_bus [expr {$p_left + 2.0}] [expr {$sump_bus + 2.0}]
pin SUMN metal6 $n_left [expr {$sumn_bus - 2.0}] [expr {$n_left + 2.0}] $sumn_bus
foreach key [lsort [array names unit]] {
    lassign [split $key ,] column row
    set cx [expr {$column * $pitch_x + [lindex $tracks $row]}]
    pin $unit($key) metal4 [expr {$cx - 0.25}] $track_end [expr {$cx + 0.25}] [expr {$track_end + 0.5}]
}
pin SHIELD metal5 $left $bottom [expr {$left + 2.0}] [expr {$bottom + 2.0}]

select top cell
puts "array bbox [box values]"
drc catchup
foreach {why boxes} [drc listall why] { puts "magic drc: $why ([llength $boxes])" }
cd $out
save array
gds write array

# extract the written GDS as the sign-off does, so tests can check the device names that benches probe
cellname rename array array_drawn
gds read array.gds
load array
extract all
ext2spice lvs
ext2spice -o array_magic.spice
quit -noprompt
