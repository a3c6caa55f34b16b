# Joins the parallel fingers of each transistor in a netlist extracted by Magic, so that a
# drawn block simulates in the time of its schematic. Every other line is kept as it is.
# A finger group becomes one instance of the kit's device with the finger's own w and l
# (its model bin), the mean of the fingers' junction sizes, m for the count, and mult for
# the count as well, which scales the kit's mismatch draw to the group's whole area.
#
#   tclsh tools/join_fingers.tcl build/extracted/CELL.spice build/joined/CELL.spice

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/join_fingers.tcl EXTRACTED JOINED"
    exit 2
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
              $line -> drain gate source body model rest]} {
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
    set ends [lsort [list $drain $source]]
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
        puts $out "Xj$index $first $gate $second $body $model w=$w l=$l [join $sizes] mult=$count m=$count"
        incr index
    } else {
        puts $out $line
    }
}
close $out
puts "join_fingers: $fingers fingers in $index devices, [file tail $target]"
