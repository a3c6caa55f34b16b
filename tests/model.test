package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set root [file dirname $tests_directory]
set work [makeDirectory pesca_model]
set pi [expr {acos(-1.0)}]

# images

proc compile {name sources} {
    set image [file join $::work $name.vvp]
    exec iverilog -g2012 -Wall -o $image {*}[lmap source $sources {file join $::root $source}] 2>@1
    return $image
}

set model_image [compile model {model/pesca_tx_model.sv tb/pesca_tx_model_tb.sv}]
set bench_image [compile bench {rtl/pesca_cal.sv model/pesca_tx_model.sv tb/pesca_cal_tb.sv}]

# {status output} of one simulation
proc simulate {image args} {
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    list $status $output
}

proc figures {output} {
    set result [dict create]
    foreach {line name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# parameter files

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set round [read_text [file join $root tests cases model_round.params]]

proc params {name text} {
    set path [file join $::work $name.params]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the round file with one line replaced, or removed when the new line is empty
proc edited {name pattern line} {
    set lines {}
    foreach old [split $::round \n] {
        if {[regexp $pattern $old]} {
            if {$line ne {}} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    params $name [join $lines \n]
}

proc model_run {path} {
    simulate $::model_image +params=$path
}

# answers of the round file

proc carrier {capacitance} {
    set inductance 5.2e-9
    set resistance 17.38
    expr {sqrt(1.0 / ($inductance * $capacitance) - ($resistance / $inductance) ** 2) / (2.0 * $::pi)}
}

set f0 [carrier 700e-15]
set f5 [carrier 715e-15]
set f63 [carrier 889e-15]

# quiet carrier of the round file, 0.2 % high at code 0 and 0.001 % more a code
proc quiet {frequency code} {
    expr {$frequency * (1.0 + 2e-3 + 1e-5 * $code)}
}

set round_run [model_run [params round $round]]
set values [figures [lindex $round_run 1]]

# model

test model-1 {carrier of the lossy tank at codes 0, 5 and 63} -body {
    list [lindex $round_run 0] [close_to [dict get $values f_c0_hz] $f0 10.0] [close_to [dict get $values f_c5_hz] $f5 10.0] \
        [close_to [dict get $values f_c63_hz] $f63 10.0]
} -result {0 1 1 1}

test model-10 {the quiet carrier is offset from the driving one by a fraction linear in the code} -body {
    list [close_to [dict get $values f_c0_quiet_hz] [quiet $f0 0] 10.0] \
        [close_to [dict get $values f_c63_quiet_hz] [quiet $f63 63] 10.0] \
        [close_to [dict get $values f_c0_driven_hz] $f0 10.0] \
        [close_to [dict get $values f_c5_quiet_hz] [quiet $f5 5] 10.0] \
        [close_to [dict get $values f_c5_driven_hz] $f5 10.0]
} -result {1 1 1 1 1}

test model-11 {div runs at the quiet carrier over 16 once the driver's key falls between two edges} -body {
    close_to [dict get $values period_c5_quiet_ns] [expr {16e9 / [quiet $f5 5]}] 1e-6
} -result 1

test model-2 {div is the carrier over 16 and keeps its phase over 1000 periods} -body {
    list [close_to [dict get $values period_c0_ns] [expr {16e9 / $f0}] 1e-6] \
        [close_to [dict get $values phase_c0_ns] 0.0 2e-6]
} -result {1 1}

test model-3 {a code change between div edges gives the new code's period} -body {
    close_to [dict get $values period_c5_ns] [expr {16e9 / $f5}] 1e-6
} -result 1

test model-4 {the envelope is zero in the delay and grows through half its amplitude on time} -body {
    list [dict get $values envelope_early_v] [close_to [dict get $values envelope_middle_v] 0.7 0.01] \
        [close_to [dict get $values envelope_settled_v] 1.4 1e-9]
} -result {0.000000000e+00 1 1}

test model-5 {div starts half a period after the envelope crosses the div level} -body {
    set crossing [expr {2.0 + 0.8 * log((1.4 / 0.01 - 1.0) / (1.4 / 0.2 - 1.0))}]
    close_to [dict get $values first_rise_ns] [expr {$crossing + 8e9 / $f0}] 1e-5
} -result 1

test model-6 {the envelope decays and div stops when it falls under the div level} -body {
    list [close_to [dict get $values envelope_decayed_v] 0.7 0.015] \
        [close_to [dict get $values div_stop_ns] [expr {0.5 * log(1.4 / 0.2)}] 1e-5] \
        [dict get $values rises_after_decay]
} -result {1 1 0.000000000e+00}

test model-7 {en falling holds div low at once} -body {
    list [dict get $values div_after_disable] [dict get $values rises_after_disable]
} -result {0.000000000e+00 0.000000000e+00}

test model-8 {loop current follows the code's bits, a negative one too, and the envelope} -body {
    list [close_to [dict get $values loop_c0_a] 10e-3 1e-12] [close_to [dict get $values loop_c5_a] 9.7e-3 1e-12] \
        [close_to [dict get $values loop_middle_a] 5e-3 0.1e-3]
} -result {1 1 1}

test model-9 {the loop carries no current while the driver is quiet, and the oscillator keeps running} -body {
    list [dict get $values loop_quiet_a] [close_to [dict get $values envelope_quiet_v] 1.4 1e-9] \
        [close_to [dict get $values loop_driven_a] 9.7e-3 1e-12]
} -result {0.000000000e+00 1 1}

# parameter file

test params-1 {comments, blank lines and CRLF line ends are read} -body {
    set text "# header\n\n[string map {"\n" " # note\r\n"} $round]"
    lindex [model_run [params commented $text]] 0
} -result 0

test params-2 {a missing name stops the run} -body {
    model_run [edited missing {^div_level_v } {}]
} -match glob -result {1 *div_level_v is missing*}

test params-3 {a repeated name stops the run} -body {
    model_run [params repeated "$round\nbit3_f 24e-15\n"]
} -match glob -result {1 *bit3_f is given twice*}

test params-4 {an unknown name stops the run} -body {
    model_run [params unknown "$round\nbit6_f 192e-15\n"]
} -match glob -result {1 *unknown parameter bit6_f*}

test params-5 {a value with a unit suffix, a word or a cut exponent stops the run} -body {
    lmap value {5.2n nan 5.2e- . abc} {
        lindex [model_run [edited [string map {. dot} $value] {^inductance_h } "inductance_h $value"]] 0
    }
} -result {1 1 1 1 1}

test params-6 {a line with a third field or no value stops the run} -body {
    list [model_run [edited third {^amplitude_v } "amplitude_v 1.4 V"]] \
        [lindex [model_run [edited bare {^amplitude_v } "amplitude_v"]] 0]
} -match glob -result {{1 *line * not a 'name value' pair*} 1}

test params-7 {no parameter file, or one that is not there, stops the run} -body {
    list [simulate $model_image] [model_run [file join $work absent.params]]
} -match glob -result {{1 *give +params=FILE*} {1 *absent.params: cannot be opened*}}

test params-8 {a tank that cannot oscillate stops the run} -body {
    model_run [edited lossy {^resistance_ohm } "resistance_ohm 1e4"]
} -match glob -result {1 *code 0 does not oscillate*}

test params-9 {a quiet offset that leaves some code with no quiet carrier stops the run} -body {
    model_run [edited negative {^quiet_offset_slope } "quiet_offset_slope -0.02"]
} -match glob -result {1 *quiet carrier of code 51 is not positive*}

# self-checking bench

set tt [file join $root tests cases model_tt.params]

test bench-1 {the nominal search at tt prints every code's carrier and passes its checks} -body {
    lassign [simulate $bench_image +params=$tt +cases=nominal] status output
    set values [figures $output]
    set carriers [lmap code {0 1 2 4 8 16 32} {
        expr {round([dict get $values model_f_c${code}_hz] / 1e5) / 1e4}
    }]
    list $status [dict size [dict filter $values key model_f_c*_hz]] $carriers \
        [dict get $values bench_failures] [expr {[dict get $values bench_checks] >= 7}] \
        [expr {[dict get $values carrier_error_pct] < 0.1}] \
        [close_to [dict get $values done_us] 49.25 0.04] [regexp -line {^failed:} $output]
} -result {0 64 {2.5922 2.5855 2.5788 2.5674 2.5461 2.5028 2.419} 0 1 1 1 0}

test bench-2 {every case at tt passes} -body {
    lassign [simulate $bench_image +params=$tt] status output
    set values [figures $output]
    list $status [dict get $values bench_failures] [expr {[dict get $values bench_checks] > 80}] \
        [regexp -all -line {^failed:} $output]
} -result {0 0 1 0}

test bench-5 {the search reads the quiet carrier and its error is that of the driving carrier} -body {
    set text [read_text $tt]
    set results {}
    foreach {offset slope} {0.01 0 0 -2e-4} {
        set path [params quiet_$offset$slope [regsub -line {^quiet_offset_slope .*$} \
            [regsub -line {^quiet_offset .*$} $text "quiet_offset $offset"] "quiet_offset_slope $slope"]]
        lassign [simulate $bench_image +params=$path] status output
        set values [figures $output]
        lappend results $status [dict get $values bench_failures] [format %.2f [dict get $values carrier_error_pct]]
    }
    set results
} -result {0 0 0.89 0 0 0.45}

test bench-3 {an unknown case list stops the run} -body {
    simulate $bench_image +params=$tt +cases=fast
} -match glob -result {1 *only +cases=nominal is known*}

test bench-4 {a broken parameter file stops the bench before any figure} -body {
    lassign [simulate $bench_image +params=[edited broken {^delay_s } "delay_s 2ns"]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

# fit of the calibration bench

source [file join $root benches calibration.tcl]

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

test fit-1 {the quiet offset is a line through two codes' offsets, whatever the order} -body {
    set driving [dict create 0 2.6e9 32 2.4e9 16 2.5e9]
    set quiet [dict create 0 [expr {2.6e9 * 1.0005}] 32 [expr {2.4e9 * 1.0003}]]
    set reversed [dict create 32 [expr {2.4e9 * 1.0003}] 0 [expr {2.6e9 * 1.0005}]]
    list [rounded [calibration::quiet_offset $driving $quiet]] \
        [rounded [calibration::quiet_offset $driving $reversed]]
} -result {{0.0005 -6.25e-06} {0.0005 -6.25e-06}}

test fit-2 {a quiet carrier below the driving one gives a negative offset} -body {
    set driving [dict create 8 2.55e9 40 2.35e9]
    set quiet [dict create 8 [expr {2.55e9 * 0.999}] 40 [expr {2.35e9 * 0.999}]]
    rounded [calibration::quiet_offset $driving $quiet]
} -result {-0.001 0}

test fit-3 {one code, a code with no driving carrier or a carrier that is not positive stops the fit} -body {
    set driving [dict create 0 2.6e9 32 2.4e9]
    lmap quiet [list [dict create 0 2.6e9] [dict create 0 2.6e9 16 2.5e9] [dict create 0 2.6e9 32 0] \
            [dict create 0 2.6e9 32 nan]] {
        catch {calibration::quiet_offset $driving $quiet}
    }
} -result {1 1 1 1}

test fit-6 {the rise's delay puts the logistic's tenth on time, and is never negative} -body {
    set growth 0.3e-9
    set tenth [expr {2e-9 + $growth * log((1.0 / 0.01 - 1.0) / 9.0)}]
    list [format %.4g [calibration::rise_delay $tenth $growth 1.0 0.01]] \
        [calibration::rise_delay 0.1e-9 $growth 1.0 0.01] \
        [catch {calibration::rise_delay $tenth $growth 0.05 0.01}] [catch {calibration::rise_delay $tenth 0 1.0 0.01}]
} -result {2e-09 0.0 1 1}

test fit-4 {the envelope's spread is read over the span alone, against its peak, rising or falling} -body {
    set grid {0 1 2 3 4 5 6 7 8}
    set rising [list $grid {0.1 0.2 0.8 0.9 0.95 1.0 1.0 0.1 0.0}]
    set falling [list $grid {0.0 0.1 1.0 1.0 0.95 0.9 0.8 0.2 0.1}]
    rounded [list [calibration::envelope_spread $rising 3 6] [calibration::envelope_spread $falling 2 5] \
        [calibration::envelope_spread $rising 5 6]]
} -result {10 10 0}

test fit-5 {a span with fewer than two envelope points or no carrier stops the reading} -body {
    set envelope [list {0 1 2 3} {0.0 0.0 1.0 1.0}]
    list [catch {calibration::envelope_spread $envelope 5 9}] [catch {calibration::envelope_spread $envelope 2.5 3.5}] \
        [catch {calibration::envelope_spread $envelope 0 1}]
} -result {1 1 1}

cleanupTests
