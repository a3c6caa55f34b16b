namespace eval measure {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# run environment

proc measure::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc measure::supply {} {
    set vdd [environment SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is '$vdd', not a supply voltage"
    }
    return $vdd
}

# waveform files

# Reads a file that ngspice wrote with wrdata after wr_singlescale and
# wr_vecnames, and returns a dict of column name to list of values in file
# order. Lines before the header that begin with # are skipped, which lets a
# generated file name its generator.
proc measure::read_wave {path required {scale time}} {
    variable number

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel

    set row 0
    while {$row < [llength $lines] && [regexp {^\s*(#|$)} [lindex $lines $row]]} {
        incr row
    }
    if {$row == [llength $lines]} {
        error "$path: empty file"
    }
    set names [regexp -all -inline {\S+} [lindex $lines $row]]
    if {[lindex $names 0] ne $scale} {
        error "$path: first column is '[lindex $names 0]', not $scale"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: repeated column name in '$names'"
    }
    foreach name $required {
        if {$name ni $names} {
            error "$path: no column $name (columns are $names)"
        }
    }

    set width [llength $names]
    set pattern "^\\s*$number\(?:\\s+$number\)*\\s*\$"
    set format [string repeat "%g " $width]
    set columns [lrepeat $width {}]
    set previous_time {}
    foreach line [lrange $lines [incr row] end] {
        incr row
        if {![regexp $pattern $line]} {
            error "$path line $row: not a row of numbers: '[string trim $line]'"
        }
        if {[llength $line] != $width} {
            error "$path line $row: [llength $line] fields, header has $width"
        }
        set values [scan $line $format]
        set time [lindex $values 0]
        if {$previous_time ne {} && $time <= $previous_time} {
            error "$path line $row: $scale $time does not increase"
        }
        set previous_time $time
        set column 0
        foreach value $values {
            lset columns $column end+1 $value
            incr column
        }
    }
    if {$previous_time eq {}} {
        error "$path: header but no rows"
    }

    set wave [dict create]
    foreach name $names values $columns {
        dict set wave $name $values
    }
    return $wave
}

# level crossings

# Returns the interpolated times at which values cross level in the given
# sense (rise or fall). A crossing is armed only once the signal has been
# more than hysteresis on the far side of level, so ringing within the band
# is counted once.
proc measure::crossings {times values level hysteresis {sense rise}} {
    switch -- $sense {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {error "edge sense '$sense' is neither rise nor fall"}
    }
    if {$hysteresis < 0} {
        error "negative hysteresis $hysteresis"
    }

    set result {}
    set armed 0
    set previous_time {}
    set previous_distance {}
    foreach time $times value $values {
        set distance [expr {$sign * ($value - $level)}]
        if {$distance < -$hysteresis} {
            set armed 1
        } elseif {$armed && $distance >= 0} {
            lappend result [expr {$previous_time + ($time - $previous_time)
                * $previous_distance / ($previous_distance - $distance)}]
            set armed 0
        }
        set previous_time $time
        set previous_distance $distance
    }
    return $result
}

proc measure::within {times from to} {
    set result {}
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            lappend result $time
        }
    }
    return $result
}

proc measure::check_span {times from to} {
    if {$to <= $from} {
        error "empty interval \[$from, $to\]"
    }
    if {[lindex $times 0] > $from} {
        error "record starts at [lindex $times 0] s, after $from s"
    }
    if {[lindex $times end] < $to} {
        error "record ends at [lindex $times end] s, before $to s (truncated)"
    }
}

# frequency and division

proc measure::frequency {times values from to level hysteresis minimum_cycles} {
    check_span $times $from $to
    set edges [within [crossings $times $values $level $hysteresis rise] $from $to]
    set cycles [expr {[llength $edges] - 1}]
    if {$cycles < $minimum_cycles} {
        error "[expr {max($cycles, 0)}] cycles in \[$from, $to\], fewer than $minimum_cycles"
    }
    return [expr {$cycles / ([lindex $edges end] - [lindex $edges 0])}]
}

# Returns, for each period between consecutive divider edges, the number of
# carrier edges in it. A carrier edge at the same time as a divider edge
# counts in the period that this edge opens.
proc measure::divide_counts {carrier_edges divider_edges minimum_periods} {
    # A carrier edge within the first samples can be missed while the counter
    # is not yet armed, so periods opening before the first carrier edge are
    # dropped.
    set opening_edges {}
    foreach edge $divider_edges {
        if {[llength $carrier_edges] && $edge >= [lindex $carrier_edges 0]} {
            lappend opening_edges $edge
        }
    }

    set periods [expr {[llength $opening_edges] - 1}]
    if {$periods < max($minimum_periods, 1)} {
        error "[expr {max($periods, 0)}] divider periods, fewer than $minimum_periods"
    }

    set counts {}
    foreach opening [lrange $opening_edges 0 end-1] closing [lrange $opening_edges 1 end] {
        set count 0
        foreach edge $carrier_edges {
            if {$edge >= $opening && $edge < $closing} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# tuning table

# Step in percent between each code and the next one up, for every code
# whose successor is in the table. Positive when frequency falls as the
# code rises.
proc measure::tuning_steps {frequencies} {
    set steps [dict create]
    foreach code [lsort -integer [dict keys $frequencies]] {
        if {![dict exists $frequencies [expr {$code + 1}]]} {
            continue
        }
        set lower [dict get $frequencies $code]
        set upper [dict get $frequencies [expr {$code + 1}]]
        dict set steps [list $code [expr {$code + 1}]] [expr {($lower - $upper) / $lower * 100.0}]
    }
    if {[dict size $steps] == 0} {
        error "no pair of adjacent codes in [dict keys $frequencies]"
    }
    return $steps
}

proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "largest of an empty list"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::smallest {values} {
    if {[llength $values] == 0} {
        error "smallest of an empty list"
    }
    return [tcl::mathfunc::min {*}$values]
}

# envelope

# Peak magnitude over a window centred on each point of a uniform grid,
# returned as {grid peaks}. Because the window is centred, a rise reads up
# to half a window early and a fall up to half a window late.
proc measure::envelope {times values window step} {
    if {$window <= 0 || $step <= 0} {
        error "window $window and step $step must be positive"
    }
    set half [expr {$window / 2.0}]
    set start [expr {[lindex $times 0] + $half}]
    set points [expr {int(floor(([lindex $times end] - $half - $start) / $step)) + 1}]
    if {$points < 1} {
        error "record shorter than the window $window s"
    }

    # sliding maximum, with a deque of sample indices of falling magnitude
    set magnitudes [lmap value $values {expr {abs($value)}}]
    set count [llength $times]
    set head 0
    set tail 0
    set next 0
    set grid {}
    set peaks {}
    for {set point 0} {$point < $points} {incr point} {
        set centre [expr {$start + $point * $step}]
        set low [expr {$centre - $half}]
        set high [expr {$centre + $half}]
        while {$next < $count && [lindex $times $next] <= $high} {
            set magnitude [lindex $magnitudes $next]
            while {$tail > $head && [lindex $magnitudes $queue([expr {$tail - 1}])] <= $magnitude} {
                incr tail -1
            }
            set queue($tail) $next
            incr tail
            incr next
        }
        while {$head < $tail && [lindex $times $queue($head)] < $low} {
            incr head
        }
        if {$head == $tail} {
            error "no sample within the window about $centre s"
        }
        lappend grid $centre
        lappend peaks [lindex $magnitudes $queue($head)]
    }
    return [list $grid $peaks]
}

# Fails unless the envelope over [from, to] stays within limit_pct of its
# peak there, so that a carrier still growing or dying is not measured.
proc measure::check_envelope {times values from to span limit_pct} {
    lassign [envelope $times $values $span [expr {$span / 4.0}]] grid peaks
    set levels {}
    foreach centre $grid peak $peaks {
        if {$centre >= $from && $centre <= $to} {
            lappend levels $peak
        }
    }
    if {[llength $levels] == 0} {
        error "no envelope point in \[$from, $to\]"
    }
    set highest [largest $levels]
    set lowest [smallest $levels]
    if {($highest - $lowest) > $limit_pct / 100.0 * $highest} {
        error [format "carrier not settled, envelope from %.4g to %.4g in the window" $lowest $highest]
    }
}

# Fails when the two halves of [from, to] read frequencies more than
# limit_pct apart. The envelope can be flat while the carrier still moves.
proc measure::check_drift {times values from to level hysteresis minimum_cycles limit_pct} {
    set middle [expr {($from + $to) / 2.0}]
    set early [frequency $times $values $from $middle $level $hysteresis $minimum_cycles]
    set late [frequency $times $values $middle $to $level $hysteresis $minimum_cycles]
    set drift [expr {abs($late - $early) / $early * 100.0}]
    if {$drift > $limit_pct} {
        error [format "carrier not settled, the halves of the window differ by %.4f %%" $drift]
    }
}

proc measure::first_point {grid time} {
    set index [lsearch -sorted -real -bisect $grid $time]
    if {$index < 0 || [lindex $grid $index] < $time} {
        incr index
    }
    if {$index >= [llength $grid]} {
        error "envelope ends at [lindex $grid end] s, before $time s"
    }
    return $index
}

# Mean envelope over the span that ends at the closing edge of an on bit.
proc measure::on_level {envelope closing span} {
    lassign $envelope grid peaks
    set from [expr {$closing - $span}]
    if {$from < [lindex $grid 0] || $closing > [lindex $grid end]} {
        error "on-level span \[$from, $closing\] is outside the envelope"
    }
    set levels {}
    foreach time $grid peak $peaks {
        if {$time >= $from && $time <= $closing} {
            lappend levels $peak
        }
    }
    if {[llength $levels] == 0} {
        error "no envelope point in \[$from, $closing\]"
    }
    set level [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    if {$level <= 0} {
        error "on-level is zero"
    }
    return $level
}

proc measure::rise_time {envelope edge next_edge span} {
    if {$next_edge - $span <= $edge} {
        error "on-level span $span s does not fit between $edge s and $next_edge s"
    }
    set threshold [expr {0.9 * [on_level $envelope $next_edge $span]}]
    lassign $envelope grid peaks
    set index [first_point $grid $edge]
    if {[lindex $peaks $index] >= $threshold} {
        error "envelope is already at 90 % of the on-level at $edge s"
    }

    for {incr index} {$index < [llength $grid] && [lindex $grid $index] <= $next_edge} {incr index} {
        set peak [lindex $peaks $index]
        if {$peak >= $threshold} {
            set time [lindex $grid $index]
            set previous_time [lindex $grid $index-1]
            set previous_peak [lindex $peaks $index-1]
            set crossing [expr {$previous_time + ($time - $previous_time)
                * ($threshold - $previous_peak) / ($peak - $previous_peak)}]
            return [expr {$crossing - $edge}]
        }
    }
    error "envelope does not reach 90 % of the on-level between $edge s and $next_edge s"
}

proc measure::fall_time {envelope edge on_level end} {
    set threshold [expr {0.1 * $on_level}]
    lassign $envelope grid peaks
    if {$end <= $edge || $end > [lindex $grid end]} {
        error "fall interval \[$edge, $end\] is outside the envelope"
    }
    set first [first_point $grid $edge]
    set last [lsearch -sorted -real -bisect $grid $end]
    if {$last <= $first} {
        error "no envelope point in \[$edge, $end\]"
    }
    if {[lindex $peaks $first] < $threshold} {
        error "envelope is already below 10 % of the on-level at $edge s"
    }
    if {[lindex $peaks $last] >= $threshold} {
        error "envelope is not below 10 % of the on-level at $end s"
    }

    # last point at or above the threshold, then the crossing after it
    set index $last
    while {[lindex $peaks $index] < $threshold} {
        incr index -1
    }
    set time [lindex $grid $index]
    set peak [lindex $peaks $index]
    set next_time [lindex $grid $index+1]
    set next_peak [lindex $peaks $index+1]
    set crossing [expr {$time + ($next_time - $time) * ($peak - $threshold) / ($peak - $next_peak)}]
    return [expr {$crossing - $edge}]
}

# rms and on/off ratio

proc measure::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        error "$time s is outside the record"
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set before [lindex $times $index]
    set after [lindex $times $index+1]
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    return [expr {$low + ($high - $low) * ($time - $before) / ($after - $before)}]
}

# Trapezoidal integral of the square of the signal over [from, to], with the
# signal interpolated at both ends.
proc measure::square_integral {times values from to} {
    check_span $times $from $to
    set index [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set previous_time $from
    set previous_square [expr {[value_at $times $values $from] ** 2}]
    set sum 0.0
    while {[lindex $times $index] < $to} {
        set time [lindex $times $index]
        set square [expr {[lindex $values $index] ** 2}]
        set sum [expr {$sum + ($square + $previous_square) * ($time - $previous_time) / 2.0}]
        set previous_time $time
        set previous_square $square
        incr index
    }
    set square [expr {[value_at $times $values $to] ** 2}]
    return [expr {$sum + ($square + $previous_square) * ($to - $previous_time) / 2.0}]
}

# rms over a list of {from to} intervals taken together
proc measure::rms {times values intervals} {
    set sum 0.0
    set duration 0.0
    foreach interval $intervals {
        lassign $interval from to
        set sum [expr {$sum + [square_integral $times $values $from $to]}]
        set duration [expr {$duration + $to - $from}]
    }
    if {$duration <= 0} {
        error "no interval for rms"
    }
    return [expr {sqrt($sum / $duration)}]
}

proc measure::on_off_db {times values on_intervals off_intervals} {
    set on [rms $times $values $on_intervals]
    set off [rms $times $values $off_intervals]
    if {$off <= 0} {
        error "rms over the off intervals is zero"
    }
    return [expr {20.0 * log10($on / $off)}]
}

# phase noise

# Single-sideband phase noise in dBc/Hz of an LC oscillator from the white
# noise current density across its tank (A^2/Hz), with an rms impulse
# sensitivity of 1/sqrt(2): L = S_i / (4 q^2 (2 pi offset)^2), q = C A.
proc measure::phase_noise_dbc {current_density capacitance amplitude offset} {
    foreach {name value} [list current_density $current_density capacitance $capacitance \
            amplitude $amplitude offset $offset] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name is '$value', not a positive number"
        }
    }
    set charge [expr {$capacitance * $amplitude}]
    set omega [expr {2.0 * acos(-1) * $offset}]
    return [expr {10.0 * log10($current_density / (4.0 * $charge ** 2 * $omega ** 2))}]
}
