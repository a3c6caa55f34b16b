namespace eval calibration {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 2.45e9
    variable fit_codes {0 1 2 4 8 16 32}
    variable quiet_codes {16 32}
    variable check_codes {21 42}
    variable keyed_code 32
    variable enable_at 2e-9
    variable done_at 20e-9
    variable data_fall_at 42e-9
    variable keyed_stop 54e-9
    variable imbalance_charge 8e-15
    variable settled_span 8e-9
    variable carrier_window 0.45e-9
    variable envelope_step 0.05e-9
    variable division 16
    variable tank_cm {}
}

source [file join $calibration::root benches trim.tcl]

proc calibration::fail {message} {
    error $message
}

# value of a SPICE number with an optional scale suffix
proc calibration::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
              $text -> mantissa suffix]} {
        fail "'$text' is not a SPICE number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Inductance and series resistance of the tank, both coils in series, as
# the passives netlist draws them.
proc calibration::tank {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set first [lsearch -regexp -nocase $lines {^\s*\.subckt\s+pesca_coils\s}]
    set last [lsearch -start [expr {max($first, 0)}] -regexp -nocase $lines {^\s*\.ends}]
    if {$first < 0 || $last < 0} {
        fail "$path: no subcircuit pesca_coils"
    }
    set body [lrange $lines $first+1 $last-1]
    set inductance 0.0
    set resistance 0.0
    set coils 0
    foreach line $body {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[llength $line] != 4} {
            fail "$path: unread line in pesca_coils: $line"
        }
        set value [spice_number [lindex $line 3]]
        switch -- [string tolower [string index $line 0]] {
            l { set inductance [expr {$inductance + $value}]; incr coils }
            r { set resistance [expr {$resistance + $value}] }
            default { fail "$path: unread element in pesca_coils: $line" }
        }
    }
    if {$coils != 2 || $inductance <= 0 || $resistance <= 0} {
        fail "$path: pesca_coils holds $coils coils"
    }
    return [list $inductance $resistance]
}

# Differential capacitance that a carrier implies in a tank of series loss,
# from omega^2 = 1/(L C) - (R/L)^2.
proc calibration::capacitance {frequency inductance resistance} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    expr {1.0 / ($inductance * ($omega * $omega + ($resistance / $inductance) ** 2))}
}

# Carrier and loop current of one code, started at its oscillating common
# mode, interpolated over the code from the primed codes 0 and 63. The loop
# current still settles with a time constant of about 11 ns: its rms in the
# window is the model's, not a settled figure. A quiet run holds done low, so
# the driver is quiet as it is while the logic searches.
proc calibration::code_run {code {driving 1}} {
    variable tank_cm
    set cm [expr {[dict get $tank_cm 0] + ([dict get $tank_cm 63] - [dict get $tank_cm 0]) * $code / 63.0}]
    set wave [::trim::run_code $code $::trim::short_stop calibration $driving $cm]
    set state [expr {$driving ? "" : " quiet"}]
    if {[catch {::trim::carrier $wave $::trim::short_from $::trim::short_to} frequency]} {
        fail "code $code$state: $frequency"
    }
    set loop [::trim::window_rms $wave $::trim::short_from $::trim::short_to]
    return [list $frequency $loop]
}

# Offset of the quiet carrier from the driving one, as a fraction of the
# driving carrier, on a line through the offsets of two codes. Both maps take
# a code to its carrier. Returns {offset slope}, the offset at code 0 and its
# change per code.
proc calibration::quiet_offset {driving quiet} {
    set codes [lsort -integer [dict keys $quiet]]
    if {[llength $codes] != 2 || [lindex $codes 0] == [lindex $codes 1]} {
        fail "the quiet offset needs two codes, not '$codes'"
    }
    set offsets {}
    foreach code $codes {
        if {![dict exists $driving $code]} {
            fail "code $code has no driving carrier"
        }
        set reference [dict get $driving $code]
        set frequency [dict get $quiet $code]
        if {![string is double -strict $reference] || ![string is double -strict $frequency]
                || $reference <= 0 || $frequency <= 0} {
            fail "code $code: carriers '$reference' and '$frequency' are not both positive"
        }
        lappend offsets [expr {$frequency / $reference - 1.0}]
    }
    lassign $codes low high
    lassign $offsets low_offset high_offset
    set slope [expr {($high_offset - $low_offset) / ($high - $low)}]
    list [expr {$low_offset - $slope * $low}] $slope
}

# Spread of the envelope over [from, to], as a percentage of its peak there
proc calibration::envelope_spread {envelope from to} {
    lassign $envelope grid peaks
    set levels {}
    foreach time $grid peak $peaks {
        if {$time >= $from && $time <= $to} {
            lappend levels $peak
        }
    }
    if {[llength $levels] < 2} {
        fail "no envelope over \[$from, $to\]"
    }
    set highest [measure::largest $levels]
    if {$highest <= 0} {
        fail "no carrier over \[$from, $to\]"
    }
    expr {($highest - [measure::smallest $levels]) / $highest * 100.0}
}

proc calibration::keyed_deck {header netlist top fixture vdd} {
    variable keyed_code
    variable enable_at
    variable data_fall_at
    variable done_at
    variable keyed_stop
    variable imbalance_charge
    set enable_ns [format %g [expr {$enable_at * 1e9}]]
    set enable_top_ns [format %g [expr {$enable_at * 1e9 + 0.1}]]
    set done_ns [format %g [expr {$done_at * 1e9}]]
    set done_end_ns [format %g [expr {$done_at * 1e9 + 0.1}]]
    set fall_ns [format %g [expr {$data_fall_at * 1e9}]]
    set fall_end_ns [format %g [expr {$data_fall_at * 1e9 + 0.1}]]
    set kick_ns [format %g [expr {$enable_at * 1e9 + 0.15}]]
    set kick_top_ns [format %g [expr {$enable_at * 1e9 + 0.16}]]
    set kick_end_ns [format %g [expr {$enable_at * 1e9 + 0.17}]]
    set kick_ua [format %g [expr {$imbalance_charge / 0.01e-9 * 1e6}]]
    set stop_ns [format %g [expr {$keyed_stop * 1e9}]]
    set head [::trim::deck_head "keyed carrier at code $keyed_code" $keyed_code $header $netlist \
        $top $fixture $vdd "pwl(0 0 ${enable_ns}n 0 ${enable_top_ns}n {vdd})" \
        "pwl(0 {vdd} ${fall_ns}n {vdd} ${fall_end_ns}n 0)" "pwl(0 0 ${done_ns}n 0 ${done_end_ns}n {vdd})"]
    return $head[subst -nocommands {
* about 10 mv of imbalance across the tank at the enable edge
ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 ${kick_ns}n 0 ${kick_top_ns}n ${kick_ua}u ${kick_end_ns}n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xtx.outp xdut.xtx.outn i(l.xdut.xtx.xloop.lloop) en data div
tran 4p ${stop_ns}n 0 4p
let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
let iloop = i(l.xdut.xtx.xloop.lloop)
let en = v(en)
let data = v(data)
let div = v(div)
wrdata calibration_keyed.txt vd iloop en data div
.endc
.end
}]
}

proc calibration::keyed_run {setup} {
    dict with setup {}
    set wave_path [::trim::ngspice calibration_keyed \
        [keyed_deck $header $netlist $top $fixture $vdd] "in the keyed run"]
    measure::read_wave $wave_path {time vd iloop en data div}
}

# first envelope time after 'from' at which the envelope reaches the level
# (rising) or falls below it (falling), interpolated
proc calibration::envelope_crossing {envelope from level sense} {
    lassign $envelope grid peaks
    set index [measure::first_point $grid $from]
    set previous_time {}
    set previous_peak {}
    for {} {$index < [llength $grid]} {incr index} {
        set time [lindex $grid $index]
        set peak [lindex $peaks $index]
        set reached [expr {$sense eq "rise" ? $peak >= $level : $peak < $level}]
        if {$reached} {
            if {$previous_time eq {}} {
                fail "envelope is already past [format %.4g $level] V at $from s"
            }
            return [expr {$previous_time + ($time - $previous_time)
                * ($level - $previous_peak) / ($peak - $previous_peak)}]
        }
        set previous_time $time
        set previous_peak $peak
    }
    fail "envelope never passes [format %.4g $level] V after $from s"
}

# Delay of the logistic rise from the imbalance that reaches a tenth of the
# amplitude at the given time after the edge. A rise too early for that
# logistic gets no delay rather than a negative one, which the model refuses,
# so that the model still runs and keyed_settle judges the record.
proc calibration::rise_delay {tenth growth amplitude imbalance} {
    if {$growth <= 0 || $imbalance <= 0 || $amplitude <= 10.0 * $imbalance} {
        fail "no logistic rise from [format %.4g $imbalance] V to [format %.4g $amplitude] V"
    }
    expr {max(0.0, $tenth - $growth * log(($amplitude / $imbalance - 1.0) / 9.0))}
}

# Envelope parameters of the model from the keyed run: the logistic rise
# a = A / (1 + (A/v0 - 1) exp(-(t - edge - delay)/growth)) through its 10 %
# and 90 % points, the exponential decay through the same points, and the
# amplitude at which the prescaler's first period began. The spread of the
# span that gives the amplitude is printed as soon as it is known, because a
# row judges it and the fit goes on without it.
proc calibration::envelope_fit {wave vdd capacitance} {
    variable carrier_window
    variable envelope_step
    variable settled_span
    variable imbalance_charge
    variable division

    set time [dict get $wave time]
    set vd [dict get $wave vd]
    set level [expr {$vdd / 2.0}]
    set hysteresis [expr {$vdd / 10.0}]
    set enable [lindex [measure::crossings $time [dict get $wave en] $level $hysteresis rise] 0]
    set data_fall [lindex [measure::crossings $time [dict get $wave data] $level $hysteresis fall] 0]
    if {$enable eq {} || $data_fall eq {} || $data_fall <= $enable} {
        fail "keyed run: no enable edge followed by a data fall"
    }

    set envelope [measure::envelope $time $vd $carrier_window $envelope_step]
    set amplitude [measure::on_level $envelope $data_fall $settled_span]
    puts [format "keyed_settle_pct = %.4f" \
        [envelope_spread $envelope [expr {$data_fall - $settled_span}] $data_fall]]
    set ln9 [expr {log(9.0)}]

    set rise_low [envelope_crossing $envelope $enable [expr {0.1 * $amplitude}] rise]
    set rise_high [envelope_crossing $envelope $rise_low [expr {0.9 * $amplitude}] rise]
    set growth [expr {($rise_high - $rise_low) / (2.0 * $ln9)}]
    set imbalance [expr {$imbalance_charge / $capacitance}]
    set delay [rise_delay [expr {$rise_low - $enable}] $growth $amplitude $imbalance]

    set fall_high [envelope_crossing $envelope $data_fall [expr {0.9 * $amplitude}] fall]
    set fall_low [envelope_crossing $envelope $fall_high [expr {0.1 * $amplitude}] fall]
    set decay [expr {($fall_low - $fall_high) / $ln9}]

    # the prescaler's first period opened division/2 carrier cycles before its first edge
    set div_edges [measure::crossings $time [dict get $wave div] $level $hysteresis rise]
    set div_edges [measure::within $div_edges $enable $data_fall]
    if {[llength $div_edges] < 2} {
        fail "keyed run: the prescaler did not start"
    }
    set carrier [measure::frequency $time $vd [expr {$data_fall - $settled_span}] $data_fall 0.0 \
        $::trim::hysteresis 10]
    set opened [expr {[lindex $div_edges 0] - $division / 2.0 / $carrier}]
    if {$opened <= $enable} {
        set div_level $imbalance
    } else {
        set div_level [measure::value_at {*}$envelope $opened]
    }

    dict create imbalance_v $imbalance delay_s $delay growth_s $growth decay_s $decay \
        amplitude_v $amplitude div_level_v $div_level
}

proc calibration::write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# model parameters fitted by benches/calibration.tcl, generated"
    dict for {name value} $parameters {
        puts $channel [format "%-16s %.9g" $name $value]
    }
    close $channel
}

# Runs the self-checking bench of the calibration logic around the model,
# and returns its figures as a dict.
proc calibration::logic_bench {directory parameters sampled} {
    variable root
    set sources [lmap path {rtl/pesca_cal.sv model/pesca_tx_model.sv tb/pesca_cal_tb.sv} {
        file join $root $path
    }]
    foreach path $sources {
        if {![file isfile $path]} {
            fail "$path: no such file"
        }
    }
    set image [file join $directory pesca_cal_tb.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "iverilog: $message"
    }
    set arguments [list +params=$parameters]
    if {$sampled} {
        lappend arguments +cases=nominal
    }
    set log_path [file join $directory pesca_cal_tb.log]
    set status [catch {exec vvp -n $image {*}$arguments > $log_path 2>@1} message]
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    if {$status} {
        fail "vvp failed (see $log_path): $message"
    }
    if {[regexp -line {^(?:FATAL|ERROR)\M.*$} $log line]} {
        fail "logic bench: [string trim $line] (see $log_path)"
    }

    set figures [dict create]
    set failures {}
    foreach line [split $log \n] {
        if {[regexp {^failed:\s*(.*)$} $line -> what]} {
            lappend failures $what
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "logic bench: '$value' of $name is not a number"
            }
            dict set figures $name $value
        }
    }
    dict set figures failed $failures
    return $figures
}

proc calibration::figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "the logic bench printed no $name"
    }
    dict get $figures $name
}

proc calibration::main {} {
    variable root
    variable fit_codes
    variable quiet_codes
    variable check_codes
    variable keyed_code

    set setup [::trim::prepare calibration]
    dict with setup {}
    set sampled [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
    lassign [tank [file join $root spice pesca_passives.spice]] inductance resistance

    # the tank's oscillating common mode at both ends of the band
    variable tank_cm
    set tank_cm [dict create]
    foreach code {0 63} {
        dict set tank_cm $code [::trim::prime $code calibration 1]
    }

    # carrier and loop current at codes 0 and 2^k
    set measured [dict create]
    foreach code $fit_codes {
        dict set measured $code [code_run $code]
        puts [format "f_c%d_ghz = %.6f" $code [expr {[lindex [dict get $measured $code] 0] / 1e9}]]
    }
    set capacitance [dict create]
    dict for {code result} $measured {
        dict set capacitance $code [capacitance [lindex $result 0] $inductance $resistance]
    }
    set parameters [dict create inductance_h $inductance resistance_ohm $resistance \
        capacitance_f [dict get $capacitance 0]]
    for {set bit 0} {$bit < $::trim::bits} {incr bit} {
        dict set parameters bit${bit}_f \
            [expr {[dict get $capacitance [expr {1 << $bit}]] - [dict get $capacitance 0]}]
    }

    # codes 16 and 32 again with the driver quiet, as the search reads them
    set driving [dict create]
    set quiet [dict create]
    foreach code $quiet_codes {
        dict set driving $code [lindex [dict get $measured $code] 0]
        dict set quiet $code [lindex [code_run $code 0] 0]
        puts [format "f_c%d_quiet_ghz = %.6f" $code [expr {[dict get $quiet $code] / 1e9}]]
        puts [format "quiet_offset_c%d_pct = %.4f" $code \
            [expr {([dict get $quiet $code] / [dict get $driving $code] - 1.0) * 100.0}]]
    }
    lassign [quiet_offset $driving $quiet] offset slope
    dict set parameters quiet_offset $offset
    dict set parameters quiet_offset_slope $slope

    # envelope from one keyed run
    set keyed [keyed_run $::trim::setup]
    set keyed_capacitance [dict get $parameters capacitance_f]
    for {set bit 0} {$bit < $::trim::bits} {incr bit} {
        if {($keyed_code >> $bit) & 1} {
            set keyed_capacitance [expr {$keyed_capacitance + [dict get $parameters bit${bit}_f]}]
        }
    }
    set parameters [dict merge $parameters [envelope_fit $keyed $vdd $keyed_capacitance]]

    dict set parameters loop_a [lindex [dict get $measured 0] 1]
    for {set bit 0} {$bit < $::trim::bits} {incr bit} {
        dict set parameters loop_bit${bit}_a \
            [expr {[lindex [dict get $measured [expr {1 << $bit}]] 1] - [lindex [dict get $measured 0] 1]}]
    }
    set parameter_path [file join $directory model.params]
    write_parameters $parameter_path $parameters
    foreach name {delay_s growth_s decay_s amplitude_v div_level_v quiet_offset quiet_offset_slope} {
        puts [format "model_%s = %.6g" $name [dict get $parameters $name]]
    }

    # the model around the logic
    set figures [logic_bench $directory $parameter_path $sampled]
    foreach what [dict get $figures failed] {
        puts "bench failure: $what"
    }
    puts [format "carrier_error_pct = %.4f" [figure $figures carrier_error_pct]]
    if {$sampled} {
        return
    }
    puts [format "done_us = %.4f" [figure $figures done_us]]
    puts [format "bench_checks = %d" [expr {int([figure $figures bench_checks])}]]
    puts [format "bench_failures = %d" [expr {int([figure $figures bench_failures])}]]

    # the model against transistors at codes the fit did not use
    set worst 0.0
    foreach code $check_codes {
        set frequency [lindex [code_run $code] 0]
        set modelled [figure $figures model_f_c${code}_hz]
        set error [expr {abs($modelled - $frequency) / $frequency * 100.0}]
        puts [format "f_c%d_ghz = %.6f" $code [expr {$frequency / 1e9}]]
        puts [format "model_f_c%d_ghz = %.6f" $code [expr {$modelled / 1e9}]]
        set worst [expr {max($worst, $error)}]
    }
    puts [format "model_error_pct = %.4f" $worst]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {calibration::main} message]} {
        puts stderr "calibration: $message"
        exit 1
    }
}
