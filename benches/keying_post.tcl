source [file join [file dirname [file normalize [info script]]] .. tools pesca_measure.tcl]

set carrier_window 0.45e-9
set envelope_step 0.05e-9
set on_level_span 100e-9
set tank_level_span 30e-9

proc first_after {edges time name} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    error "no $name after $time s"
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
    set wave [measure::read_wave [file join $directory keying.txt] {time iloop vd en data drive}]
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

    # the oscillator starts at enable, the loop at done
    set tank [measure::envelope $time [dict get $wave vd] $carrier_window $envelope_step]
    set rise_enable [measure::rise_time $tank $enable_rise $done_rise $tank_level_span]

    set envelope [measure::envelope $time $iloop $carrier_window $envelope_step]
    set envelope_end [lindex $envelope 0 end]
    set rise_done [measure::rise_time $envelope $done_rise $data_fall $on_level_span]
    set fall_data [measure::fall_time $envelope $data_fall \
        [measure::on_level $envelope $data_fall $on_level_span] $data_rise]
    set rise_data [measure::rise_time $envelope $data_rise $enable_fall $on_level_span]
    set fall_enable [measure::fall_time $envelope $enable_fall \
        [measure::on_level $envelope $enable_fall $on_level_span] $envelope_end]

    # whole bits, ring-down included, the first from done
    set on_bits [list [list $done_rise $data_fall] [list $data_rise $enable_fall]]
    set off_bits [list [list $data_fall $data_rise]]
    set on_off [measure::on_off_db $time $iloop $on_bits $off_bits]
    set on_rms [measure::rms $time $iloop $on_bits]
    set search_rms [measure::rms $time $iloop [list [list $enable_rise $done_rise]]]
} on error message {
    puts stderr "keying_post: $message"
    exit 1
}

puts [format "rise_enable_ns = %.4f" [expr {$rise_enable * 1e9}]]
puts [format "rise_done_ns = %.4f" [expr {$rise_done * 1e9}]]
puts [format "rise_data_ns = %.4f" [expr {$rise_data * 1e9}]]
puts [format "fall_data_ns = %.4f" [expr {$fall_data * 1e9}]]
puts [format "fall_enable_ns = %.4f" [expr {$fall_enable * 1e9}]]
puts [format "on_off_db = %.3f" $on_off]
puts [format "on_ma_rms = %.4f" [expr {$on_rms * 1e3}]]
puts [format "search_ma_rms = %.6f" [expr {$search_rms * 1e3}]]
