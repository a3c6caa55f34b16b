namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable clocks {clk div}
    # a worst slack this large means that no path was timed
    variable unconstrained_ns 1e3
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# NAME: VALUE lines of make flow-settings
proc flow::settings {text} {
    set settings [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            error "unparsed setting: $line"
        }
        dict set settings $name [string trim $value]
    }
    foreach name {WORK RESULTS_DIR REPORTS_DIR LOG_DIR RCX_RULES SLOW_LIB_FILES FAST_LIB_FILES} {
        if {![dict exists $settings $name] || [dict get $settings $name] eq ""} {
            error "the flow does not set $name"
        }
    }
    return $settings
}

# The detailed router writes an empty report when it ends clean.
proc flow::report_violations {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "the router's report lists no violation but is not empty"
    }
    return $count
}

# the count of the router's last pass, which only a finished detailed route prints
proc flow::log_violations {text} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        error "the router's log has no count of violations"
    }
    return [lindex $counts end]
}

proc flow::violations {report log} {
    set listed [report_violations $report]
    set counted [log_violations $log]
    if {$listed != $counted} {
        error "the router's report lists $listed violations and its log counts $counted"
    }
    return $listed
}

# name = number lines of flow/timing.tcl, checked for a routed and constrained block
proc flow::timing_figures {text} {
    variable clocks
    variable unconstrained_ns
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
            error "$name is not a number: $value"
        }
        dict set figures $name $value
    }
    set names [list unrouted_nets registers setup_slack hold_slack]
    foreach clock $clocks {
        lappend names registers_$clock
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the timing run printed no $name"
        }
    }

    if {[dict get $figures unrouted_nets] != 0} {
        error "[dict get $figures unrouted_nets] signal nets have no wire"
    }
    set clocked 0
    foreach clock $clocks {
        set count [dict get $figures registers_$clock]
        if {$count <= 0} {
            error "no register is clocked by $clock"
        }
        incr clocked $count
    }
    if {$clocked != [dict get $figures registers]} {
        error "$clocked of [dict get $figures registers] registers are clocked by $clocks"
    }
    foreach name {setup_slack hold_slack} {
        if {abs([dict get $figures $name]) >= $unconstrained_ns} {
            error "$name of [dict get $figures $name] ns: no path was timed"
        }
    }
    return [dict create setup [dict get $figures setup_slack] hold [dict get $figures hold_slack]]
}

proc flow::run {log args} {
    if {[catch {exec {*}$args >$log 2>@1} message]} {
        set lines [split [string trimright [read_text $log]] \n]
        error "[lindex $args 0] failed: [join [lrange $lines end-20 end] \n]"
    }
}

proc flow::main {} {
    variable root
    variable corners
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set directory [file normalize $::env(SIGNOFF_DIR)]
    cd $root

    run [file join $directory make.log] make --no-print-directory flow
    run [file join $directory settings.log] make --no-print-directory -s flow-settings
    set settings [settings [read_text [file join $directory settings.log]]]
    set work [dict get $settings WORK]
    set results [file join $work [dict get $settings RESULTS_DIR]]
    set reports [file join $work [dict get $settings REPORTS_DIR]]
    set logs [file join $work [dict get $settings LOG_DIR]]

    set database [file join $results 6_final.odb]
    foreach path [list [file join $results 5_route.odb] $database] {
        if {![file isfile $path] || [file size $path] == 0} {
            error "$path: no routed database"
        }
    }
    set count [violations [read_text [file join $reports 5_route_drc.rpt]] \
        [read_text [file join $logs 5_2_route.log]]]

    set slacks [dict create]
    foreach corner $corners {
        set liberty [dict get $settings [string toupper $corner]_LIB_FILES]
        if {[llength $liberty] != 1} {
            error "the $corner corner has [llength $liberty] Liberty files, not one"
        }
        set ::env(TIMING_ODB) [file normalize $database]
        set ::env(TIMING_LIBERTY) $liberty
        set ::env(TIMING_SDC) [file join $root flow pesca_cal.sdc]
        set ::env(TIMING_RCX_RULES) [dict get $settings RCX_RULES]
        set ::env(TIMING_SPEF) [file join $directory $corner.spef]
        set log [file join $directory timing_$corner.log]
        run $log openroad -exit -no_init -threads 1 [file join $root flow timing.tcl]
        dict set slacks $corner [timing_figures [read_text $log]]
    }

    puts "route_violations = $count"
    foreach corner $corners {
        puts "setup_slack_${corner}_ns = [dict get $slacks $corner setup]"
        puts "hold_slack_${corner}_ns = [dict get $slacks $corner hold]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
