# fixed centring capacitance, kept equal to xcf, xmcp and xmcn of spice/pesca_cap_bank.spice
set fixed_mim 4.8
set fixed_mos 4

# unit plate width of each bit (all are 2 um long), kept equal to the bit's units in the schematic
# Bit 0 carries a whole switch, resistor and wire for one unit, and the small
# bits lose part of their step when they are on together, so their plates are
# wider than 2 um to keep every carry near one unit. Bit 5 is a little wider
# because switching the loop capacitors with it at code 32 raises the carrier
# by about 0.1 % at fast.
set plates {2.2 2.1 2.1 2 2 2.03}

set pitch_x 5.6
set pitch_y 3.6
set axis [expr {8.5 * $pitch_x}]

# unit bit of each array place of one half, from the axis outward (column) and from the bottom (row);
# -1 is an inner dummy shorted to the tank
set plan {
    {0 2 2 1 1 2 2 -1}
    {3 3 3 3 3 3 3 3}
    {4 4 4 4 4 4 4 4}
    {4 4 4 4 4 4 4 4}
    {5 5 5 5 5 5 5 5}
    {5 5 5 5 5 5 5 5}
    {5 5 5 5 5 5 5 5}
    {5 5 5 5 5 5 5 5}
}

# switch rows from the array down, innermost bit first: fingers, finger width and driver widths (n a, p a, n b, p b)
# the middle-node bias inverter c of every bit is a 1 um NMOS and an 8 um PMOS
set switches {
    0 {1 3 1 2 1 2}
    2 {4 3 1 2 1 2}
    1 {1 6 1 2 1 2}
    3 {8 3 1 2 2 4}
    4 {16 3 1 2 2 4}
    5 {32 3 1 2 4 8}
}

drc off
load pesca_cap_bank -silent
snap internal

proc at {x1 y1 x2 y2} {
    box values [expr {round(200 * min($x1, $x2))}] [expr {round(200 * min($y1, $y2))}] \
        [expr {round(200 * max($x1, $x2))}] [expr {round(200 * max($y1, $y2))}]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# kit via of minimum size centred on x y
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# vias from metal low to metal high: via1 and via3 at x, via2 and via4 at x + step
proc stack {x y low high {step 1.0}} {
    set other [expr {$x + $step}]
    for {set level $low} {$level < $high} {incr level} {
        set here [expr {$level % 2 ? $x : $other}]
        via via$level $here $y
        if {$level > $low} {
            set half [expr {$level == 4 ? 0.6 : 0.2}]
            rect m$level $x [expr {$y - $half}] $other [expr {$y + $half}]
        }
    }
    if {$high == 5} {
        rect m4 [expr {$other - 0.6}] [expr {$y - 0.6}] [expr {$other + 0.6}] [expr {$y + 0.6}]
    }
}

proc gen {device parameters} {
    box values 0 0 0 0
    set instance [magic::gencell_create $device sky130 $parameters]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    select clear
    return $cell
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [expr {round(200 * $x)}] [expr {round(200 * $y)}]
}

# tap row: contact strip between x1 and x2 at y, metal1 at both ends
proc tap {kind x1 x2 y} {
    set contact [dict get {p psc n nsc} $kind]
    set diffusion [dict get {p psd n nsd} $kind]
    rect $contact [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.52}] [expr {$y - 0.085}] [expr {$x2 - 0.52}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 + 0.48}] [expr {$y - 0.085}] [expr {$x2 - 0.48}] [expr {$y + 0.085}]
    foreach end [list $x1 [expr {$x2 - 0.6}]] {
        rect li $end [expr {$y - 0.085}] [expr {$end + 0.6}] [expr {$y + 0.085}]
        via mcon [expr {$end + 0.3}] $y
    }
}

proc label_port {name layer x y} {
    at $x $y $x $y
    label $name center $layer
}

# device cells
set unit_cell [gen sky130_fd_pr__cap_mim_m3_1 {w 2 l 2}]
foreach side [lsort -unique -real $plates] {
    set plate_cell($side) [gen sky130_fd_pr__cap_mim_m3_1 [list w $side l 2]]
}
set fixed_cell [gen sky130_fd_pr__cap_mim_m3_1 [list w $fixed_mim l $fixed_mim]]
set mos_cap_cell [gen sky130_fd_pr__nfet_01v8 [list w $fixed_mos l 1 nf 1 guard 0 topc 0]]
set resistor_cell [gen sky130_fd_pr__res_high_po_0p35 {w 0.35 l 27.3 guard 0}]
foreach width {3 6} {
    set switch_cell($width) [gen sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 guard 0 topc 0]]
}
foreach width {1 2 4} {
    set nmos_cell($width) [gen sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf 1 guard 0 botc 0]]
}
foreach width {2 4 8} {
    set pmos_cell($width) [gen sky130_fd_pr__pfet_01v8 [list w $width l 0.15 nf 1 guard 0 topc 0]]
}

# unit array: capm centres on the pitch grid, the bottom plate contact on the outer side of each half
proc unit {column row} {
    global unit_cell plate_cell plates pitch_x pitch_y plan
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    set cell $unit_cell
    set bit -1
    if {$row >= 1 && $row <= 8 && $column >= 1 && $column <= 16} {
        set outward [expr {$column <= 8 ? 8 - $column : $column - 9}]
        set bit [lindex $plan $outward [expr {$row - 1}]]
    }
    if {$bit >= 0} {
        set cell $plate_cell([lindex $plates $bit])
    }
    if {$column <= 8} {
        place $cell [expr {$x - 0.73}] $y h
    } else {
        place $cell [expr {$x + 0.73}] $y
    }
}
for {set column 0} {$column < 18} {incr column} {
    for {set row 0} {$row < 10} {incr row} {
        unit $column $row
    }
}

# dummy ring, plates shorted on metal4 and tied to vss
set ring_left [expr {-2.66 - 2.5}]
set ring_right [expr {2 * $axis - $ring_left}]
foreach row {0 9} {
    set y [expr {$row * $pitch_y}]
    rect m4 $ring_left [expr {$y - 0.805}] $ring_right [expr {$y + 0.805}]
}
foreach column {0 17} {
    set x [expr {$column * $pitch_x}]
    set side [expr {$column ? 1 : -1}]
    rect m4 [expr {$x - 0.805}] 0 [expr {$x + 0.805}] [expr {9 * $pitch_y}]
    for {set row 1} {$row < 9} {incr row} {
        set y [expr {$row * $pitch_y}]
        rect m4 $x [expr {$y - 0.805}] [expr {$x + $side * 2.64}] [expr {$y + 0.805}]
    }
}

# rows under the array, bit 0 among the track ends and the others below, then the driver wires and row
set row_y(0) -0.35
set row_top -7.8
dict for {bit switch} $switches {
    lappend wires m$bit g$bit
    if {$bit == 0} {
        continue
    }
    set row_y($bit) $row_top
    set row_top [expr {$row_top - [lindex $switch 1] - 4.2}]
}
set wire_top [expr {$row_top - 1.0}]
set rail_vdd [expr {$wire_top - 0.7 * ([llength $wires] - 1) - 1.5}]
set pmos_bottom [expr {$rail_vdd - 10.6}]
set nmos_top [expr {$pmos_bottom - 1.2}]
set rail_vss [expr {$nmos_top - 5.3}]

proc bus_y {net} {
    global row_y
    return [expr {$row_y([string index $net end]) - 0.2}]
}
foreach bit [dict keys $switches] {
    foreach net [list sp$bit sn$bit] {
        set bus_low($net) 1e9
        set bus_high($net) -1e9
    }
}
# driver wires fan out to a column on the right, the lowest wire to the outermost place
proc wire_x {net} {
    global wires pitch_x
    return [expr {16 * $pitch_x + 1.4 + 0.7 * [lsearch $wires $net]}]
}
proc wire_y {net} {
    global wires wire_top
    return [expr {$wire_top - 0.7 * [lsearch $wires $net]}]
}
proc bus_reach {net x} {
    global bus_low bus_high
    set bus_low($net) [expr {min($bus_low($net), $x)}]
    set bus_high($net) [expr {max($bus_high($net), $x)}]
}

# top plates of each column on metal4, raised to metal5 at the top row; bottom plates by metal2 tracks
# in the channel beside the contact, or on the axis side for the centre column
set track_offset {1.45 2.95}
set landing_offset {1.0 -1.0}
for {set column 1} {$column < 17} {incr column} {
    set x [expr {$column * $pitch_x}]
    set outward [expr {$column <= 8 ? -1 : 1}]
    set half [expr {$column <= 8 ? "p" : "n"}]
    set from_axis [expr {$column <= 8 ? 8 - $column : $column - 9}]
    rect m4 [expr {$x - 0.805}] [expr {$pitch_y - 0.805}] [expr {$x + 0.805}] [expr {8 * $pitch_y + 2.39}]
    via via4 $x [expr {8 * $pitch_y + 1.8}]
    rect m5 [expr {$x - 0.8}] [expr {8 * $pitch_y + 1.0}] [expr {$x + 0.8}] 37.6

    set bits [lindex $plan $from_axis]
    set groups {}
    for {set row 7} {$row >= 0} {incr row -1} {
        set bit [lindex $bits $row]
        set y [expr {($row + 1) * $pitch_y}]
        if {$bit < 0} {
            rect m4 $x [expr {$y - 0.805}] [expr {$x + $outward * 2.64}] [expr {$y + 0.805}]
            continue
        }
        if {![dict exists $groups $bit]} {
            dict set groups $bit $row
        }
        set index [lsearch [dict keys $groups] $bit]
        set axis_side [expr {$from_axis == 0 && $bit == 0}]
        if {$axis_side} {
            set track [expr {$x - $outward * 1.8}]
        } else {
            set track [expr {$x + $outward * [lindex $track_offset $index]}]
            set landing [expr {$track - $outward * [lindex $landing_offset $index]}]
        }
        set tab_end [expr {$track + ($track > $x ? 0.24 : -0.24)}]
        rect m3 [expr {$x + ($track > $x ? 1.0 : -1.0)}] [expr {$y - 0.2}] $tab_end [expr {$y + 0.2}]
        via via2 $track $y
        if {$axis_side} {
            rect m2 [expr {$track - 0.15}] [bus_y s${half}0] [expr {$track + 0.15}] $y
            continue
        }
        set conversion [expr {-3.2 - 0.9 * $index}]
        if {[dict get $groups $bit] == $row} {
            rect m2 [expr {$track - 0.15}] [expr {$conversion}] [expr {$track + 0.15}] $y
            stack $landing $conversion 2 4 [expr {$track - $landing}]
            set bus [bus_y s$half$bit]
            rect m4 [expr {$landing - 0.2}] $bus [expr {$landing + 0.2}] $conversion
            via via3 $landing $bus
            bus_reach s$half$bit $landing
        }
    }
}

# tank bars on metal5
set bar_left [expr {-2.66 + 0.2}]
rect m5 $bar_left 36.0 [expr {$axis - 1.6}] 37.6
rect m5 [expr {$axis + 1.6}] 36.0 [expr {2 * $axis - $bar_left}] 37.6
label_port outp m5 [expr {$axis - 10}] 36.8
label_port outn m5 [expr {$axis + 10}] 36.8

# fixed MIM above the array: top plate on outp, bottom plate on outn
set fixed_y [expr {38.7 + $fixed_mim / 2}]
place $fixed_cell [expr {$axis + 0.73}] $fixed_y
set plate_edge [expr {$fixed_mim / 2 - 0.2}]
rect m4 [expr {$axis - $plate_edge - 2.2}] 38.9 [expr {$axis - $plate_edge + 0.2}] 40.5
via via4 [expr {$axis - $plate_edge - 1.4}] 39.7
rect m5 [expr {$axis - $plate_edge - 2.2}] 36.0 [expr {$axis - 2.0}] 40.5
set pad_x [expr {$axis + $fixed_mim / 2 + 1.16}]
rect m4 $pad_x [expr {$fixed_y - $fixed_mim / 2}] [expr {$pad_x + 1.8}] [expr {$fixed_y - $fixed_mim / 2 + 1.8}]
via via4 [expr {$pad_x + 0.9}] [expr {$fixed_y - $fixed_mim / 2 + 0.9}]
rect m5 [expr {$pad_x + 0.1}] 36.0 [expr {$pad_x + 1.7}] [expr {$fixed_y - $fixed_mim / 2 + 1.7}]

# vss spines at both sides, from the driver rail to the top, tied to the ring
set spine_left [expr {$ring_left + 0.2}]
set spine_right [expr {2 * $axis - $spine_left}]
set top_y [expr {39.5 + $fixed_mos + 1.0}]
foreach spine [list $spine_left $spine_right] side {1 -1} {
    rect m1 [expr {$spine - 0.3}] [expr {$rail_vss - 0.3}] [expr {$spine + 0.3}] $top_y
    stack $spine 0 1 4 [expr {$side * 1.0}]
}

# MOS capacitors at the top corners: gate on the tank bar, channel and body on vss
foreach spine [list $spine_left $spine_right] side {1 -1} {
    set x [expr {$spine + $side * 2.5}]
    set bottom 39.5
    place $mos_cap_cell $x [expr {$bottom + $fixed_mos / 2 - 0.155}]
    rect m1 [expr {$x - 0.48}] 36.8 [expr {$x + 0.48}] [expr {$bottom - 0.16}]
    stack $x 36.8 1 5 [expr {$side * 1.2}]
    set top [expr {$bottom + $fixed_mos}]
    rect m1 [expr {$x - 0.76}] $top [expr {$x + 0.76}] [expr {$top + 0.4}]
    rect m1 [expr {$x - 0.76}] [expr {$bottom + 0.3}] [expr {$x - 0.53}] [expr {$top + 0.4}]
    rect m1 [expr {$x + 0.53}] [expr {$bottom + 0.3}] [expr {$x + 0.76}] [expr {$top + 0.4}]
    rect m1 $spine [expr {$top + 0.4}] $x [expr {$top + 1.0}]
    set tap_x [expr {$spine + $side * 1.0}]
    at [expr {$tap_x - 0.085}] $bottom [expr {$tap_x + 0.085}] $top
    sky130::subconn_draw
    rect li [expr {$tap_x - 0.085}] $top [expr {$tap_x + 0.085}] [expr {$top + 0.7}]
    rect li [expr {min($tap_x, $spine)}] [expr {$top + 0.53}] [expr {max($tap_x, $spine)}] [expr {$top + 0.7}]
    via mcon $spine [expr {$top + 0.6}]
}

# switch rows: bus, m line, the two bias resistors lying along the row, fingers and gate line
foreach {bit switch} $switches {
    lassign $switch fingers width
    set top $row_y($bit)
    set bias_y [expr {$top - 1.45}]
    set resistor_y [expr {$top - 2.3}]
    set finger_top [expr {$top - 3.3}]
    set bottom [expr {$finger_top - $width}]
    set pad [expr {$bottom - 0.275}]
    set first [expr {$axis - ($fingers - 1) / 2.0 - 0.25}]
    set last [expr {$first + $fingers - 1}]
    set sp_x [expr {$first - 0.5}]
    set sn_x [expr {$last + 1.0}]

    # bit 0 sits between the array and the buses of the other bits, and takes its tracks straight down
    if {$bit == 0} {
        set sp_x [expr {8 * $pitch_x + 1.8}]
        set sn_x [expr {2 * $axis - $sp_x}]
        set first [expr {$sp_x + 0.5}]
        set last $first
        set bias_y [expr {$pad - 0.55}]
    } else {
        tap p [expr {$spine_left - 0.3}] [expr {$spine_right + 0.3}] [expr {$top - 0.9}]
    }

    # sp bridges and sn bridges join on two metal2 lines along the top of the fingers
    set sp_line [expr {$finger_top - 0.4}]
    set sn_line [expr {$finger_top - 0.9}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        place $switch_cell($width) [expr {$first + $finger}] [expr {$finger_top - $width / 2.0 - 0.155}]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$first - 0.5 + $k}]
        rect m1 [expr {$x - 0.395}] $bottom [expr {$x + 0.395}] $finger_top
        via via1 $x [expr {$k % 2 ? $sn_line : $sp_line}]
    }
    rect m2 $sp_x [expr {$sp_line - 0.15}] [expr {$first - 0.5 + 2 * ($fingers / 2)}] [expr {$sp_line + 0.15}]
    rect m2 [expr {$first + 0.5}] [expr {$sn_line - 0.15}] $sn_x [expr {$sn_line + 0.15}]

    # each riser runs from the bus past the near head of its resistor to its line; the far heads take m
    foreach net [list sp$bit sn$bit] x [list $sp_x $sn_x] side {-1 1} line [list $sp_line $sn_line] {
        rect m2 [expr {$x - 0.15}] [expr {$line - 0.15}] [expr {$x + 0.15}] [bus_y $net]
        if {$bit != 0} {
            via via2 $x [bus_y $net]
            bus_reach $net $x
        }
        via via1 $x $resistor_y
        place $resistor_cell [expr {$x + $side * 15.5}] $resistor_y 90
        set far [expr {$x + $side * 30.15}]
        via via1 $far $resistor_y
        via via1 $far $bias_y
        rect m2 [expr {$far - 0.15}] $bias_y [expr {$far + 0.15}] $resistor_y
    }
    set bias_end [expr {[wire_x m$bit] - 1.0}]
    rect m1 [expr {$sp_x - 30.3}] [expr {$bias_y - 0.15}] $bias_end [expr {$bias_y + 0.15}]
    stack $bias_end $bias_y 1 3
    rect m3 [expr {[wire_x m$bit] - 0.2}] [expr {[wire_y m$bit] - 0.2}] [expr {[wire_x m$bit] + 0.2}] $bias_y
    set gate_end [expr {[wire_x g$bit] - 1.0}]
    rect m1 [expr {$first - 0.145}] [expr {$pad - 0.115}] $gate_end [expr {$pad + 0.115}]
    stack $gate_end $pad 1 3
    rect m3 [expr {[wire_x g$bit] - 0.2}] [expr {[wire_y g$bit] - 0.2}] [expr {[wire_x g$bit] + 0.2}] $pad
}

# driver row: for each bit inverter c (b to m, its PMOS source on vmid, its body on the well's vdd),
# inverter a (b to bn) and inverter b (bn to g, its PMOS source on vhigh); b runs from c's gate to
# a's on metal1
set n_c 1
set p_c 8
set x_c [expr {$axis + 10.4}]
set drivers_left [expr {$x_c - 2.0}]
set vmid_y [expr {$pmos_bottom + $p_c + 1.0}]
set vhigh_y [expr {$vmid_y + 0.9}]
foreach {bit switch} $switches {
    lassign $switch fingers width n_a p_a n_b p_b
    set x_a [expr {$x_c + 1.5}]
    set x_b [expr {$x_a + 1.5}]
    foreach x [list $x_c $x_a $x_b] n [list $n_c $n_a $n_b] p [list $p_c $p_a $p_b] {
        place $pmos_cell($p) $x [expr {$pmos_bottom + $p / 2.0 - 0.18}]
        place $nmos_cell($n) $x [expr {$nmos_top - $n / 2.0 + 0.155}]
        rect m1 [expr {$x - 0.145}] [expr {$nmos_top + 0.16}] [expr {$x + 0.145}] [expr {$pmos_bottom - 0.205}]
        if {$x == $x_c} {
            rect m1 [expr {$x - 0.335}] [expr {$pmos_bottom + $p}] [expr {$x - 0.105}] $vmid_y
            stack [expr {$x - 0.22}] $vmid_y 1 3 -0.8
        } elseif {$x == $x_b} {
            rect m1 [expr {$x - 0.335}] [expr {$pmos_bottom + $p}] [expr {$x - 0.105}] $vhigh_y
            stack [expr {$x - 0.22}] $vhigh_y 1 3 -0.45
        } else {
            rect m1 [expr {$x - 0.335}] [expr {$pmos_bottom + $p}] [expr {$x - 0.105}] $rail_vdd
        }
        rect m1 [expr {$x - 0.335}] $rail_vss [expr {$x - 0.105}] [expr {$nmos_top - $n}]
        via via1 [expr {$x + 0.3}] [expr {$pmos_bottom + 0.4}]
        via via1 [expr {$x + 0.3}] [expr {$nmos_top - 0.4}]
    }
    set middle [expr {($nmos_top + $pmos_bottom) / 2}]
    rect m1 $x_c [expr {$middle - 0.15}] $x_a [expr {$middle + 0.15}]
    rect m2 [expr {$x_a + 0.15}] [expr {$middle - 0.15}] [expr {$x_b - 0.15}] [expr {$middle + 0.15}]
    via via1 [expr {$x_b - 0.15}] $middle
    rect m2 [expr {$x_a + 0.15}] [expr {$nmos_top - 0.4}] [expr {$x_a + 0.45}] [expr {$pmos_bottom + 0.4}]
    foreach x [list $x_c $x_b] net [list m$bit g$bit] {
        rect m2 [expr {$x + 0.15}] [expr {$nmos_top - 0.4}] [expr {$x + 0.45}] [wire_y $net]
        via via2 [expr {$x + 0.3}] [wire_y $net]
        rect m3 [expr {$x + 0.3}] [expr {[wire_y $net] - 0.2}] [expr {[wire_x $net] + 0.2}] [expr {[wire_y $net] + 0.2}]
    }
    label_port b$bit m1 $x_a $middle
    set x_c [expr {$x_c + 6.0}]
}
set drivers_right [expr {$x_c - 6.0 + 5.0}]

# vmid along the driver row on metal3, above the PMOS of the c inverters
rect m3 $drivers_left [expr {$vmid_y - 0.2}] [expr {$x_c - 6.0}] [expr {$vmid_y + 0.2}]
label_port vmid m3 [expr {$drivers_left + 0.5}] $vmid_y

# vhigh above it, for the b inverters
rect m3 $drivers_left [expr {$vhigh_y - 0.2}] [expr {$x_c - 6.0 + 1.5 + 1.5}] [expr {$vhigh_y + 0.2}]
label_port vhigh m3 [expr {$drivers_left + 0.5}] $vhigh_y

# buses
foreach net [array names bus_low] {
    if {$bus_low($net) > $bus_high($net)} {
        continue
    }
    set y [bus_y $net]
    rect m3 [expr {$bus_low($net) - 0.25}] [expr {$y - 0.2}] [expr {$bus_high($net) + 0.25}] [expr {$y + 0.2}]
}

# rails, taps and wells
tap p [expr {$spine_left - 0.3}] [expr {$spine_right + 0.3}] [expr {$rail_vss - 0.7}]
rect m1 [expr {$spine_left - 0.3}] [expr {$rail_vss - 0.3}] [expr {$spine_right + 0.3}] [expr {$rail_vss + 0.3}]
rect m1 [expr {$spine_left - 0.3}] [expr {$rail_vss - 0.9}] [expr {$spine_left + 0.3}] $rail_vss
rect m1 [expr {$spine_right - 0.3}] [expr {$rail_vss - 0.9}] [expr {$spine_right + 0.3}] $rail_vss
set well_left [expr {$drivers_left - 0.5}]
set well_right [expr {$drivers_right + 0.5}]
rect nwell $well_left [expr {$pmos_bottom - 0.7}] $well_right [expr {$rail_vdd + 0.2}]
tap n [expr {$well_left + 0.5}] [expr {$well_right - 0.5}] [expr {$rail_vdd - 0.6}]
rect m1 [expr {$well_left + 0.5}] [expr {$rail_vdd - 0.3}] [expr {$well_right - 0.5}] [expr {$rail_vdd + 0.3}]
rect m1 [expr {$well_left + 0.5}] [expr {$rail_vdd - 0.8}] [expr {$well_left + 1.1}] $rail_vdd
rect m1 [expr {$well_right - 1.1}] [expr {$rail_vdd - 0.8}] [expr {$well_right - 0.5}] $rail_vdd
label_port vdd m1 [expr {$well_left + 1.5}] $rail_vdd
label_port vss m1 $axis $rail_vss

select top cell
port makeall
file mkdir build/gds
gds write build/gds/pesca_cap_bank.gds
quit -noprompt
