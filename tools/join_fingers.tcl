# Joins the parallel fingers of each transistor in a netlist extracted by Magic, so that a
# drawn block simulates in the time of its schematic. Every other line is kept as it is.
# A finger group becomes one instance of the kit's device with the finger's own w and l
# (its model bin), the mean of the fingers' junction sizes, m for the count, and mult for
# the count as well, which scales the kit's mismatch draw to the group's whole area.
#
# The kit's MOS models have no gate resistance, so a device given with -gate gets its
# gate resistance as a resistor in series with its joined gate. The device is found by
# its type and nets, and one that is not in the netlist is an error.
#
#   tclsh tools/join_fingers.tcl ?-gate "NAME nfet|pfet DRAIN GATE SOURCE OHM"? ... EXTRACTED JOINED

proc usage {} {
    puts stderr "usage: tclsh tools/join_fingers.tcl ?-gate \"NAME nfet|pfet DRAIN GATE SOURCE OHM\"? ... EXTRACTED JOINED"
    exit 2
}

set gates {}
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    if {$option ne "-gate" || [llength $value] != 6} {
        usage
    }
    lassign $value name type drain gate source ohm
    if {$type ni {nfet pfet} || ![string is double -strict $ohm] || $ohm <= 0} {
        usage
    }
    lappend gates $value
}
if {[llength $argv] != 2} {
    usage
}
lassign $argv source target

set in [open $source]
set lines [split [read $in] "\n"]
close $in

proc fail {message} {
    puts stderr "join_fingers: $message"
    exit 1
}

# group the fingers of every transistor
set kept {}
set groups {}
set fingers 0
foreach line $lines {
    if {[string index $line 0] eq "+"} {
        fail "continuation lines are not read: $line"
    }
    if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} \
              $line -> drain gate far body model rest]} {
        lappend kept $line
        continue
    }
    set size [dict create]
    foreach pair $rest {
        if {![regexp {^([a-zA-Z]+)=([-0-9.eE+]+)$} $pair -> key value]} {
            fail "unread parameter '$pair' in: $line"
        }
        dict set size [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $size $key]} { fail "no $key in: $line" }
    }
    if {[dict size $size] != 6} {
        fail "a parameter other than w, l, ad, as, pd and ps in: $line"
    }

    # drain and source are interchangeable, and a finger may be drawn either way round
    set ends [lsort [list $drain $far]]
    if {[lindex $ends 0] ne $drain} {
        set size [dict merge $size [dict create ad [dict get $size as] as [dict get $size ad] \
                                        pd [dict get $size ps] ps [dict get $size pd]]]
    }
    set key [list {*}$ends $gate $body $model [dict get $size w] [dict get $size l]]
    if {![dict exists $groups $key]} {
        lappend kept [list group $key]
        dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    dict with groups $key {
        incr count
        set ad [expr {$ad + [dict get $size ad]}]
        set as [expr {$as + [dict get $size as]}]
        set pd [expr {$pd + [dict get $size pd]}]
        set ps [expr {$ps + [dict get $size ps]}]
    }
    incr fingers
}
if {$fingers == 0} {
    fail "no transistor in $source"
}

# the group of each device given a gate resistance
set nets {}
foreach line $lines {
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] >= 0} break
        dict set nets $word 1
    }
}
set series {}
foreach entry $gates {
    lassign $entry name type drain gate far ohm
    set found {}
    dict for {key group} $groups {
        lassign $key first second group_gate body model
        if {$group_gate eq $gate && [string match "*_${type}_*" $model]
                && [list $first $second] eq [lsort [list $drain $far]]} {
            lappend found $key
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] devices for $name ($type, drain $drain, gate $gate, source $far) in $source"
    }
    if {[dict exists $series [lindex $found 0]]} {
        fail "$name names the device of [lindex [dict get $series [lindex $found 0]] 0] again"
    }
    if {[dict exists $nets ${name}_gate]} {
        fail "$source already has a net ${name}_gate"
    }
    dict set series [lindex $found 0] [list $name $ohm]
}

# write the groups where their first finger stood
file mkdir [file dirname $target]
set out [open $target w]
puts $out "* [file tail $source] with parallel fingers joined by tools/join_fingers.tcl, generated"
set index 0
foreach line $kept {
    if {[string match {group *} $line]} {
        set key [lindex $line 1]
        lassign $key first second gate body model w l
        set group [dict get $groups $key]
        set count [dict get $group count]
        set sizes {}
        foreach name {ad pd as ps} {
            lappend sizes "$name=[format %.6g [expr {[dict get $group $name] / $count}]]"
        }
        if {[dict exists $series $key]} {
            lassign [dict get $series $key] name ohm
            puts $out "R$name $gate ${name}_gate $ohm"
            set gate ${name}_gate
        }
        puts $out "Xj$index $first $gate $second $body $model w=$w l=$l [join $sizes] mult=$count m=$count"
        incr index
    } else {
        puts $out $line
    }
}
close $out
puts "join_fingers: $fingers fingers in $index devices, [dict size $series] gate resistors, [file tail $target]"
