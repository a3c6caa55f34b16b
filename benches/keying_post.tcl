source [file join [file dirname [file normalize [info script]]] .. tools pesca_measure.tcl]

set carrier_window 0.45e-9
set envelope_step 0.05e-9
set on_level_span 100e-9
set tank_level_span 30e-9
set code_skew 10e-9

proc first_after {edges time name} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no $name after $time s"
}

# Each figure is printed as it is measured, and a measurement that fails is reported
# after the others, so that one unreadable edge leaves the other figures in the log.
set failures {}
proc figure {name format body} {
    if {[catch {uplevel 1 [list expr $body]} value]} {
        lappend ::failures "$name: $value"
    } else {
        puts [format "$name = $format" $value]
    }
}

proc count_between {edges from to} {
    set count 0
    foreach edge $edges {
        if {$edge > $from && $edge < $to} {
            incr count
        }
    }
    return $count
}

try {
    set directory [measure::environment SIGNOFF_DIR]
    set vdd [measure::supply]
    set bits {b0 b1 b2 b3 b4 b5}
    set wave [measure::read_wave [file join $directory keying.txt] [concat {time iloop vd en data drive} $bits]]
    set time [dict get $wave time]
    set iloop [dict get $wave iloop]

    # pin edges, data being the oscillator's key input and drive the driver's
    set level [expr {$vdd / 2.0}]
    set hysteresis [expr {$vdd / 10.0}]
    foreach pin {en data drive} {
        foreach sense {rise fall} {
            set edges($pin,$sense) [measure::crossings $time [dict get $wave $pin] $level $hysteresis $sense]
        }
    }
    set enable_rise [first_after $edges(en,rise) [lindex $time 0] "enable rise"]
    set done_rise [first_after $edges(drive,rise) $enable_rise "drive rise at done"]
    set data_fall [first_after $edges(data,fall) $done_rise "data fall"]
    set data_rise [first_after $edges(data,rise) $data_fall "data rise"]
    set enable_fall [first_after $edges(en,fall) $data_rise "enable fall"]
    set enable_edges [concat $edges(en,rise) $edges(en,fall)]
    set data_edges [concat $edges(data,rise) $edges(data,fall)]
    set drive_edges [concat $edges(drive,rise) $edges(drive,fall)]
    if {[count_between $enable_edges $enable_rise $enable_fall] != 0
            || [count_between $data_edges $enable_rise $enable_fall] != 2
            || [count_between $drive_edges $enable_rise $enable_fall] != 3} {
        error "extra enable, data or drive edges between $enable_rise s and $enable_fall s"
    }
    if {[lindex $edges(drive,rise) 0] < $enable_rise} {
        error "drive is high before enable"
    }

    # bank code, held from reset until START and stepped to the found code at done
    # Each code edge is taken at mid-swing and counts as START or done when it lies within
    # 10 ns of the first code edge or of done, so that the bits' own edge delays never
    # split one code step into two.
    set code_edges {}
    foreach bit $bits {
        foreach sense {rise fall} {
            lappend code_edges {*}[measure::crossings $time [dict get $wave $bit] $level $hysteresis $sense]
        }
    }
    set code_edges [lsort -real $code_edges]
    set start [first_after $code_edges $enable_rise "code step after enable"]
    if {$start >= $done_rise} {
        error "the code first steps at $start s, after done at $done_rise s"
    }
    foreach edge $code_edges {
        if {$edge > $enable_rise && abs($edge - $start) > $code_skew && abs($edge - $done_rise) > $code_skew} {
            error "the code steps at $edge s, neither at START ($start s) nor at done ($done_rise s)"
        }
    }
    foreach name {reset search found} at [list $enable_rise [expr {($start + $done_rise) / 2.0}] $data_fall] {
        set code($name) 0
        foreach bit $bits weight {1 2 4 8 16 32} {
            if {[measure::value_at $time [dict get $wave $bit] $at] > $level} {
                incr code($name) $weight
            }
        }
    }

    set tank [measure::envelope $time [dict get $wave vd] $carrier_window $envelope_step]
    set envelope [measure::envelope $time $iloop $carrier_window $envelope_step]
    set envelope_end [lindex $envelope 0 end]
} on error message {
    puts stderr "keying_post: $message"
    exit 1
}

puts "code_reset = $code(reset)"
puts "code_search = $code(search)"
puts "code_found = $code(found)"
puts [format "start_ns = %.3f" [expr {($start - $enable_rise) * 1e9}]]

# The oscillator starts at enable and the loop at done. The tank's level is that of the
# reset code, read before START, because the level moves with the code by over 10 %.
figure rise_enable_ns %.4f {
    1e9 * [measure::rise_time $tank $enable_rise $start $tank_level_span]
}
figure rise_done_ns %.4f {
    1e9 * [measure::rise_time $envelope $done_rise $data_fall $on_level_span]
}
figure rise_data_ns %.4f {
    1e9 * [measure::rise_time $envelope $data_rise $enable_fall $on_level_span]
}
figure fall_data_ns %.4f {
    1e9 * [measure::fall_time $envelope $data_fall \
        [measure::on_level $envelope $data_fall $on_level_span] $data_rise]
}
figure fall_enable_ns %.4f {
    1e9 * [measure::fall_time $envelope $enable_fall \
        [measure::on_level $envelope $enable_fall $on_level_span] $envelope_end]
}

# whole bits, ring-down included, the first from done
set on_bits [list [list $done_rise $data_fall] [list $data_rise $enable_fall]]
set off_bits [list [list $data_fall $data_rise]]
figure on_off_db %.3f {
    [measure::on_off_db $time $iloop $on_bits $off_bits]
}
figure on_ma_rms %.4f {
    1e3 * [measure::rms $time $iloop $on_bits]
}
figure search_ma_rms %.6f {
    1e3 * [measure::rms $time $iloop [list [list $enable_rise $done_rise]]]
}

if {[llength $failures] > 0} {
    foreach message $failures {
        puts stderr "keying_post: $message"
    }
    exit 1
}
