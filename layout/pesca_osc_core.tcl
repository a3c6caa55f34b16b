# sizes, as in spice/pesca_osc_core.spice (w is the total width)
set pair_p_w 280
set pair_p_l 0.15
set pair_p_nf 56
set pair_n_w 100
set pair_n_l 0.15
set pair_n_nf 40
set couple_w 17
set couple_l 17
set res_w 0.69
set rbias_l 4
set rtop_l 1
set rbot_l 7
set decap_w 30
set decap_l 30
set foot_w 16
set foot_l 0.15
set foot_nf 4
set keysw_w 2
set keysw_l 0.15
set hold_w 4
set hold_l 0.15
set hold_nf 2

# strap widths
set strap 5.0
set rail 2.0

# drawing helpers, in um on the 5 nm grid

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Cuts are painted last, because paint over a contact can replace it.
set cuts {}
proc via {cut x0 y0 x1 y1} {
    global cuts
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
    foreach layer $layers {
        rect $layer [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    }
    lappend cuts [list $cut $x0 $y0 $x1 $y1]
}

proc stack {from to x y {half 0.2}} {
    set order {metal1 via1 metal2 via2 metal3 via3 metal4}
    set start [lsearch $order $from]
    set end [lsearch $order $to]
    for {set i [expr {$start + 1}]} {$i < $end} {incr i 2} {
        via [lindex $order $i] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    set name [getcell $cell child 0 0 parent [grid $x]um [grid $y]um $orient]
    select cell $name
    set bbox {}
    foreach v [box values] {lappend bbox [expr {$v * [cif scale out]}]}
    select clear
    return $bbox
}

# kit transistor of fw per finger with its guard ring, as a dict of the figures the wiring needs
proc mos {type fw l nf x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $fw l $l nf $nf guard 1 viagl 100 viagr 100]
    # head of a gate contact above the diffusion, as the generator draws it
    set head [expr {$type eq "nfet" ? 0.11 : 0.155}]
    set device [dict create x $x y $y fw $fw l $l nf $nf head $head \
        pitch [expr {$l + 0.33}] bbox [place $cell $x $y]]

    # The generator contacts odd gates at the top and even ones at the bottom. Poly
    # bridges as tall as the heads join each finger pair at both ends, so every
    # finger is fed from both ends through its pair's two contacts.
    set top [expr {$y + $fw / 2}]
    set foot [expr {$y - $fw / 2}]
    set reach [expr {$head + 0.33}]
    for {set i 0} {$i + 1 < $nf} {incr i 2} {
        rect poly [expr {[finger $device $i] - $l / 2}] [expr {$top + 0.10}] \
            [expr {[finger $device [expr {$i + 1}]] + 0.165}] [expr {$top + $reach}]
        rect poly [expr {[finger $device $i] - 0.165}] [expr {$foot - $reach}] \
            [expr {[finger $device [expr {$i + 1}]] + $l / 2}] [expr {$foot - 0.10}]
    }

    # bottom contacts lengthened to the least metal1 area, for those left unstrapped
    set bottom [expr {$y - $fw / 2 - $head}]
    for {set i 0} {$i < $nf} {incr i [expr {$nf > 1 ? 2 : 1}]} {
        set xf [finger $device $i]
        rect metal1 [expr {$xf - 0.145}] [expr {$bottom - 0.4}] [expr {$xf + 0.145}] [expr {$bottom - 0.05}]
    }
    return $device
}

proc stripe {device j} {
    dict with device {}
    return [expr {$x + ($j - $nf / 2.0) * $pitch}]
}

proc finger {device i} {
    dict with device {}
    return [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
}

proc middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

proc top_of {device} {
    return [expr {[dict get $device y] + [dict get $device fw] / 2}]
}

# one of n equal bands across the fingers, counted from the bottom
proc band_y {device n k {gap 0.4}} {
    set h [expr {([dict get $device fw] - 0.2 - $gap * ($n - 1)) / $n}]
    set y0 [expr {[dict get $device y] - [dict get $device fw] / 2 + 0.1 + $k * ($h + $gap)}]
    return [list $y0 [expr {$y0 + $h}]]
}

# horizontal metal2 track, doubled in metal3, with vias down to the given stripes
proc band {device yrange x0 x1 stripes {double 1}} {
    lassign $yrange y0 y1
    rect metal2 $x0 $y0 $x1 $y1
    if {$double} {
        via via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
    }
    foreach j $stripes {pick $device $j $yrange}
}

# Two nets on two levels that change places at the centre of a row, so that the
# halves of one mirror those of the other. Net a crosses in metal2 at xa and net b
# in metal3 at xa - 0.96, both on picks of their own. la and lb are the levels of a
# and b left of the crossing, and each net's ends are given from left to right.
# Doubled lines carry metal3 over their whole length, single ones only where b crosses.
proc cross {la lb xa a_ends b_ends {double 1}} {
    set xb [expr {$xa - 0.96}]
    lassign $la la0 la1
    lassign $lb lb0 lb1
    lassign $a_ends ax0 ax1
    lassign $b_ends bx0 bx1
    set y0 [expr {min($la0, $lb0)}]
    set y1 [expr {max($la1, $lb1)}]
    rect metal2 $ax0 $la0 [expr {$xa + 0.3}] $la1
    rect metal2 [expr {$xa - 0.3}] $y0 [expr {$xa + 0.3}] $y1
    rect metal2 [expr {$xa - 0.3}] $lb0 $ax1 $lb1
    rect metal2 $bx0 $lb0 [expr {$xa - 0.44}] $lb1
    rect metal2 [expr {$xa + 0.44}] $la0 $bx1 $la1
    rect metal3 [expr {$xb - 0.3}] $y0 [expr {$xb + 0.3}] $y1
    if {$double} {
        rect metal3 $bx0 $lb0 [expr {$xb + 0.3}] $lb1
        rect metal3 [expr {$xb - 0.3}] $la0 $bx1 $la1
        rect metal3 $ax0 $la0 [expr {$xb - 0.6}] $la1
        rect metal3 [expr {$xb + 0.6}] $lb0 $ax1 $lb1
        via via2 [expr {$ax0 + 0.05}] [expr {$la0 + 0.05}] [expr {$xb - 0.65}] [expr {$la1 - 0.05}]
        via via2 [expr {$xa - 0.25}] [expr {$lb0 + 0.05}] [expr {$ax1 - 0.05}] [expr {$lb1 - 0.05}]
        via via2 [expr {$bx0 + 0.05}] [expr {$lb0 + 0.05}] [expr {$xb + 0.25}] [expr {$lb1 - 0.05}]
        via via2 [expr {$xa + 0.49}] [expr {$la0 + 0.05}] [expr {$bx1 - 0.05}] [expr {$la1 - 0.05}]
    } else {
        rect metal3 [expr {$xb - 1.3}] $lb0 [expr {$xb + 0.3}] $lb1
        rect metal3 [expr {$xb - 0.3}] $la0 [expr {$xa + 1.7}] $la1
        via via2 [expr {$xb - 1.25}] [expr {$lb0 + 0.05}] [expr {$xb + 0.25}] [expr {$lb1 - 0.05}]
        via via2 [expr {$xa + 0.49}] [expr {$la0 + 0.05}] [expr {$xa + 1.65}] [expr {$la1 - 0.05}]
    }
}

# the level of net a or b of a crossing at x
proc level {la lb xa net x} {
    if {$net eq "a"} {
        return [expr {$x <= $xa ? $la : $lb}]
    }
    return [expr {$x <= $xa - 0.96 ? $lb : $la}]
}

# metal1 from the gate contact of finger i to a track above (side 1) or below (side -1)
proc gate_stub {device i yrange {side 1}} {
    lassign $yrange y0 y1
    set xf [finger $device $i]
    set pad [expr {[dict get $device y] + $side * ([dict get $device fw] / 2 + [dict get $device head] + 0.05)}]
    if {$side > 0} {
        rect metal1 [expr {$xf - 0.145}] $pad [expr {$xf + 0.145}] $y1
    } else {
        rect metal1 [expr {$xf - 0.145}] $y0 [expr {$xf + 0.145}] $pad
    }
    via via1 [expr {$xf - 0.13}] [expr {$y0 + 0.05}] [expr {$xf + 0.13}] [expr {$y1 - 0.05}]
}

# via1 from stripe j to a band
proc pick {device j yrange} {
    lassign $yrange y0 y1
    set xs [stripe $device $j]
    via via1 [expr {$xs - 0.13}] [expr {$y0 + 0.05}] [expr {$xs + 0.13}] [expr {$y1 - 0.05}]
}

# shorts the end dummy pair to its outer stripe, clear of the next gate contact
proc dummy_tie {device side} {
    set nf [dict get $device nf]
    set top [top_of $device]
    set y1 [expr {$top + [dict get $device head] + 0.28}]
    if {$side < 0} {
        rect metal1 [expr {[stripe $device 0] - 0.115}] [expr {$top - 0.3}] [expr {[finger $device 1] + 0.145}] $y1
    } else {
        rect metal1 [expr {[finger $device [expr {$nf - 1}]] - 0.145}] [expr {$top - 0.3}] [expr {[stripe $device $nf] + 0.115}] $y1
    }
}

# x of the metal1 side of the guard ring, at one end
proc ring_x {device side} {
    dict with device {}
    return [expr {$x + $side * ($nf / 2.0 * $pitch + 0.57)}]
}

proc track_above {device k {pitch 1.0}} {
    set y0 [expr {[lindex [dict get $device bbox] 3] + 0.4 + $k * $pitch}]
    return [list $y0 [expr {$y0 + 0.6}]]
}

proc track_below {device k {clear 0} {pitch 1.0}} {
    set y1 [expr {[lindex [dict get $device bbox] 1] - 0.4 - $clear - $k * $pitch}]
    return [list [expr {$y1 - 0.6}] $y1]
}

# kit resistor, standing, placed by the centre of its top pad; returns the bottom pad centre
proc resistor {w l x ytop} {
    set cell [magic::gencell_makecell \
        sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] \
        w $w l $l guard 0]
    set pad [expr {($l - 0.16) / 2 + 1.08}]
    place $cell $x [expr {$ytop - $pad}]
    return [expr {$ytop - 2 * $pad}]
}

cellname create pesca_osc_core
load pesca_osc_core

# pairs: one finger row each, dummy pairs at both ends, A and B pairs alternate
set nmos [mos nfet [expr {double($pair_n_w) / $pair_n_nf}] $pair_n_l [expr {2 * $pair_n_nf + 4}] 0 0]
set gap 1.0

# Gate tracks are single metal2, 1.4 um apart, and the pmos bands 1.6 um apart,
# because every femtofarad on the tank lowers the band.
set pitch 2.0
set double 0
set band_gap 1.6
set nmos_top [lindex [track_above $nmos 1 $pitch] 1]
set pmos_fw [expr {double($pair_p_w) / $pair_p_nf}]
set pmos_y [expr {$nmos_top + $gap + $pitch + 1.0 + $pmos_fw / 2 + 1.1}]
set pmos [mos pfet $pmos_fw $pair_p_l [expr {2 * $pair_p_nf + 4}] 0 $pmos_y]

set strap_in [expr {max([lindex [dict get $pmos bbox] 2], [lindex [dict get $nmos bbox] 2]) + 1.0}]
set strap_out [expr {$strap_in + $strap}]
set strap_via [expr {$strap_in + 2.0}]

# Drains of A pairs are outp and of B pairs outn. The outp and outn bands and the
# two gate tracks on each side of a row cross at its centre, so that the wiring of
# one half of the tank mirrors the other.
foreach name {pmos nmos} {
    set nf [dict get [set $name] nf]
    set a {}
    set b {}
    set source {}
    for {set j 0} {$j <= $nf} {incr j 2} {lappend source $j}
    for {set u 1} {$u < $nf / 2 - 1} {incr u} {
        if {$u % 2} {lappend a [expr {2 * $u + 1}]} else {lappend b [expr {2 * $u + 1}]}
    }
    set centre [expr {$nf / 2 + 1}]
    if {[lsearch $a $centre] < 0 || [lsearch $b [expr {$centre - 2}]] < 0} {
        error "$name: no A pair right of the centre with a B pair left of it"
    }
    dict set $name source $source
    dict set $name a $a
    dict set $name b $b
    dict set $name centre $centre
    dummy_tie [set $name] -1
    dummy_tie [set $name] 1
}

# A and B drain bands crossing, each joined to its own strap, picks on the level it has there
proc drain_bands {device la lb reach} {
    dict with device {}
    set xa [stripe $device $centre]
    cross $la $lb $xa [list [expr {-$reach}] [stripe $device [lindex $a end]]] \
        [list [stripe $device [lindex $b 0]] $reach]
    foreach net {a b} {
        foreach j [set $net] {pick $device $j [level $la $lb $xa $net [stripe $device $j]]}
    }
}

# A and B gate tracks crossing above (side 1) or below (side -1), with a stub from each pair's contact
proc gate_tracks {device side la lb a_end b_end {double 1}} {
    dict with device {}
    set shift [expr {$side > 0 ? 0 : -1}]
    set xa [finger $device [expr {$centre + $shift}]]
    cross $la $lb $xa [list [expr {[finger $device [expr {[lindex $a 0] + $shift}]] - 0.3}] $a_end] \
        [list $b_end [expr {[finger $device [expr {[lindex $b end] + $shift}]] + 0.3}]] $double
    foreach net {a b} {
        foreach j [set $net] {
            set i [expr {$j + $shift}]
            gate_stub $device $i [level $la $lb $xa $net [finger $device $i]] $side
        }
    }
}

# pmos: vdd band on top, outp and outn bands below it, gate tracks above and below the ring
set left_ring [ring_x $pmos -1]
set right_ring [ring_x $pmos 1]
band $pmos [band_y $pmos 3 2 $band_gap] [expr {$left_ring - 0.2}] [expr {$right_ring + 0.2}] [dict get $pmos source]
foreach side {-1 1} {
    via via1 [expr {[ring_x $pmos $side] - 0.13}] [expr {[lindex [band_y $pmos 3 2 $band_gap] 0] + 0.05}] \
        [expr {[ring_x $pmos $side] + 0.13}] [expr {[lindex [band_y $pmos 3 2 $band_gap] 1] - 0.05}]
}
drain_bands $pmos [band_y $pmos 3 1 $band_gap] [band_y $pmos 3 0 $band_gap] $strap_via
gate_tracks $pmos 1 [track_above $pmos 1 $pitch] [track_above $pmos 0] $strap_via [expr {-$strap_via}] $double
gate_tracks $pmos -1 [track_below $pmos 1 0 $pitch] [track_below $pmos 0] $strap_via [expr {-$strap_via}] $double

# nmos: tail band at the bottom, outp and outn bands above it, the tail sheet and
# gate tracks below the ring, and gate tracks above it
band $nmos [band_y $nmos 3 0] [expr {[stripe $nmos 0] - 0.2}] [expr {[stripe $nmos [dict get $nmos nf]] + 0.2}] [dict get $nmos source]
drain_bands $nmos [band_y $nmos 3 1] [band_y $nmos 3 2] $strap_via
set tail_clear 1.2
set tail_y0 [expr {[lindex [dict get $nmos bbox] 1] - $tail_clear}]
rect metal3 [expr {[stripe $nmos 0] - 0.2}] $tail_y0 [expr {[stripe $nmos [dict get $nmos nf]] + 0.2}] [lindex [band_y $nmos 3 0] 1]
gate_tracks $nmos 1 [track_above $nmos 1 $pitch] [track_above $nmos 0] [expr {$strap_in + 1.0}] [expr {-$strap_in - 1.0}] $double
gate_tracks $nmos -1 [track_below $nmos 1 $tail_clear $pitch] [track_below $nmos 0 $tail_clear] \
    [expr {$strap_in + 1.0}] [expr {-$strap_in - 1.0}] $double

# coupling capacitors outside the tank straps, top plates on the straps
set couple [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $couple_w l $couple_l]
set couple_y [expr {([lindex [track_above $nmos 0] 0] + [lindex [track_above $nmos 1 $pitch] 1]) / 2}]
set couple_x [expr {$strap_out - 1.0 + $couple_w / 2.0 + 0.535}]
set cc1 [place $couple $couple_x $couple_y]
set cc2 [place $couple [expr {-$couple_x}] $couple_y h]
# gate tracks doubled from the row's end, in metal3 alone over the bottom plates, as via2 must keep off the MIM
set row_end [expr {[ring_x $nmos 1] + 0.5}]
foreach track [list [track_above $nmos 0] [track_below $nmos 0 $tail_clear]] {
    lassign $track y0 y1
    rect metal3 $row_end $y0 [expr {[lindex $cc1 0] + 1.0}] $y1
    rect metal3 [expr {[lindex $cc2 2] - 1.0}] $y0 [expr {-$row_end}] $y1
    via via2 [expr {$row_end + 0.05}] [expr {$y0 + 0.05}] [expr {$strap_in + 0.95}] [expr {$y1 - 0.05}]
    via via2 [expr {-$strap_in - 0.95}] [expr {$y0 + 0.05}] [expr {-$row_end - 0.05}] [expr {$y1 - 0.05}]
}
set plate_strip [expr {$couple_x + $couple_w / 2.0 + 0.67}]

# vdd rail above the pmos gate tracks, tied to the pmos ring
set rail_y0 [expr {[lindex [track_above $pmos 1 $pitch] 1] + 1.6}]
set rail_y1 [expr {$rail_y0 + $rail}]
set edge [expr {$plate_strip + 2.0}]
band $pmos [list $rail_y0 $rail_y1] [expr {-$edge}] $edge {}
foreach side {-1 1} {
    set xr [ring_x $pmos $side]
    rect metal1 [expr {$xr - 0.115}] $pmos_y [expr {$xr + 0.115}] $rail_y1
    via via1 [expr {$xr - 0.13}] [expr {$rail_y0 + 0.05}] [expr {$xr + 0.13}] [expr {$rail_y1 - 0.05}]
}

# tank hold switches over the straps, key switches over the bottom-plate strips
set small_y [expr {$rail_y1 + 0.6 + $hold_w / $hold_nf / 2.0 + 1.1}]
set switches {}
foreach side {-1 1} {
    lappend switches [mos pfet [expr {double($hold_w) / $hold_nf}] $hold_l $hold_nf [expr {$side * ($strap_in + $strap / 2)}] $small_y] hold_n
    lappend switches [mos pfet $keysw_w $keysw_l 1 [expr {$side * $plate_strip}] $small_y] key
}
set hold_n_track [track_above [lindex $switches 0] 0]
set key_track [track_above [lindex $switches 0] 1]
foreach {device gate} $switches {
    set nf [dict get $device nf]
    set xd [dict get $device x]
    band $device [band_y $device 2 1] [expr {[ring_x $device -1] - 0.2}] [expr {[ring_x $device 1] + 0.2}] [expr {$nf > 1 ? {0 2} : {0}}]
    band $device [band_y $device 2 0] [expr {[stripe $device 0] - 0.2}] [expr {[stripe $device $nf] + 0.2}] 1
    foreach side {-1 1} {
        set xr [ring_x $device $side]
        via via1 [expr {$xr - 0.13}] [expr {[lindex [band_y $device 2 1] 0] + 0.05}] \
            [expr {$xr + 0.13}] [expr {[lindex [band_y $device 2 1] 1] - 0.05}]
        rect metal1 [expr {$xr - 0.115}] $rail_y0 [expr {$xr + 0.115}] [dict get $device y]
        via via1 [expr {$xr - 0.13}] [expr {$rail_y0 + 0.05}] [expr {$xr + 0.13}] [expr {$rail_y1 - 0.05}]
    }
    gate_stub $device [expr {$nf - 1}] [set ${gate}_track]
    set drain_y [middle [band_y $device 2 0]]
    stack metal3 metal4 $xd $drain_y
    if {$gate eq "hold_n"} {
        rect metal4 [expr {$xd - $strap / 2}] [expr {[lindex [band_y $nmos 3 1] 0] - 0.5}] [expr {$xd + $strap / 2}] [expr {$drain_y + 0.3}]
    } else {
        rect metal4 [expr {$xd - 0.24}] $couple_y [expr {$xd + 0.24}] [expr {$drain_y + 0.3}]
    }
}
rect metal2 [expr {-$strap_out}] [lindex $hold_n_track 0] $strap_out [lindex $hold_n_track 1]
rect metal2 [expr {-$edge}] [lindex $key_track 0] $edge [lindex $key_track 1]

# tank straps, outp on the left and outn on the right, on the same levels
foreach yrange [list [band_y $pmos 3 1 $band_gap] [track_above $pmos 0] [track_below $pmos 0] [band_y $nmos 3 1]] {
    lassign $yrange y0 y1
    foreach side {-1 1} {
        foreach cut {via2 via3} {
            via $cut [expr {$side * ($strap_in + 1.0) - 0.9}] [expr {$y0 + 0.05}] \
                [expr {$side * ($strap_in + 1.0) + 0.9}] [expr {$y1 - 0.05}]
        }
    }
}

# bias divider on the centre line, gate resistors under the coupling capacitors
set rtop_pad [expr {[lindex [track_below $nmos 1 $tail_clear $pitch] 0] - 1.3}]
set bias_y [expr {[resistor $res_w $rtop_l 0 $rtop_pad] - 2.0}]
set foot_pad [resistor $res_w $rbot_l 0 [expr {$bias_y - 2.0}]]
rect metal1 -0.295 [expr {$bias_y - 2.0}] 0.295 [expr {$bias_y + 2.0}]
via via1 -0.13 [expr {$bias_y - 0.3}] 0.13 [expr {$bias_y + 0.3}]
rect metal2 [expr {-$couple_x}] [expr {$bias_y - 0.4}] $couple_x [expr {$bias_y + 0.4}]
set couple_bottom [expr {$couple_y - $couple_l / 2.0 - 0.2}]
foreach side {-1 1} {
    set xb [expr {$side * $couple_x}]
    set gate_pad [expr {$bias_y + 2 * (($rbias_l - 0.16) / 2 + 1.08)}]
    resistor $res_w $rbias_l $xb $gate_pad
    via via1 [expr {$xb - 0.13}] [expr {$bias_y - 0.3}] [expr {$xb + 0.13}] [expr {$bias_y + 0.3}]
    stack metal1 metal3 $xb $gate_pad
    rect metal3 [expr {$xb - 0.3}] [expr {min($gate_pad, $couple_bottom) - 0.3}] [expr {$xb + 0.3}] [expr {max($gate_pad, $couple_bottom) + 0.3}]
}

# vdd down the centre to the divider, hold_n beside it
stack metal1 metal4 0 $rtop_pad
rect metal4 -1.0 [expr {$rtop_pad - 0.3}] 1.0 $rail_y1
foreach yrange [list [band_y $pmos 3 2 $band_gap] [list $rail_y0 $rail_y1]] {
    lassign $yrange y0 y1
    via via3 -0.9 [expr {$y0 + 0.05}] 0.9 [expr {$y1 - 0.05}]
}

# foot switch under the divider
set foot_y [expr {$foot_pad - 1.05 - 3.0 - $foot_w / $foot_nf / 2.0}]
set foot [mos nfet [expr {double($foot_w) / $foot_nf}] $foot_l $foot_nf 0 $foot_y]
band $foot [band_y $foot 2 1] [expr {[stripe $foot 0] - 0.2}] [expr {[stripe $foot $foot_nf] + 0.2}] {1 3}
band $foot [band_y $foot 2 0] [expr {[ring_x $foot -1] - 0.2}] [expr {[ring_x $foot 1] + 0.2}] {0 2 4}
foreach side {-1 1} {
    set xr [ring_x $foot $side]
    via via1 [expr {$xr - 0.13}] [expr {[lindex [band_y $foot 2 0] 0] + 0.05}] \
        [expr {$xr + 0.13}] [expr {[lindex [band_y $foot 2 0] 1] - 0.05}]
}
set foot_track [track_above $foot 0]
for {set i 1} {$i < $foot_nf} {incr i 2} {gate_stub $foot $i $foot_track}
band $foot $foot_track [expr {[finger $foot 1] - 0.3}] 3.5 {} 0
set foot_track_y [middle $foot_track]
stack metal1 metal3 0 $foot_pad
rect metal3 -0.3 [lindex [band_y $foot 2 1] 0] 0.3 [expr {$foot_pad + 0.3}]
stack metal2 metal4 3.0 $foot_track_y
stack metal2 metal4 3.0 [middle $hold_n_track]
rect metal4 2.5 [expr {$foot_track_y - 0.3}] 3.5 [expr {[lindex $hold_n_track 1]}]

# decoupling capacitor, top plate up to the bias line
set decap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $decap_w l $decap_l]
set decap_y [expr {[lindex [dict get $foot bbox] 1] - 1.5 - $decap_l / 2.0 - 0.7}]
set cdec [place $decap 0 $decap_y]
stack metal2 metal4 -3.0 $bias_y
rect metal4 -3.5 $decap_y -2.5 [expr {$bias_y + 0.3}]

# vss rail under everything, tied to the nmos rings
set vss_y1 [expr {[lindex $cdec 1] + 0.1}]
set vss_y0 [expr {$vss_y1 - $rail}]
rect metal1 [expr {-$edge}] $vss_y0 $edge $vss_y1
rect metal2 [expr {-$edge}] $vss_y0 $edge $vss_y1
rect metal3 [expr {-$edge}] $vss_y0 $edge $vss_y1
via via1 [expr {-$edge + 0.05}] [expr {$vss_y0 + 0.05}] [expr {$edge - 0.05}] [expr {$vss_y0 + 0.75}]
via via2 [expr {-$edge + 0.05}] [expr {$vss_y0 + 1.05}] [expr {$edge - 0.05}] [expr {$vss_y1 - 0.3}]
foreach device [list $nmos $foot] {
    foreach side {-1 1} {
        set xr [ring_x $device $side]
        rect metal1 [expr {$xr - 0.115}] $vss_y0 [expr {$xr + 0.115}] [dict get $device y]
    }
}

# cuts last
foreach cut $cuts {rect {*}$cut}

# ports
proc pin {name layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make
}
set strap_mid [expr {$strap_in + $strap / 2}]
pin outp metal4 [expr {-$strap_mid - 0.5}] $couple_y [expr {-$strap_mid + 0.5}] [expr {$couple_y + 1.0}]
pin outn metal4 [expr {$strap_mid - 0.5}] $couple_y [expr {$strap_mid + 0.5}] [expr {$couple_y + 1.0}]
pin tail metal3 -1.0 $tail_y0 1.0 [expr {$tail_y0 + 1.0}]
pin hold_n metal2 [expr {-$strap_out}] [lindex $hold_n_track 0] [expr {-$strap_out + 1.0}] [lindex $hold_n_track 1]
pin key metal2 [expr {-$edge}] [lindex $key_track 0] [expr {-$edge + 1.0}] [lindex $key_track 1]
pin vdd metal3 [expr {-$edge}] $rail_y0 [expr {-$edge + 1.0}] $rail_y1
pin vss metal3 [expr {-$edge}] $vss_y0 [expr {-$edge + 1.0}] $vss_y1

select top cell
file mkdir build/gds
gds write build/gds/pesca_osc_core.gds
quit -noprompt
