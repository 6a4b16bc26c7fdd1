# Synapse array layout

# Finger sizes in um, from spice/*.spice
set size(quad)            {w 3.32 l 10}
set size(nmirror)         {w 2.7 l 10}
set size(cascode)         {w 5 l 2}
set size(pmirror)         {w 5.5 l 4.5}
set size(shifter)         {w 6 l 2}
set size(source)          {w 2 l 2}
set size(follower_source) {w 1.5 l 1.5}
set size(follower)        {w 3.96 l 1}
set size(shunt)           {w 2.5 l 10}

# Quad terminals: drain, gate, source
set quad(M1) {OP GP SP}
set quad(M2) {ON GN SP}
set quad(M3) {OP GN SN}
set quad(M4) {ON GP SN}

# NMOS mirror bottom pairs; the top devices sit in a row of their own
set nmirror(BD) {NDA NM NDB}
set nmirror(CD) {NDB NM VSS}
set nmirror(BO) {NOA NM NOB}
set nmirror(CO) {NOB NM VSS}

# Common-centroid grids of two columns, bottom row first. The quad's OP devices
# (M1, M3) and ON devices (M2, M4) sit on the diagonals, and the two sides of the
# mirror alternate like a checkerboard.
set quad_grid    {{M1 M2} {M4 M3}}
set nmirror_grid {{BO BD} {CD CO}}

# Metal3 track of each net, as an offset from the centre of a grid column
set quad_tracks    {OP -4.0 ON -2.4 GP -0.8 GN 0.8 SP 2.4 SN 4.0}
set nmirror_tracks {NM -4.2 NDA -2.8 NDB -1.4 VSS 0 IOUT 1.4 NOA 2.8 NOB 4.2}

# Synapse pitch, and the straps as bottom edge and width
set pitch 56.0
set strap(VSS)  {0.0 1.2}
set strap(PB)   {24.5 0.6}
set strap(VDDS) {54.0 1.2}

# Drawing helpers

proc size_of {device key} {
    return [dict get $::size($device) $key]
}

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

# Distance from the first diffusion region of a device to its last
proc extent {l nf} {
    return [expr {$nf * ($l + 0.38)}]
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
        wire metal3 0.3 $left 5.0 $left 22.4
        wire metal3 0.3 $right 5.0 $right 22.4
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
set cascode2_cell [device sg13_lv_nmos {*}$size(cascode) nf 2 topc 1 botc 0 conn_gates 1]
set cascode4_cell [device sg13_lv_nmos {*}$size(cascode) nf 4 topc 1 botc 0 conn_gates 1]
set ndummy_cell   [device sg13_lv_nmos {*}$size(cascode) nf 1 topc 1 botc 0]
set pmirror_cell  [device sg13_lv_pmos {*}$size(pmirror) nf 8 topc 0 botc 1 conn_gates 1]
set pdummy_cell   [device sg13_lv_pmos {*}$size(pmirror) nf 1 topc 0 botc 1]
set shifter_cell  [device sg13_lv_pmos {*}$size(shifter) nf 2 topc 1 botc 0 conn_gates 1]
set source_cell   [device sg13_lv_pmos {*}$size(source) nf 1 topc 0 botc 1]
set source7_cell  [device sg13_lv_pmos {*}$size(follower_source) nf 7 topc 1 botc 0 conn_gates 1]
set follower_cell [device sg13_lv_nmos {*}$size(follower) nf 4 topc 1 botc 0 conn_gates 1]
set shunt_cell    [device sg13_lv_nmos {*}$size(shunt) nf 1 topc 1 botc 0]

# Straps across the synapse
foreach net {VSS PB VDDS} {
    lassign $strap($net) y width
    rect metal2 0 $y $pitch [expr {$y + $width}]
}

puts "synapse_array: drawing the quad and the NMOS mirror"

# Rings share one side; the VSS strap runs over their bottom edge
ring 0.5 0.35 24.66 24.1
ring 24.16 0.35 52.46 24.1
for {set x 1.0} {$x < 52.0} {set x [expr {$x + 2.0}]} {
    stack $x 0.6 1 2
}
set w [size_of quad w]
set l [size_of quad l]
grid $quad_cell $w $l 1.5 3.2 5.4 $quad_grid [array get quad] $quad_tracks 0.6 23.85
set quad_x [join_columns 1.5 $l $quad_tracks 11.0]

# The mirror grid's upper dummy row is shorted in place and tied to the VSS
# tracks, because the top devices' row lies between it and the ring.
set w [size_of nmirror w]
set l [size_of nmirror l]
set top_row [expr {3.03 + 3 * 4.1}]
grid $nmirror_cell $w $l 27.23 3.03 4.1 $nmirror_grid [array get nmirror] $nmirror_tracks 0.6 $top_row
set nmirror_x [join_columns 27.23 $l $nmirror_tracks 8.0]
foreach x [dict get $nmirror_x VSS] {
    stack $x [expr {$top_row + $w / 2.0 - 0.05}] 1 3
    wire metal3 0.3 $x 0.6 $x 5.0
    stack $x 0.6 2 3
}

# Top devices of the mirror, diode side A and output side B, in the order
# AABBBBAA with a dummy at each end. Each net has a Metal2 line along the row,
# tapped at its regions and at its tracks.
set y 20.35
set lines {NDA 18.55 NOA 19.75 IOUT 20.95 NM 22.15}
foreach {x cell device nf drain source} [list \
        30.62 $cascode2_cell cascode 2 NM NDA \
        38.31 $cascode4_cell cascode 4 IOUT NOA \
        46.0 $cascode2_cell cascode 2 NM NDA] {
    set w [size_of $device w]
    set l [size_of $device l]
    place $cell $x $y 1
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        set contact [region $x $l $nf $k]
        stack $contact [dict get $lines $net] 1 2
        lappend taps($net) $contact
    }
    set gate [finger $x $l $nf 0]
    stack $gate [gate_y $y $w 1] 1 2
    wire metal2 0.3 $gate [gate_y $y $w 1] $gate [dict get $lines NM]
    lappend taps(NM) $gate
}
foreach x {26.5 50.12} {
    place $ndummy_cell $x $y 1
    dummy $x $y [size_of cascode w] [size_of cascode l] 1 23.85
}
foreach {net level} $lines {
    set span [lsort -real [concat $taps($net) [dict get $nmirror_x $net]]]
    wire metal2 0.3 [lindex $span 0] $level [lindex $span end] $level
    foreach x [dict get $nmirror_x $net] {
        stack $x $level 2 3
    }
}

# Pick the tracks that leave the grids. NM leaves from the right column,
# because the left one's track would touch the rail of the GN current source.
foreach {net column} {GP 0 GN 0 SP 1 SN 1 OP 1 ON 1} {
    set track($net) [lindex [dict get $quad_x $net] $column]
}
foreach {net column} {NM 1 IOUT 0} {
    set track($net) [lindex [dict get $nmirror_x $net] $column]
}

puts "synapse_array: drawing the level shifter"

# Level shifter followers, each in its own well. The n-tap sits beside the
# device and reaches the source on Metal2, over the drain column.
set y 28.3
set w [size_of shifter w]
set l [size_of shifter l]
foreach {x gate} {7.6 INP 16.51 INN} {
    place $shifter_cell $x $y 1
    rect nwell [expr {$x - 4.18}] 24.7 [expr {$x + 2.93}] 32.0
    tie nsd [expr {$x - 3.78}] [expr {$y - 2.9}] [expr {$x - 3.28}] [expr {$y + 2.9}]
    foreach k {0 2} {
        wire metal1 0.26 [region $x $l 2 $k] $y [region $x $l 2 $k] 23.85
    }
    stack $x [expr {$y + 2.0}] 1 2
    stack [expr {$x - 3.53}] [expr {$y + 2.0}] 1 2
    wire metal2 0.3 [expr {$x - 3.53}] [expr {$y + 2.0}] $x [expr {$y + 2.0}]
    set label($gate) [list metal1 [finger $x $l 2 0] [gate_y $y $w 1]]
}

# Take GP from the first bridge, and GN from the second one clear of the OP and ON tracks
wire metal3 0.3 $track(GP) 22.4 $track(GP) 30.3
stack $track(GP) 30.3 2 3
wire metal3 0.3 13.2 30.3 13.2 26.9
stack 13.2 30.3 2 3
stack 13.2 26.9 3 4

# Place a one-finger device below the PMOS rows with its left region on the
# VDDS rail, drop its right region to a Metal4 bus and return that region's x
proc rail_and_bus {cell x y l bus} {
    place $cell $x $y 0
    wire metal1 0.26 [region $x $l 1 0] $y [region $x $l 1 0] 34.45
    set end [region $x $l 1 1]
    stack $end $y 1 3
    wire metal3 0.3 $end $y $end $bus
    stack $end $bus 3 4
    return $end
}

# Level shifter current sources, in a pocket of the VDDS well
set bus {GP 26.1 GN 26.9 SP 27.7 SN 28.5}
set y 30.1
rect nwell 21.4 28.1 29.0 34.1
foreach {x net} {23.4 GP 26.9 GN} {
    lappend ends [rail_and_bus $source_cell $x $y [size_of source l] [dict get $bus $net]]
    wire metal1 0.3 $x [gate_y $y [size_of source w] 0] $x 24.8
    stack $x 24.8 1 2
}

puts "synapse_array: drawing the weight followers"

# Each follower stack sits over its shunt, with the S region of both in line.
# The stack's three inner regions are left open, so its four fingers are in series.
# The shunts' top edge stays at 27.5 um, which keeps their gate rows clear of the stacks.
set shunt_w [size_of shunt w]
set shunt_l [size_of shunt l]
set shunt_y [expr {27.5 - $shunt_w / 2.0}]
set follower_w [size_of follower w]
set follower_l [size_of follower l]
set follower_y 30.5
set source_y 36.4
foreach {index net gate} {0 SP WP 1 SN WN} {
    set source [expr {29.81 + $index * ([extent $shunt_l 1] + 0.55)}]
    set x [expr {$source + [extent $shunt_l 1] / 2.0}]
    place $shunt_cell $x $shunt_y 1
    wire metal1 0.26 [region $x $shunt_l 1 1] $shunt_y [region $x $shunt_l 1 1] 23.85

    set x [expr {$source + [extent $follower_l 4] / 2.0}]
    set drain [region $x $follower_l 4 4]
    place $follower_cell $x $follower_y 1
    set label($gate) [list metal1 [finger $x $follower_l 4 0] [gate_y $follower_y $follower_w 1]]

    # S node down to its bus
    stack $source $shunt_y 1 2
    stack $source $follower_y 1 2
    wire metal2 0.3 $source $shunt_y $source $follower_y
    stack $source [dict get $bus $net] 2 4
    lappend ends $source

    # A node from the shunt's gate through the stack's top region to the source row
    set gate_row [gate_y $shunt_y $shunt_w 1]
    stack $drain $gate_row 1 2
    stack $drain $follower_y 1 2
    wire metal2 0.3 $drain $gate_row $drain $source_y
    lappend drains $drain
}

# Metal4 buses from the quad's tracks to the level shifter and the followers
foreach net {GP GN SP SN} end $ends {
    set y [dict get $bus $net]
    wire metal3 0.3 $track($net) 22.4 $track($net) $y
    wire metal4 0.3 $track($net) $y $end $y
    stack $track($net) $y 3 4
}

puts "synapse_array: drawing the PMOS sources and mirrors"
rect nwell 0 33.8 $pitch 54.95
foreach y {34.45 45.95 54.3} {
    tie nsd 0.85 [expr {$y - 0.25}] [expr {$pitch - 0.85}] [expr {$y + 0.25}]
}
wire metal1 0.3 1.0 34.45 1.0 54.3
wire metal1 0.3 [expr {$pitch - 1.0}] 34.45 [expr {$pitch - 1.0}] 54.3
for {set x 2.0} {$x < $pitch - 1.0} {set x [expr {$x + 2.0}]} {
    stack $x 54.3 1 2
}

# Followers' current sources side by side: VDDS on even regions, A on odd ones.
# The first source's last region sits over the first follower's drain, and
# each A line is drawn out to its drain wherever that falls.
set y $source_y
set w [size_of follower_source w]
set l [size_of follower_source l]
set left [expr {[lindex $drains 0] - [extent $l 7] / 2.0}]
set right [expr {$left + [extent $l 7] + 0.55}]
foreach x [list $left $right] drain $drains {
    place $source7_cell $x $y 1
    for {set k 0} {$k <= 7} {incr k} {
        set contact [region $x $l 7 $k]
        if {$k % 2 == 0} {
            wire metal1 0.26 $contact $y $contact 34.45
        } else {
            stack $contact $y 1 2
        }
    }
    set start [expr {min([region $x $l 7 1], $drain)}]
    set end [expr {max([region $x $l 7 7], $drain)}]
    wire metal2 0.3 $start $y $end $y
}

# Join the two gate rows and take PB up from its strap, left of the A line
set gate_row [gate_y $y $w 1]
wire metal1 0.16 [region $left $l 7 7] $gate_row [region $right $l 7 0] $gate_row
set gate [finger $left $l 7 0]
stack $gate $gate_row 1 2
wire metal2 0.3 $gate 24.8 $gate $gate_row

# Metal2 lines of the mirror rows
set line(IOUT) 38.3
set line(OP)   45.2
set line(NM)   46.6
set line(ON)   53.55

# Each row: diodes in regions 1 and 7, outputs in 3 and 5, VDDS on even regions.
# A diode region meets the gate row one finger over, because a via right under
# its contact column would be only 0.14 um from it.
set x [expr {$pitch / 2.0}]
set w [size_of pmirror w]
set l [size_of pmirror l]
foreach {y rail diode output} {41.82 45.95 OP IOUT 50.17 54.3 ON NM} {
    set diode_y $line($diode)
    set output_y $line($output)
    place $pmirror_cell $x $y 0
    foreach end {-22.51 22.51} {
        place $pdummy_cell [expr {$x + $end}] $y 0
        dummy [expr {$x + $end}] $y $w $l 0 $rail
    }
    set gate [gate_y $y $w 0]
    for {set k 0} {$k <= 8} {incr k} {
        set contact [region $x $l 8 $k]
        switch $k {
            1 - 7 {
                stack $contact $y 1 2
                wire metal2 0.3 $contact $gate $contact $diode_y
                set tap [finger $x $l 8 [expr {$k == 1 ? 0 : 7}]]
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
    wire metal3 0.3 $track($net) 22.4 $track($net) $line($net)
    stack $track($net) $line($net) 2 3
}
set label(IOUT) [list metal3 $track(IOUT) 30.0]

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
foreach net {VSS PB VDDS} {
    lassign $strap($net) y width
    rect metal2 0.5 $y 1.5 [expr {$y + $width}]
    label $net c metal2
    port make
}

gds write build/layout/synapse_array.gds
puts "synapse_array: wrote build/layout/synapse_array.gds"
quit -noprompt
