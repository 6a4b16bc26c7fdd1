# Synapse array layout

# Finger sizes in um, from spice/*.spice
set size(quad)     {w 2.7 l 10}
set size(nmirror)  {w 3 l 10}
set size(pmirror)  {w 5.5 l 4.5}
set size(shifter)  {w 6 l 2}
set size(source)   {w 2 l 2}
set size(follower) {w 1.4 l 1}
set size(sink)     {w 2 l 2}

# Quad terminals: drain, gate, source
set quad(M1) {OP GP SP}
set quad(M2) {ON GN SP}
set quad(M3) {OP GN SN}
set quad(M4) {ON GP SN}

# NMOS mirror: the 6 um top device is two 3 um fingers (A), over B and C in series
set nmirror(AD) {NM NM NDA}
set nmirror(BD) {NDA NM NDB}
set nmirror(CD) {NDB NM VSS}
set nmirror(AO) {IOUT NM NOA}
set nmirror(BO) {NOA NM NOB}
set nmirror(CO) {NOB NM VSS}

# Common-centroid grids of two columns, bottom row first. The quad's OP devices
# (M1, M3) and ON devices (M2, M4) alternate like a checkerboard, as do the two
# sides of the mirror.
set quad_grid    {{M1 M2} {M4 M3} {M3 M4} {M2 M1}}
set nmirror_grid {{AD AO} {BO BD} {CD CO} {AO AD}}

# Metal3 track of each net, as an offset from the centre of a grid column
set quad_tracks    {OP -4.0 ON -2.4 GP -0.8 GN 0.8 SP 2.4 SN 4.0}
set nmirror_tracks {NM -4.2 NDA -2.8 NDB -1.4 VSS 0 IOUT 1.4 NOA 2.8 NOB 4.2}

# Synapse pitch, and the straps as bottom edge and width
set pitch 56.0
set strap(NB)   {0.0 0.6}
set strap(VSS)  {4.6 1.2}
set strap(PB)   {31.4 0.6}
set strap(VDDS) {57.7 1.2}

# Drawing helpers

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# Stack vias from metal $bottom to metal $top. Inner pads are 0.4 um square
# to meet the Metal2 and Metal3 minimum area.
proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        set pad [expr {$level == $bottom ? 0.15 : 0.2}]
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect metal[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Draw a tie strip (psd for the substrate, nsd in a well) with its contacts and Metal1
proc tie {kind x0 y0 x1 y1} {
    set contact [expr {$kind eq "psd" ? "psc" : "nsc"}]
    rect $kind $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2.0}]
        rect metal1 [expr {$x0 + 0.1}] [expr {$middle - 0.15}] [expr {$x1 - 0.1}] [expr {$middle + 0.15}]
        rect $contact [expr {$x0 + 0.15}] [expr {$middle - 0.1}] [expr {$x1 - 0.15}] [expr {$middle + 0.1}]
    } else {
        set middle [expr {($x0 + $x1) / 2.0}]
        rect metal1 [expr {$middle - 0.15}] [expr {$y0 + 0.1}] [expr {$middle + 0.15}] [expr {$y1 - 0.1}]
        rect $contact [expr {$middle - 0.1}] [expr {$y0 + 0.15}] [expr {$middle + 0.1}] [expr {$y1 - 0.15}]
    }
}

proc ring {x0 y0 x1 y1} {
    tie psd $x0 $y0 $x1 [expr {$y0 + 0.5}]
    tie psd $x0 [expr {$y1 - 0.5}] $x1 $y1
    tie psd $x0 $y0 [expr {$x0 + 0.5}] $y1
    tie psd [expr {$x1 - 0.5}] $y0 $x1 $y1
}

# Generate a device cell and return its name. The generator's own vias are
# left out, because its Metal2 strips would run into the straps.
proc device {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type generated {*}$args viasrc 0 viadrn 0 viagate 0
    set name [instance list celldef generated]
    select cell generated
    delete
    return $name
}

# Place a device by the centre of its gates, with its gate contacts on top or
# not. The cell origin lies 0.095 um off that centre, towards the contacts.
proc place {cell x y top} {
    set shift [expr {$top ? 0.095 : -0.095}]
    getcell $cell child 0 0 parent [um $x] [um [expr {$y + $shift}]]
}

# Positions in a placed device: diffusion region k (0 to nf), finger k, gate contact row
proc region {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}
proc finger {x l nf k} {
    return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}]
}
proc gate_y {y w top} {
    return [expr {$top ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}]
}

# Short a one-finger dummy: join its gate contact row to both diffusion contacts
# and run both contacts to the rail at y = $reach
proc dummy {x y w l top reach} {
    set edge [expr {$l / 2.0 + 0.32}]
    set sign [expr {$top ? 1 : -1}]
    set inner [expr {$y + $sign * ($w / 2.0 - 0.4)}]
    set outer [expr {[gate_y $y $w $top] + $sign * 0.08}]
    rect metal1 [expr {$x - $edge}] [expr {min($inner, $outer)}] [expr {$x + $edge}] [expr {max($inner, $outer)}]
    foreach k {0 1} {
        wire metal1 0.26 [region $x $l 1 $k] $y [region $x $l 1 $k] $reach
    }
}

# Grid of one-finger devices in two columns, with a dummy row at each end.
# Every terminal goes to the Metal3 track of its net over its own column.
# Gate vias sit between the diffusion contacts, because a pad on the gate
# contact row is only 0.14 um from a contact column.
proc grid {cell w l x0 y0 step rows terminals tracks ring_bottom ring_top} {
    set count [llength $rows]
    for {set row 0} {$row <= $count + 1} {incr row} {
        set y [expr {$y0 + $row * $step}]
        for {set column 0} {$column < 2} {incr column} {
            set x [column_x $x0 $l $column]
            place $cell $x $y 1
            if {$row == 0} {
                dummy $x $y $w $l 1 $ring_bottom
                continue
            } elseif {$row == $count + 1} {
                dummy $x $y $w $l 1 $ring_top
                continue
            }
            lassign [dict get $terminals [lindex $rows $row-1 $column]] drain gate source
            set track [expr {$x + [dict get $tracks $drain]}]
            wire metal1 0.28 [region $x $l 1 0] [expr {$y + 0.6}] $track [expr {$y + 0.6}]
            stack $track [expr {$y + 0.6}] 1 3
            set track [expr {$x + [dict get $tracks $source]}]
            wire metal1 0.28 $track [expr {$y - 0.6}] [region $x $l 1 1] [expr {$y - 0.6}]
            stack $track [expr {$y - 0.6}] 1 3
            stack [expr {$x + [dict get $tracks $gate]}] [gate_y $y $w 1] 1 3
        }
    }
}

proc column_x {x0 l column} {
    return [expr {$x0 + $l / 2.0 + 0.34 + $column * ($l + 1.48)}]
}

# Join the two columns of a grid on Metal4 and return each net's track x
proc join_columns {x0 l tracks y} {
    foreach {net offset} $tracks {
        set left [expr {[column_x $x0 $l 0] + $offset}]
        set right [expr {[column_x $x0 $l 1] + $offset}]
        wire metal3 0.3 $left 9.0 $left 27.2
        wire metal3 0.3 $right 9.0 $right 27.2
        if {$net ne "VSS"} {
            wire metal4 0.3 $left $y $right $y
            stack $left $y 3 4
            stack $right $y 3 4
            set y [expr {$y + 0.6}]
        }
        dict set result $net [list $left $right]
    }
    return $result
}

file mkdir build/layout
cellname create synapse
load synapse

puts "synapse_array: generating devices"
set quad_cell     [device sg13_lv_nmos {*}$size(quad) nf 1 topc 1 botc 0]
set nmirror_cell  [device sg13_lv_nmos {*}$size(nmirror) nf 1 topc 1 botc 0]
set pmirror_cell  [device sg13_lv_pmos {*}$size(pmirror) nf 8 topc 0 botc 1 conn_gates 1]
set pdummy_cell   [device sg13_lv_pmos {*}$size(pmirror) nf 1 topc 0 botc 1]
set shifter_cell  [device sg13_lv_pmos {*}$size(shifter) nf 2 topc 1 botc 0 conn_gates 1]
set source_cell   [device sg13_lv_pmos {*}$size(source) nf 1 topc 0 botc 1]
set follower_cell [device sg13_lv_nmos {*}$size(follower) nf 1 topc 0 botc 1]
set sink_cell     [device sg13_lv_nmos {*}$size(sink) nf 6 topc 0 botc 1 conn_gates 1]

# Straps across the synapse
foreach net {NB VSS PB VDDS} {
    lassign $strap($net) y width
    rect metal2 0 $y $pitch [expr {$y + $width}]
}

puts "synapse_array: drawing the quad and the NMOS mirror"

# Rings share one side; the VSS strap runs over their bottom edge
ring 0.5 4.95 24.66 31.0
ring 24.16 4.95 48.32 31.0
for {set x 1.0} {$x < 48.0} {set x [expr {$x + 2.0}]} {
    stack $x 5.2 1 2
}
grid $quad_cell 2.7 10 1.5 7.48 4.1 $quad_grid [array get quad] $quad_tracks 5.2 30.75
grid $nmirror_cell 3 10 25.16 7.63 4.1 $nmirror_grid [array get nmirror] $nmirror_tracks 5.2 30.75
set quad_x [join_columns 1.5 10 $quad_tracks 24.0]
set nmirror_x [join_columns 25.16 10 $nmirror_tracks 23.4]

# Pick the tracks that leave the grids
set track(SPlow) [lindex [dict get $quad_x SP] 0]
set track(SNlow) [lindex [dict get $quad_x SN] 1]
foreach {net column} {GP 0 GN 0 SP 1 SN 1 OP 1 ON 1} {
    set track($net) [lindex [dict get $quad_x $net] $column]
}
foreach {net column} {NM 0 IOUT 1} {
    set track($net) [lindex [dict get $nmirror_x $net] $column]
}

# Drop the mirror's VSS tracks onto the VSS strap
foreach x [dict get $nmirror_x VSS] {
    wire metal3 0.3 $x 5.2 $x 9.0
    stack $x 5.2 2 3
}

puts "synapse_array: drawing the weight followers' sinks"
set y 2.4
foreach {x net} [list 8.8 SPlow 24.5 SNlow] {
    place $sink_cell $x $y 0
    for {set k 0} {$k < 6} {incr k} {
        set gate [finger $x 2 6 $k]
        wire metal1 0.3 $gate 0.3 $gate [gate_y $y 2 0]
        stack $gate 0.3 1 2
    }

    # Take even regions to the ring on Metal1 and odd ones to a Metal2 line
    for {set k 0} {$k <= 6} {incr k} {
        set contact [region $x 2 6 $k]
        if {$k % 2 == 0} {
            wire metal1 0.26 $contact $y $contact 5.2
        } else {
            stack $contact $y 1 2
            wire metal2 0.3 $contact $y $contact 4.0
        }
    }
    wire metal2 0.3 [expr {$x - 7.0}] 4.0 [expr {$x + 7.0}] 4.0
    wire metal3 0.3 $track($net) 4.0 $track($net) 9.0
    stack $track($net) 4.0 2 3
}

puts "synapse_array: drawing the level shifter and the weight followers"

# Level shifter followers, each in its own well. The n-tap sits beside the
# device and reaches the source on Metal2, over the drain column.
set y 35.2
foreach {x gate} {7.6 INP 16.51 INN} {
    place $shifter_cell $x $y 1
    rect nwell [expr {$x - 4.18}] 31.6 [expr {$x + 2.93}] 38.9
    tie nsd [expr {$x - 3.78}] [expr {$y - 2.9}] [expr {$x - 3.28}] [expr {$y + 2.9}]
    foreach k {0 2} {
        wire metal1 0.26 [region $x 2 2 $k] $y [region $x 2 2 $k] 30.75
    }
    stack $x [expr {$y + 2.0}] 1 2
    stack [expr {$x - 3.53}] [expr {$y + 2.0}] 1 2
    wire metal2 0.3 [expr {$x - 3.53}] [expr {$y + 2.0}] $x [expr {$y + 2.0}]
    set label($gate) [list metal1 [finger $x 2 2 0] [gate_y $y 6 1]]
}

# Take GP from the first bridge, and GN from the second one clear of the OP and ON tracks
wire metal3 0.3 $track(GP) 27.2 $track(GP) 37.2
stack $track(GP) 37.2 2 3
wire metal3 0.3 13.2 37.2 13.2 33.8
stack 13.2 37.2 2 3
stack 13.2 33.8 3 4

# Place a one-finger device below the mirror rows with its left region on the
# VDDS rail, drop its right region to a Metal4 bus and return that region's x
proc rail_and_bus {cell x y l bus} {
    place $cell $x $y 0
    wire metal1 0.26 [region $x $l 1 0] $y [region $x $l 1 0] 41.35
    set end [region $x $l 1 1]
    stack $end $y 1 3
    wire metal3 0.3 $end $y $end $bus
    stack $end $bus 3 4
    return $end
}

# Level shifter current sources, in a pocket of the VDDS well
set y 37.0
rect nwell 21.4 35.0 29.0 41.0
foreach {x bus} {23.4 33.0 26.9 33.8} {
    lappend ends [rail_and_bus $source_cell $x $y 2 $bus]
    wire metal1 0.3 $x [gate_y $y 2 0] $x 31.7
    stack $x 31.7 1 2
}

# Weight followers, drain on VDDS
foreach {x bus gate} {31.0 34.6 WP 33.6 35.4 WN} {
    lappend ends [rail_and_bus $follower_cell $x $y 1 $bus]
    set label($gate) [list metal1 $x [gate_y $y 1.4 0]]
}

# Metal4 lines from the quad's tracks to the sources and followers
foreach net {GP GN SP SN} y {33.0 33.8 34.6 35.4} end $ends {
    wire metal3 0.3 $track($net) 27.2 $track($net) $y
    wire metal4 0.3 $track($net) $y $end $y
    stack $track($net) $y 3 4
}

puts "synapse_array: drawing the PMOS mirrors"
rect nwell 0 40.7 $pitch 58.65
foreach y {41.35 49.65 58.0} {
    tie nsd 0.85 [expr {$y - 0.25}] [expr {$pitch - 0.85}] [expr {$y + 0.25}]
}
wire metal1 0.3 1.0 41.35 1.0 58.0
wire metal1 0.3 [expr {$pitch - 1.0}] 41.35 [expr {$pitch - 1.0}] 58.0
for {set x 2.0} {$x < $pitch - 1.0} {set x [expr {$x + 2.0}]} {
    stack $x 58.0 1 2
}

# Metal2 lines of the mirror rows
set line(IOUT) 42.0
set line(OP)   48.9
set line(NM)   50.3
set line(ON)   57.25

# Each row: diodes in regions 1 and 7, outputs in 3 and 5, VDDS on even regions.
# A diode region meets the gate row one finger over, because a via right under
# its contact column would be only 0.14 um from it.
set x [expr {$pitch / 2.0}]
foreach {y rail diode output} {45.52 49.65 OP IOUT 53.87 58.0 ON NM} {
    set diode_y $line($diode)
    set output_y $line($output)
    place $pmirror_cell $x $y 0
    foreach end {-22.51 22.51} {
        place $pdummy_cell [expr {$x + $end}] $y 0
        dummy [expr {$x + $end}] $y 5.5 4.5 0 $rail
    }
    set gate [gate_y $y 5.5 0]
    for {set k 0} {$k <= 8} {incr k} {
        set contact [region $x 4.5 8 $k]
        switch $k {
            1 - 7 {
                stack $contact $y 1 2
                wire metal2 0.3 $contact $gate $contact $diode_y
                set tap [finger $x 4.5 8 [expr {$k == 1 ? 0 : 7}]]
                wire metal2 0.3 $contact $gate $tap $gate
                stack $tap $gate 1 2
            }
            3 - 5 {
                stack $contact $y 1 2
                wire metal2 0.3 $contact $y $contact $output_y
            }
            default {
                wire metal1 0.26 $contact $y $contact $rail
            }
        }
    }
    wire metal2 0.3 [expr {$x - 14.8}] $diode_y [expr {$x + 14.8}] $diode_y
    wire metal2 0.3 [expr {$x - 5.0}] $output_y [expr {$x + 15.6}] $output_y
}
foreach net {OP ON NM IOUT} {
    wire metal3 0.3 $track($net) 27.2 $track($net) $line($net)
    stack $track($net) $line($net) 2 3
}
set label(IOUT) [list metal3 $track(IOUT) 36.0]

puts "synapse_array: placing four synapses and labelling the ports"
cellname create synapse_array
load synapse_array
for {set index 0} {$index < 4} {incr index} {
    set offset [expr {$index * $pitch}]
    getcell synapse child 0 0 parent [um $offset] 0
    foreach port {INP INN WP WN IOUT} {
        lassign $label($port) layer x y
        set x [expr {$x + $offset}]
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $port$index c $layer
        port make
    }
}
foreach net {NB VSS PB VDDS} {
    lassign $strap($net) y width
    rect metal2 0.5 $y 1.5 [expr {$y + $width}]
    label $net c metal2
    port make
}

gds write build/layout/synapse_array.gds
puts "synapse_array: wrote build/layout/synapse_array.gds"
quit -noprompt
