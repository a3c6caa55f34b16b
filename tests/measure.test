package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set root [file dirname $tests_directory]
source [file join $root tools pesca_measure.tcl]
source [file join $tests_directory cases make_cases.tcl]

set work [makeDirectory pesca_measure]
set carrier 2.45e9
set period [expr {1.0 / $carrier}]

proc case {name} {
    file join $::tests_directory cases $name
}

proc relative {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc absolute {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc all_absolute {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, [llength $expected] expected"
    }
    foreach value $values wanted $expected {
        set verdict [absolute $value $wanted $tolerance]
        if {$verdict ne "ok"} {
            return $verdict
        }
    }
    return ok
}

proc sine_column {name} {
    set wave [measure::read_wave [case sine.txt] [list time $name]]
    list [dict get $wave time] [dict get $wave $name]
}

# times offset + k / f within [from, to]
proc expected_times {offset frequency from to} {
    set times {}
    for {set k -1} {$offset + $k / $frequency <= $to} {incr k} {
        set time [expr {$offset + $k / $frequency}]
        if {$time >= $from} {
            lappend times $time
        }
    }
    return $times
}

proc post {script directory vdd {seed {}}} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) $directory
    if {$vdd ne {}} {
        set ::env(SIGNOFF_VDD) $vdd
    }
    set ::env(SIGNOFF_SEED) $seed
    set status [catch {exec [info nameofexecutable] [file join $::root benches $script] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $status $output]
}

proc figures {output} {
    set result [dict create]
    foreach {line name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# generated cases

test cases-1 {committed cases equal what the generator writes now} -body {
    set fresh [makeDirectory cases $work]
    cases::make $fresh
    set differing {}
    foreach path [lsort [glob -directory $fresh *.txt]] {
        set name [file tail $path]
        set channel [open $path]
        set written [read $channel]
        close $channel
        set channel [open [case $name]]
        set committed [read $channel]
        close $channel
        if {$written ne $committed} {
            lappend differing $name
        }
    }
    set names [lmap path [glob -directory $fresh *.txt] {file tail $path}]
    set committed [lmap path [glob -directory [file join $tests_directory cases] *.txt] {file tail $path}]
    list [expr {[lsort $names] eq [lsort $committed]}] $differing
} -result {1 {}}

# reader

test reader-1 {columns, rows and values of a generated file} -body {
    set wave [measure::read_wave [case sine.txt] {time vd}]
    list [dict keys $wave] [llength [dict get $wave time]] \
        [expr {[lindex [dict get $wave time] end] == 1e-8}] [expr {[lindex [dict get $wave vd] 0] == -0.7996052483}]
} -result {{time vd vhalf voffset vring} 1001 1 1}

# The sine source holds zero until its first crossing, which therefore is not
# armed, so the divider period that opens before the next one is dropped.
test reader-2 {a file that ngspice wrote with wrdata} -body {
    set here [pwd]
    cd $work
    try {
        set status [catch {exec ngspice -b [case wrdata.sp] 2>@1} output]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed: $output"
    }
    set wave [measure::read_wave [file join $work wrdata.txt] {time vd vdiv}]
    set time [dict get $wave time]
    set vd [dict get $wave vd]
    set carrier_edges [measure::crossings $time $vd 0.0 0.05 rise]
    set divider_edges [measure::crossings $time [dict get $wave vdiv] 0.9 0.18 rise]
    list [dict keys $wave] \
        [relative [measure::frequency $time $vd 1e-9 29e-9 0.0 0.05 10] $carrier 1e-5] \
        [measure::divide_counts $carrier_edges $divider_edges 3]
} -result {{time vd vdiv} ok {16 16 16}}

test reader-3 {a missing file fails} -body {
    measure::read_wave [file join $work absent.txt] {time vd}
} -returnCodes error -match glob -result {*no such file}

test reader-4 {an empty file fails} -body {
    close [open [file join $work empty.txt] w]
    measure::read_wave [file join $work empty.txt] {time vd}
} -returnCodes error -match glob -result {*empty file}

test reader-5 {a file with only its comment fails} -body {
    measure::read_wave [case comment_only.txt] {time vd}
} -returnCodes error -match glob -result {*empty file}

test reader-6 {a header without rows fails} -body {
    measure::read_wave [case header_only.txt] {time vd}
} -returnCodes error -match glob -result {*header but no rows}

test reader-7 {a missing column fails} -body {
    measure::read_wave [case missing_column.txt] {time vd vdiv}
} -returnCodes error -match glob -result {*no column vdiv*}

test reader-8 {a garbled number fails} -body {
    measure::read_wave [case bad_number.txt] {time vd}
} -returnCodes error -match glob -result {*line 5: not a row of numbers*}

test reader-9 {nan fails} -body {
    measure::read_wave [case not_a_number.txt] {time vd}
} -returnCodes error -match glob -result {*line 5: not a row of numbers*}

test reader-10 {a short row fails} -body {
    measure::read_wave [case ragged_row.txt] {time vd}
} -returnCodes error -match glob -result {*line 5: 2 fields, header has 3}

test reader-11 {a long row fails} -body {
    measure::read_wave [case long_row.txt] {time vd}
} -returnCodes error -match glob -result {*line 5: 4 fields, header has 3}

test reader-12 {a repeated time fails} -body {
    measure::read_wave [case time_repeated.txt] {time vd}
} -returnCodes error -match glob -result {*line 5: time * does not increase}

test reader-13 {time going back fails} -body {
    measure::read_wave [case time_backwards.txt] {time vd}
} -returnCodes error -match glob -result {*line 6: time * does not increase}

test reader-14 {a first column other than time fails} -body {
    measure::read_wave [case no_time.txt] {time vd}
} -returnCodes error -match glob -result {*first column is 'vd', not time}

# crossings

test crossing-1 {rising crossings of a sine fall at its known times} -body {
    lassign [sine_column vd] time vd
    all_absolute [measure::crossings $time $vd 0.0 0.1 rise] \
        [expected_times 0.1e-9 $carrier 0 10e-9] 0.05e-12
} -result ok

test crossing-2 {falling crossings of a sine fall half a period later} -body {
    lassign [sine_column vd] time vd
    all_absolute [measure::crossings $time $vd 0.0 0.1 fall] \
        [expected_times [expr {0.1e-9 + 0.5 * $period}] $carrier 0 10e-9] 0.05e-12
} -result ok

test crossing-3 {rising and falling crossings of an offset sine, one third of a period apart} -body {
    lassign [sine_column voffset] time voffset
    list \
        [all_absolute [measure::crossings $time $voffset 0.0 0.1 rise] \
            [expected_times [expr {0.1e-9 - $period / 12.0}] $carrier 0 10e-9] 0.2e-12] \
        [all_absolute [measure::crossings $time $voffset 0.0 0.1 fall] \
            [expected_times [expr {0.1e-9 + 7.0 * $period / 12.0}] $carrier 0 10e-9] 0.2e-12]
} -result {ok ok}

test crossing-4 {ringing about zero is counted once with hysteresis and three times without} -body {
    lassign [sine_column vring] time vring
    list [llength [measure::crossings $time $vring 0.0 0.1 rise]] \
        [llength [measure::crossings $time $vring 0.0 0.0 rise]]
} -result {25 74}

test crossing-5 {a crossing through a level other than zero} -body {
    lassign [sine_column voffset] time voffset
    all_absolute [measure::crossings $time $voffset 0.4 0.1 rise] \
        [expected_times 0.1e-9 $carrier 0 10e-9] 0.05e-12
} -result ok

test crossing-6 {an unknown edge sense fails} -body {
    measure::crossings {0 1} {0 1} 0.5 0.1 up
} -returnCodes error -match glob -result {*neither rise nor fall}

# frequency

test frequency-1 {a 2.45 GHz sine reads 2.45 GHz within 10 ppm} -body {
    lassign [sine_column vd] time vd
    relative [measure::frequency $time $vd 0 10e-9 0.0 0.1 10] $carrier 1e-5
} -result ok

test frequency-2 {a 1.225 GHz sine reads 1.225 GHz} -body {
    lassign [sine_column vhalf] time vhalf
    relative [measure::frequency $time $vhalf 0 10e-9 0.0 0.1 10] [expr {$carrier / 2}] 1e-5
} -result ok

test frequency-3 {an offset sine, whose two edges are unevenly spaced, reads its frequency} -body {
    lassign [sine_column voffset] time voffset
    relative [measure::frequency $time $voffset 0 10e-9 0.0 0.1 10] $carrier 1e-5
} -result ok

test frequency-4 {a ringing sine reads its frequency} -body {
    lassign [sine_column vring] time vring
    relative [measure::frequency $time $vring 0 10e-9 0.0 0.1 10] $carrier 1e-3
} -result ok

test frequency-5 {the tolerance rejects a halved reading, both edges counted, and N for N-1} -body {
    lassign [sine_column voffset] time voffset
    set both [lsort -real [concat \
        [measure::crossings $time $voffset 0.0 0.1 rise] \
        [measure::crossings $time $voffset 0.0 0.1 fall]]]
    set span [expr {[lindex $both end] - [lindex $both 0]}]
    set rising [measure::crossings $time $voffset 0.0 0.1 rise]
    set rising_span [expr {[lindex $rising end] - [lindex $rising 0]}]
    list \
        [relative [expr {$carrier / 2}] $carrier 1e-5] \
        [relative [expr {([llength $both] - 1) / $span}] $carrier 1e-5] \
        [relative [expr {[llength $rising] / $rising_span}] $carrier 1e-5]
} -match glob -result {{* is not within *} {* is not within *} {* is not within *}}

test frequency-6 {a record that ends before the window closes fails} -body {
    lassign [sine_column vd] time vd
    measure::frequency $time $vd 0 12e-9 0.0 0.1 10
} -returnCodes error -match glob -result {*before * s (truncated)}

test frequency-7 {a record that starts after the window opens fails} -body {
    lassign [sine_column vd] time vd
    measure::frequency [lrange $time 100 end] [lrange $vd 100 end] 0 10e-9 0.0 0.1 10
} -returnCodes error -match glob -result {record starts at * s, after 0 s}

test frequency-8 {too few cycles in the window fails} -body {
    lassign [sine_column vd] time vd
    measure::frequency $time $vd 0 1e-9 0.0 0.1 10
} -returnCodes error -match glob -result {2 cycles in *, fewer than 10}

test frequency-9 {a flat signal fails} -body {
    lassign [sine_column vd] time vd
    measure::frequency $time [lrepeat [llength $time] 0.0] 0 10e-9 0.0 0.1 10
} -returnCodes error -match glob -result {0 cycles in *}

# division

test divide-1 {a divide-by-16 output holds 16 carrier periods in each of its periods} -body {
    set wave [measure::read_wave [case divider.txt] {time vd vdiv}]
    set time [dict get $wave time]
    set carrier_edges [measure::crossings $time [dict get $wave vd] 0.0 0.1 rise]
    set divider_edges [measure::crossings $time [dict get $wave vdiv] 0.9 0.18 rise]
    list [llength $divider_edges] [measure::divide_counts $carrier_edges $divider_edges 3]
} -result {5 {16 16 16 16}}

test divide-2 {unequal counts in both orders, with the fewest and the most} -body {
    set carrier_edges {}
    for {set k 0} {$k <= 60} {incr k} {
        lappend carrier_edges [expr {double($k)}]
    }
    set rising [measure::divide_counts $carrier_edges {0.5 15.5 31.5 48.5} 3]
    set falling [measure::divide_counts $carrier_edges {0.5 17.5 33.5 48.5} 3]
    list $rising [measure::smallest $rising] [measure::largest $rising] \
        $falling [measure::smallest $falling] [measure::largest $falling]
} -result {{15 16 17} 15 17 {17 16 15} 15 17}

test divide-3 {a carrier edge on a divider edge counts in the period that the edge opens} -body {
    measure::divide_counts {1 2 3 4 5 6 7 8} {2 4 6 8} 3
} -result {2 2 2}

test divide-4 {divider periods opening before the first carrier edge are dropped} -body {
    measure::divide_counts {3 4 5 6 7 8 9 10 11} {2.5 3.5 5.5 7.5 9.5} 3
} -result {2 2 2}

test divide-5 {fewer divider periods than asked fails} -body {
    measure::divide_counts {1 2 3 4 5 6 7 8} {1.5 3.5 5.5} 3
} -returnCodes error -result {2 divider periods, fewer than 3}

# tuning steps

proc table {start steps} {
    set frequencies [dict create 0 $start]
    set frequency $start
    foreach code {1 2 3 4 7 8 15 16 31 32 63} {
        if {[dict exists $steps [expr {$code - 1}]]} {
            set step [dict get $steps [expr {$code - 1}]]
        } else {
            set step 0.9
        }
        set frequency [expr {$frequency * (1.0 - $step / 100.0)}]
        dict set frequencies $code $frequency
    }
    return $frequencies
}

test steps-1 {steps of the carry pairs, signed positive when frequency falls} -body {
    set steps [measure::tuning_steps [table 2.6e9 {0 0.30 1 0.10 2 0.25 3 -0.05 7 0.35 15 0.20 31 0.15}]]
    list [dict keys $steps] [all_absolute [dict values $steps] {0.30 0.10 0.25 -0.05 0.35 0.20 0.15} 1e-9]
} -result {{{0 1} {1 2} {2 3} {3 4} {7 8} {15 16} {31 32}} ok}

test steps-2 {largest and smallest step with the largest first and the smallest last} -body {
    set steps [dict values [measure::tuning_steps [table 2.6e9 {0 0.38 1 0.2 2 0.2 3 0.2 7 0.2 15 0.2 31 -0.01}]]]
    list [format %.6f [measure::largest $steps]] [format %.6f [measure::smallest $steps]]
} -result {0.380000 -0.010000}

test steps-3 {largest and smallest step with the smallest first and the largest last} -body {
    set steps [dict values [measure::tuning_steps [table 2.6e9 {0 -0.01 1 0.2 2 0.2 3 0.2 7 0.2 15 0.2 31 0.38}]]]
    list [format %.6f [measure::largest $steps]] [format %.6f [measure::smallest $steps]]
} -result {0.380000 -0.010000}

test steps-4 {largest and smallest of two values in both orders} -body {
    list [measure::largest {0.1 0.3}] [measure::largest {0.3 0.1}] \
        [measure::smallest {0.1 0.3}] [measure::smallest {0.3 0.1}]
} -result {0.3 0.3 0.1 0.1}

test steps-5 {a table without adjacent codes fails} -body {
    measure::tuning_steps {0 2.6e9 2 2.59e9}
} -returnCodes error -match glob -result {no pair of adjacent codes*}

test steps-6 {the largest of nothing fails} -body {
    measure::largest {}
} -returnCodes error -result {largest of an empty list}

# envelope

test envelope-1 {the larger peak wins in both orders and by magnitude} -body {
    set time {0 1 2 3 4 5 6 7 8}
    list \
        [lindex [measure::envelope $time {0 0.5 0 -0.9 0 0 0 0 0} 2 1] 1] \
        [lindex [measure::envelope $time {0 -0.9 0 0.5 0 0 0 0 0} 2 1] 1]
} -result {{0.5 0.9 0.9 0.9 0 0 0} {0.9 0.9 0.5 0.5 0 0 0}}

test envelope-2 {the sliding peak equals a direct search on a random record} -body {
    expr {srand(17)}
    set time {}
    set values {}
    for {set index 0} {$index < 600} {incr index} {
        lappend time [expr {$index + 0.5 * rand()}]
        lappend values [expr {2.0 * rand() - 1.0}]
    }
    lassign [measure::envelope $time $values 7.3 0.7] grid peaks
    set wrong 0
    foreach centre $grid peak $peaks {
        set direct 0.0
        foreach t $time value $values {
            if {abs($t - $centre) <= 3.65} {
                set direct [expr {max($direct, abs($value))}]
            }
        }
        if {$direct != $peak} {
            incr wrong
        }
    }
    list [expr {[llength $grid] > 800}] $wrong
} -result {1 0}

test envelope-3 {the envelope of a steady sine is its amplitude} -body {
    lassign [sine_column vd] time vd
    lassign [measure::envelope $time $vd 0.45e-9 0.05e-9] grid peaks
    list [relative [measure::smallest $peaks] 0.8 5e-3] [relative [measure::largest $peaks] 0.8 1e-6]
} -result {ok ok}

test envelope-4 {a window with no sample in it fails} -body {
    measure::envelope {0 1 2 10 11 12} {0 1 0 1 0 1} 2 0.5
} -returnCodes error -match glob -result {no sample within the window*}

# keyed carrier: on over [10 ns, 70 ns], rise 4 ns, fall 3 ns, floor 1e-3
set keyed_time [cases::grid 0 120e-9 10e-12]
set keyed_current [cases::keyed $keyed_time $carrier 5e-3 {{10e-9 70e-9}} 4e-9 3e-9 5e-6]
set keyed_envelope [measure::envelope $keyed_time $keyed_current 0.45e-9 0.05e-9]
set keyed_rise [expr {-4e-9 * log(0.1 * 1.001)}]
set keyed_fall [expr {-3e-9 * log(0.1 - 0.9 * 1e-3)}]

test keyed-1 {the on-level is the on amplitude} -body {
    relative [measure::on_level $keyed_envelope 70e-9 20e-9] 5.005e-3 3e-3
} -result ok

test keyed-2 {rise time of a known exponential envelope} -body {
    absolute [measure::rise_time $keyed_envelope 10e-9 70e-9 20e-9] $keyed_rise 0.3e-9
} -result ok

test keyed-3 {fall time of a known exponential envelope} -body {
    set level [measure::on_level $keyed_envelope 70e-9 20e-9]
    absolute [measure::fall_time $keyed_envelope 70e-9 $level 119e-9] $keyed_fall 0.3e-9
} -result ok

test keyed-4 {a rise timed from an edge where the carrier is already on fails} -body {
    measure::rise_time $keyed_envelope 40e-9 70e-9 20e-9
} -returnCodes error -match glob -result {envelope is already at 90 % *}

test keyed-5 {a fall that has not reached 20 dB by the end of its interval fails} -body {
    set level [measure::on_level $keyed_envelope 70e-9 20e-9]
    measure::fall_time $keyed_envelope 70e-9 $level 74e-9
} -returnCodes error -match glob -result {envelope is not below 10 % *}

test keyed-6 {a fall timed from an edge where the carrier is already off fails} -body {
    set level [measure::on_level $keyed_envelope 70e-9 20e-9]
    measure::fall_time $keyed_envelope 100e-9 $level 119e-9
} -returnCodes error -match glob -result {envelope is already below 10 % *}

test keyed-7 {an on-level span longer than the bit fails} -body {
    measure::rise_time $keyed_envelope 10e-9 70e-9 80e-9
} -returnCodes error -match glob -result {on-level span * does not fit*}

# rms and on/off ratio

set steady_time [cases::grid 0 200e-9 10e-12]
set steady_current [lmap time $steady_time value [cases::sine $steady_time $carrier 1.0 0.0] {
    expr {$value * ($time < 100e-9 ? 3e-3 : 2e-5)}
}]

test rms-1 {rms of a sine over whole periods} -body {
    relative [measure::rms $steady_time $steady_current {{0 100e-9}}] [expr {3e-3 / sqrt(2)}] 1e-4
} -result ok

test rms-2 {rms of a constant, with both ends between samples} -body {
    relative [measure::rms {0 1 2 3} {0.3 0.3 0.3 0.3} {{0.25 2.6}}] 0.3 1e-12
} -result ok

test rms-3 {rms over two intervals taken together} -body {
    relative [measure::rms {0 1 2 3 4} {1 1 3 3 3} {{0 1} {2 4}}] [expr {sqrt(19.0 / 3.0)}] 1e-12
} -result ok

test rms-4 {rms over an interval beyond the record fails} -body {
    measure::rms $steady_time $steady_current {{100e-9 210e-9}}
} -returnCodes error -match glob -result {*(truncated)}

test onoff-1 {on/off ratio of amplitudes 3 mA and 20 uA is 43.52 dB} -body {
    absolute [measure::on_off_db $steady_time $steady_current {{0 100e-9}} {{100e-9 200e-9}}] \
        [expr {20 * log10(150.0)}] 0.01
} -result ok

test onoff-2 {on and off exchanged give the negative ratio} -body {
    absolute [measure::on_off_db $steady_time $steady_current {{100e-9 200e-9}} {{0 100e-9}}] \
        [expr {-20 * log10(150.0)}] 0.01
} -result ok

test onoff-3 {a zero off interval fails} -body {
    measure::on_off_db {0 1 2 3} {1 1 0 0} {{0 1}} {{2 3}}
} -returnCodes error -result {rms over the off intervals is zero}

# tuning post

set tuning_codes {0 1 2 3 4 7 8 15 16 31 32 63}

proc tuning_frequency {code} {
    expr {2.6e9 / sqrt(1.0 + 0.0066 * $code)}
}

# records as the deck writes them: 5 to 18 ns, and 5 to 38 ns where the
# prescaler is saved
proc write_tuning {directory {division {0 16 63 16}} {ends {}}} {
    file mkdir $directory
    foreach code $::tuning_codes {
        set divided [dict exists $division $code]
        set end [expr {[dict exists $ends $code] ? [dict get $ends $code] : ($divided ? 38e-9 : 18e-9)}]
        set time [cases::grid 5e-9 $end 10e-12]
        set frequency [tuning_frequency $code]
        set names {time vd}
        set columns [list $time [cases::sine $time $frequency 0.9 0.1e-9]]
        if {[dict exists $division $code]} {
            set divider_period [expr {[dict get $division $code] / $frequency}]
            lappend names vdiv
            lappend columns [cases::square $time $divider_period \
                [expr {0.1e-9 + 0.5 / $frequency}] 1.8 40e-12]
        }
        cases::write [file join $directory tuning_c$code.txt] $names $columns
    }
}

set tuning_directory [file join $work tuning]
write_tuning $tuning_directory

test tuning-1 {frequencies and steps of a known tuning table} -body {
    set result [figures [lindex [post tuning_post.tcl $tuning_directory 1.8] 1]]
    set verdicts {}
    lappend verdicts [relative [dict get $result f_top_ghz] [expr {[tuning_frequency 0] / 1e9}] 1e-5]
    lappend verdicts [relative [dict get $result f_bottom_ghz] [expr {[tuning_frequency 63] / 1e9}] 1e-5]
    foreach code $tuning_codes {
        lappend verdicts [relative [dict get $result f_c${code}_ghz] [expr {[tuning_frequency $code] / 1e9}] 1e-5]
    }
    set first [expr {(1.0 - [tuning_frequency 1] / [tuning_frequency 0]) * 100}]
    set last [expr {(1.0 - [tuning_frequency 32] / [tuning_frequency 31]) * 100}]
    lappend verdicts [absolute [dict get $result step_max_pct] $first 0.002]
    lappend verdicts [absolute [dict get $result step_min_pct] $last 0.002]
    lsort -unique $verdicts
} -result ok

test tuning-2 {status, figure count and division of a known tuning table} -body {
    lassign [post tuning_post.tcl $tuning_directory 1.8] status output
    set result [figures $output]
    list $status [dict size $result] [dict get $result divide_min] [dict get $result divide_max]
} -result {0 18 16 16}

test tuning-3 {a prescaler dividing by 15 at one end and 17 at the other} -body {
    set directory [file join $work tuning_uneven]
    write_tuning $directory {0 15 63 17}
    lassign [post tuning_post.tcl $directory 1.8] status output
    set result [figures $output]
    list $status [dict get $result divide_min] [dict get $result divide_max]
} -result {0 15 17}

test tuning-4 {a missing code fails} -body {
    set directory [file join $work tuning_missing]
    write_tuning $directory
    file delete [file join $directory tuning_c31.txt]
    post tuning_post.tcl $directory 1.8
} -match glob -result {1 {*tuning_c31.txt: no such file*}}

test tuning-5 {a truncated record fails} -body {
    set directory [file join $work tuning_truncated]
    write_tuning $directory {0 16 63 16} {7 15e-9}
    post tuning_post.tcl $directory 1.8
} -match glob -result {1 {*(truncated)*}}

test tuning-6 {a record with fewer than three prescaler periods leaves the division unmeasured} -body {
    set directory [file join $work tuning_short]
    write_tuning $directory {0 32 63 16}
    lassign [post tuning_post.tcl $directory 1.8] status output
    set result [figures $output]
    list $status [dict exists $result divide_min] [dict exists $result divide_max] \
        [dict exists $result f_top_ghz] [string match {*code 0, prescaler: * divider periods, fewer than 3*} $output]
} -result {0 0 0 1 1}

test tuning-7 {a divided code without vdiv fails} -body {
    set directory [file join $work tuning_no_divider]
    write_tuning $directory {0 16}
    post tuning_post.tcl $directory 1.8
} -match glob -result {1 {*tuning_c63.txt: no column vdiv*}}

test tuning-8 {a missing supply fails} -body {
    post tuning_post.tcl $tuning_directory {}
} -match glob -result {1 {*SIGNOFF_VDD is not set*}}

test tuning-9 {a code that does not oscillate leaves its figures unmeasured, and the top is still printed} -body {
    set directory [file join $work tuning_still]
    write_tuning $directory
    set time [cases::grid 5e-9 38e-9 10e-12]
    set flat [lmap value $time {expr {0.0}}]
    cases::write [file join $directory tuning_c63.txt] {time vd vdiv} [list $time $flat $flat]
    lassign [post tuning_post.tcl $directory 1.8] status output
    set result [figures $output]
    list $status [relative [dict get $result f_top_ghz] [expr {[tuning_frequency 0] / 1e9}] 1e-5] \
        [lsort [lmap name {f_bottom_ghz step_max_pct step_min_pct divide_min divide_max f_c63_ghz} {
            expr {[dict exists $result $name] ? $name : {}}
        }]] [string match {*not measured, code 63, carrier: 0 cycles*} $output]
} -result {0 ok {{} {} {} {} {} {}} 1}

test tuning-10 {a sample run reads the carrier records alone and prints no division} -body {
    set directory [file join $work tuning_sample]
    write_tuning $directory {}
    lassign [post tuning_post.tcl $directory 1.8 3] status output
    set result [figures $output]
    set nominal [figures [lindex [post tuning_post.tcl $tuning_directory 1.8] 1]]
    list $status [dict size $result] [dict exists $result divide_min] \
        [expr {[dict get $result step_max_pct] == [dict get $nominal step_max_pct]}]
} -result {0 16 0 1}

test tuning-11 {a nominal run without the prescaler record fails} -body {
    set directory [file join $work tuning_sample]
    post tuning_post.tcl $directory 1.8
} -match glob -result {1 {*tuning_c0.txt: no column vdiv*}}

test tuning-12 {a carrier still growing in the window fails} -body {
    set directory [file join $work tuning_growing]
    write_tuning $directory
    set time [cases::grid 5e-9 18e-9 10e-12]
    set frequency [tuning_frequency 8]
    set growing [lmap t $time value [cases::sine $time $frequency 0.9 0.1e-9] {
        expr {$value * (1.0 + 0.05 * ($t - 5e-9) / 13e-9)}
    }]
    cases::write [file join $directory tuning_c8.txt] {time vd} [list $time $growing]
    lassign [post tuning_post.tcl $directory 1.8] status output
    list $status [dict exists [figures $output] f_c8_ghz] \
        [string match {*code 8: carrier not settled, envelope from*} $output]
} -result {1 0 1}

test tuning-13 {a carrier whose frequency still moves in the window fails} -body {
    set directory [file join $work tuning_drifting]
    write_tuning $directory
    set time [cases::grid 5e-9 18e-9 10e-12]
    set frequency [tuning_frequency 8]
    set pi [expr {acos(-1.0)}]
    set drifting [lmap t $time {
        expr {0.9 * sin(2.0 * $pi * $frequency * ($t - 0.002 * ($t - 18e-9) ** 2 / 20e-9))}
    }]
    cases::write [file join $directory tuning_c8.txt] {time vd} [list $time $drifting]
    lassign [post tuning_post.tcl $directory 1.8] status output
    list $status [string match {*code 8: carrier not settled, the halves of the window differ by*} $output]
} -result {1 1}

# keying post: en rises at 20 ns and the tank starts with it at the reset code 0; START steps the
# code to 32 at 82.5 ns and the tank's level by 10 %; done raises drive and steps the code to 63 at
# 160 ns, and the loop starts; data falls at 520 ns and rises at 1020 ns, and en falls at 1520 ns.
# Tank 0.9 V and loop 5.6 mA, each with a floor of 1e-3 of its level, rise 4 ns, fall 3 ns. data is
# the oscillator's key (high before done) and drive the driver's.

set keying_amplitude 5.6e-3
set keying_floor 5.6e-6
set keying_time [cases::grid 0 1.6e-6 10e-12]
set keying_en [cases::logic $keying_time {20e-9 1520e-9} 0 1.8 100e-12]
set keying_data [cases::logic $keying_time {520e-9 1020e-9} 1 1.8 100e-12]
set keying_drive [cases::logic $keying_time {160e-9 520e-9 1020e-9} 0 1.8 100e-12]
set keying_tank [lmap time $keying_time value [cases::keyed $keying_time $carrier 0.9 \
    {{20e-9 520e-9} {1020e-9 1520e-9}} 4e-9 3e-9 0.9e-3] {
    expr {$time < 82.5e-9 ? $value : 1.1 * $value}
}]
set keying_current [cases::keyed $keying_time $carrier $keying_amplitude \
    {{160e-9 520e-9} {1020e-9 1520e-9}} 4e-9 3e-9 $keying_floor]
set keying_low_bits [cases::logic $keying_time {160e-9} 0 1.8 100e-12]
set keying_code [concat [lrepeat 5 $keying_low_bits] [list [cases::logic $keying_time {82.5e-9} 0 1.8 100e-12]]]
set keying_columns {time iloop vd en data drive b0 b1 b2 b3 b4 b5}
set keying_directory [file join $work keying]
file mkdir $keying_directory
cases::write [file join $keying_directory keying.txt] $keying_columns [concat \
    [list $keying_time $keying_current $keying_tank $keying_en $keying_data $keying_drive] $keying_code]

# mean squares over the on bits (360 ns from done and 500 ns from the data rise) and over the
# 500 ns off bit, from the integrals of the envelopes
set on_square [expr {(($keying_amplitude + $keying_floor) ** 2 * 860e-9
    - 2 * 2 * $keying_amplitude * ($keying_amplitude + $keying_floor) * 4e-9
    + 2 * $keying_amplitude ** 2 * 2e-9) / 860e-9 / 2}]
set off_square [expr {($keying_amplitude ** 2 * 1.5e-9 + 2 * $keying_amplitude * $keying_floor * 3e-9
    + $keying_floor ** 2 * 500e-9) / 500e-9 / 2}]

test keying-1 {figures of a known keyed carrier, the tank's level read before START} -body {
    lassign [post keying_post.tcl $keying_directory 1.8] status output
    set result [figures $output]
    set rise [expr {-4 * log(0.1 * 1.001)}]
    set fall [expr {-3 * log(0.1 - 0.9 * 1e-3)}]
    list $status [dict keys $result] \
        [dict get $result code_reset] [dict get $result code_search] [dict get $result code_found] \
        [absolute [dict get $result start_ns] 62.5 0.05] \
        [absolute [dict get $result rise_enable_ns] $rise 0.3] \
        [absolute [dict get $result rise_done_ns] $rise 0.3] \
        [absolute [dict get $result rise_data_ns] $rise 0.3] \
        [absolute [dict get $result fall_data_ns] $fall 0.3] \
        [absolute [dict get $result fall_enable_ns] $fall 0.3] \
        [absolute [dict get $result on_off_db] [expr {10 * log10($on_square / $off_square)}] 0.05] \
        [relative [dict get $result on_ma_rms] [expr {sqrt($on_square) * 1e3}] 2e-3] \
        [relative [dict get $result search_ma_rms] [expr {$keying_floor / sqrt(2.0) * 1e3}] 2e-2]
} -result {0 {code_reset code_search code_found start_ns rise_enable_ns rise_done_ns rise_data_ns fall_data_ns fall_enable_ns on_off_db on_ma_rms search_ma_rms} 0 32 63 ok ok ok ok ok ok ok ok ok}

test keying-2 {a data pin that never rises again fails} -body {
    set directory [file join $work keying_stuck]
    file mkdir $directory
    cases::write [file join $directory keying.txt] $keying_columns [concat [list $keying_time \
        $keying_current $keying_tank $keying_en [cases::logic $keying_time {520e-9} 1 1.8 100e-12] \
        [cases::logic $keying_time {160e-9 520e-9} 0 1.8 100e-12]] $keying_code]
    post keying_post.tcl $directory 1.8
} -match glob -result {1 {*no data rise after*}}

test keying-3 {a missing waveform file fails} -body {
    post keying_post.tcl [file join $work keying_absent] 1.8
} -match glob -result {1 {*keying.txt: no such file*}}

test keying-4 {a missing supply fails} -body {
    post keying_post.tcl $keying_directory {}
} -match glob -result {1 {*SIGNOFF_VDD is not set*}}

test keying-5 {a carrier that is never keyed off fails, after the figures it has} -body {
    set directory [file join $work keying_always_on]
    file mkdir $directory
    set current [cases::keyed $keying_time $carrier $keying_amplitude {{160e-9 1520e-9}} 4e-9 3e-9 $keying_floor]
    cases::write [file join $directory keying.txt] $keying_columns [concat \
        [list $keying_time $current $keying_tank $keying_en $keying_data $keying_drive] $keying_code]
    lassign [post keying_post.tcl $directory 1.8] status output
    list $status [dict exists [figures $output] rise_enable_ns] \
        [string match {*fall_data_ns: envelope is not below 10 % *} $output]
} -result {1 1 1}

test keying-6 {a code held through the whole record, with no START, fails} -body {
    set directory [file join $work keying_no_start]
    file mkdir $directory
    cases::write [file join $directory keying.txt] $keying_columns [concat \
        [list $keying_time $keying_current $keying_tank $keying_en $keying_data $keying_drive] \
        [lrepeat 6 [lrepeat [llength $keying_time] 0.0]]]
    post keying_post.tcl $directory 1.8
} -match glob -result {1 {*no code step after enable after*}}

test keying-7 {a code that steps between START and done fails} -body {
    set directory [file join $work keying_extra_step]
    file mkdir $directory
    set code [lreplace $keying_code 0 0 [cases::logic $keying_time {120e-9 160e-9} 0 1.8 100e-12]]
    cases::write [file join $directory keying.txt] $keying_columns [concat \
        [list $keying_time $keying_current $keying_tank $keying_en $keying_data $keying_drive] $code]
    post keying_post.tcl $directory 1.8
} -match glob -result {1 {*the code steps at 1.2e-7 s, neither at START*}}

test reader-scale-1 {a frequency-scale file reads with its scale named} -body {
    set path [makeFile "frequency inoise\n2.3e9 1e-11\n2.5e9 2e-11" density.txt]
    dict get [measure::read_wave $path {frequency inoise} frequency] inoise
} -result {1e-11 2e-11}

test reader-scale-2 {a frequency-scale file read as a waveform fails} -body {
    set path [makeFile "frequency inoise\n2.3e9 1e-11\n2.5e9 2e-11" density.txt]
    measure::read_wave $path {time inoise}
} -returnCodes error -match glob -result {*first column is 'frequency', not time}

test phase-noise-1 {a known density gives its phase noise} -body {
    absolute [measure::phase_noise_dbc 1e-22 0.8e-12 1.0 1e6] -120.048 0.01
} -result ok

test phase-noise-2 {twice the amplitude is 6 dB lower and half the offset 6 dB higher} -body {
    set base [measure::phase_noise_dbc 1e-22 0.8e-12 1.0 1e6]
    list [absolute [expr {[measure::phase_noise_dbc 1e-22 0.8e-12 2.0 1e6] - $base}] -6.0206 0.001] \
        [absolute [expr {[measure::phase_noise_dbc 1e-22 0.8e-12 1.0 0.5e6] - $base}] 6.0206 0.001]
} -result {ok ok}

test phase-noise-3 {a zero or missing density fails} -body {
    list [catch {measure::phase_noise_dbc 0 0.8e-12 1.0 1e6}] \
        [catch {measure::phase_noise_dbc {} 0.8e-12 1.0 1e6}]
} -result {1 1}

cleanupTests
