source [file join [file dirname [file normalize [info script]]] .. tools pesca_measure.tcl]

set codes {0 1 2 3 4 7 8 15 16 31 32 63}
set divided_codes {0 63}
# every code starts at its oscillating common mode and is flat from about 5 ns
set window_from 6e-9
set window_to 18e-9
set divide_from 6e-9
set minimum_cycles 20
set minimum_half_cycles 8
set minimum_divider_periods 3
set carrier_hysteresis 0.05
set envelope_span 1e-9
set envelope_pct 3.0
set drift_pct 0.05

# A record that is missing, damaged or cut short fails the run, and so does
# a carrier that is still settling in the window. A whole record with no
# carrier or no prescaler output in it is a result of the circuit: the
# figures that rest on that code are left out, so their rows read as not
# measured, and the figures that rest only on measured codes are still
# printed, so a corner where one end of the band does not start still shows
# the other end.
set failures {}
set missing {}
set frequencies [dict create]
set divide_counts {}
set divided_measured 0
try {
    set directory [measure::environment SIGNOFF_DIR]
    set vdd [measure::supply]

    # mismatch samples judge only the steps, and their decks skip the prescaler
    set sampled [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
    if {$sampled} {
        set divided_codes {}
    }
} on error message {
    puts stderr "tuning_post: $message"
    exit 1
}

foreach code $codes {
    set divided [expr {$code in $divided_codes}]
    try {
        set columns {time vd}
        if {$divided} {
            lappend columns vdiv
        }
        set wave [measure::read_wave [file join $directory tuning_c$code.txt] $columns]
        set time [dict get $wave time]
        set vd [dict get $wave vd]
        measure::check_span $time $window_from $window_to
    } on error message {
        lappend failures "code $code: $message"
        continue
    }
    try {
        set frequency [measure::frequency $time $vd \
            $window_from $window_to 0.0 $carrier_hysteresis $minimum_cycles]
    } on error message {
        lappend missing "code $code, carrier: $message"
        set frequency {}
    }
    if {$frequency ne {}} {
        try {
            measure::check_envelope $time $vd $window_from $window_to $envelope_span $envelope_pct
            measure::check_drift $time $vd $window_from $window_to 0.0 $carrier_hysteresis \
                $minimum_half_cycles $drift_pct
            dict set frequencies $code $frequency
        } on error message {
            lappend failures "code $code: $message"
        }
    }

    # carrier periods per prescaler period, from the end of the kick on
    if {$divided} {
        try {
            set carrier_edges [measure::within \
                [measure::crossings $time $vd 0.0 $carrier_hysteresis rise] $divide_from [lindex $time end]]
            set divider_edges [measure::within [measure::crossings $time [dict get $wave vdiv] \
                [expr {$vdd / 2.0}] [expr {$vdd / 10.0}] rise] $divide_from [lindex $time end]]
            lappend divide_counts {*}[measure::divide_counts $carrier_edges $divider_edges \
                $minimum_divider_periods]
            incr divided_measured
        } on error message {
            lappend missing "code $code, prescaler: $message"
        }
    }
}

if {[dict exists $frequencies 0]} {
    puts [format "f_top_ghz = %.6f" [expr {[dict get $frequencies 0] / 1e9}]]
}
if {[dict exists $frequencies 63]} {
    puts [format "f_bottom_ghz = %.6f" [expr {[dict get $frequencies 63] / 1e9}]]
}
if {[dict size $frequencies] == [llength $codes]} {
    try {
        set steps [dict values [measure::tuning_steps $frequencies]]
        puts [format "step_max_pct = %.6f" [measure::largest $steps]]
        puts [format "step_min_pct = %.6f" [measure::smallest $steps]]
    } on error message {
        lappend failures "steps: $message"
    }
}
if {!$sampled && $divided_measured == [llength $divided_codes]} {
    puts "divide_min = [measure::smallest $divide_counts]"
    puts "divide_max = [measure::largest $divide_counts]"
}
foreach code $codes {
    if {[dict exists $frequencies $code]} {
        puts [format "f_c%d_ghz = %.6f" $code [expr {[dict get $frequencies $code] / 1e9}]]
    }
}
foreach result $missing {
    puts stderr "tuning_post: not measured, $result"
}
foreach failure $failures {
    puts stderr "tuning_post: $failure"
}
exit [expr {[llength $failures] > 0}]
