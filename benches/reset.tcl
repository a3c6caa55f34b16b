namespace eval reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/pesca_cal.sv tb/pesca_cal_reset_tb.sv}
    variable figures {unknown_outputs outputs_checked}
}

proc reset::fail {message} {
    puts stderr "reset: $message"
    exit 1
}

proc reset::run {} {
    variable root
    variable sources
    variable figures

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build reset]
    }
    file mkdir $directory
    set image [file join $directory pesca_cal_reset_tb.vvp]
    set log [file join $directory pesca_cal_reset_tb.log]
    file delete $image $log

    # compile
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$paths 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {![file isfile $image]} {
        fail "iverilog wrote no $image"
    }

    # simulate
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "vvp failed (see $log): [lindex [split $output \n] end]"
    }

    # Every figure must be printed once as a whole number, so that a run that stops
    # early never reads as zero unknowns.
    set values [dict create]
    foreach line [split $output \n] {
        if {[string match "unknown: *" $line]} {
            puts stderr $line
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $figures} {
            fail "unexpected figure '$line' (see $log)"
        }
        if {[dict exists $values $name]} {
            fail "$name is printed twice (see $log)"
        }
        if {![string is digit -strict $value]} {
            fail "$name is '$value', not a count (see $log)"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            fail "no $name in the simulation's output (see $log)"
        }
        puts "$name = [dict get $values $name]"
    }
}

reset::run
