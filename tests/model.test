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

set round_run [model_run [params round $round]]
set values [figures [lindex $round_run 1]]

# model

test model-1 {carrier of the lossy tank at codes 0, 5 and 63} -body {
    list [lindex $round_run 0] [close_to [dict get $values f_c0_hz] $f0 10.0] [close_to [dict get $values f_c5_hz] $f5 10.0] \
        [close_to [dict get $values f_c63_hz] $f63 10.0]
} -result {0 1 1 1}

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

test bench-3 {an unknown case list stops the run} -body {
    simulate $bench_image +params=$tt +cases=fast
} -match glob -result {1 *only +cases=nominal is known*}

test bench-4 {a broken parameter file stops the bench before any figure} -body {
    lassign [simulate $bench_image +params=[edited broken {^delay_s } "delay_s 2ns"]] status output
    list $status [dict size [figures $output]]
} -result {1 0}

cleanupTests
