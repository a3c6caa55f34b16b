namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 2.45e9
    variable bits 6
    variable kick 1e-9
    variable kick_current 60e-3
    variable stop 30e-9
    variable window_from 15e-9
    variable window_to 30e-9
    variable loop_stop 60e-9
    variable loop_from 45e-9
    variable loop_to 60e-9
    variable loop_drift_pct 0.1
    variable minimum_cycles 25
    variable minimum_half_cycles 8
    variable hysteresis 0.05
    variable envelope_span 1e-9
    variable settled_pct 3.0
    variable drift_pct 0.05
    # A record that starts with its tank at the common mode that it oscillates at
    # is flat from about 5 ns (see prime).
    variable early_kick 0.02e-9
    variable short_stop 18e-9
    variable short_from 6e-9
    variable short_to 18e-9
    variable prime_stop 10e-9
    variable prime_from 5e-9
}

source [file join $trim::root tools pesca_measure.tcl]

proc trim::subcircuits {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -line -inline -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# The top level is taken without the includes of blocks that the netlist
# already holds, because the netlist is what is judged and can hold an
# extracted block in place of its schematic.
proc trim::top_level {source netlist destination} {
    set judged [subcircuits $netlist]
    set channel [open $source]
    set lines [split [read -nonewline $channel] \n]
    close $channel

    set kept {}
    foreach line $lines {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            lappend kept $line
            continue
        }
        set path [file join [file dirname $source] $path]
        set defined [subcircuits $path]
        set held [lmap name $defined {expr {$name in $judged ? $name : [continue]}}]
        if {[llength $held] == 0} {
            lappend kept ".include \"[file normalize $path]\""
        } elseif {[llength $held] != [llength $defined]} {
            error "$path defines [join $defined {, }], of which only [join $held {, }] are in the netlist"
        }
    }

    set channel [open $destination w]
    puts $channel [join $kept \n]
    close $channel
}

proc trim::bit_level {code bit vdd} {
    expr {($code >> $bit) & 1 ? $vdd : 0}
}

# The transmitter in its fixture with the bank at the given code and en, data
# and done driven by the given sources, up to its first own element.
proc trim::deck_head {title code header netlist top fixture vdd en data done} {
    variable bits
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend levels [bit_level $code $bit $vdd]
    }
    lassign $levels c0 c1 c2 c3 c4 c5
    return [subst -nocommands {$title
.include "$header"
.include "$netlist"
.include "$top"
.include "$fixture"

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

ven en_drive 0 $en
vdata data_drive 0 $data
vdone done_drive 0 $done
vc0 c0 0 $c0
vc1 c1 0 $c1
vc2 c2 0 $c2
vc3 c3 0 $c3
vc4 c4 0 $c4
vc5 c5 0 $c5

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture
}]
}

# The 0.6 pC kick across the tank at the given time, as a current source line
proc trim::kick_line {start} {
    variable kick_current
    set kick_ns [format %g [expr {$start * 1e9}]]
    set kick_top_ns [format %g [expr {$start * 1e9 + 0.01}]]
    set kick_end_ns [format %g [expr {$start * 1e9 + 0.02}]]
    set kick_ma [format %g [expr {$kick_current * 1e3}]]
    return "ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 ${kick_ns}n 0 ${kick_top_ns}n ${kick_ma}m ${kick_end_ns}n 0)"
}

proc trim::deck {code stop header netlist top fixture vdd name driving {cm {}}} {
    variable kick
    variable window_from
    variable envelope_span
    variable early_kick
    variable short_from
    set start $kick
    set from $window_from
    set held {}
    if {$cm ne {}} {
        set start $early_kick
        set from $short_from
        set held [format "\n* the tank held at the common mode that it oscillates at, and kicked at once\n.ic v(xdut.xtx.outp)=%.6g v(xdut.xtx.outn)=%.6g\n" $cm $cm]
    }
    set kick_source [kick_line $start]
    set stop_ns [format %g [expr {$stop * 1e9}]]
    set save_from_ns [format %g [expr {($from - $envelope_span) * 1e9}]]
    set state [expr {$driving ? "driving" : "quiet"}]
    set head [deck_head "carrier and loop current at code $code, driver $state" $code $header $netlist \
        $top $fixture $vdd {{vdd}} {{vdd}} [expr {$driving ? {{vdd}} : 0}]]
    set oxide {}
    if {!$driving} {
        set oxide [oxide_lines]
    }
    return $head[subst -nocommands {
* Enabled from the operating point, the carrier starts from a kick of
* 0.6 pC (about 0.7 V across the tank) near its settled amplitude.
$kick_source
$held
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xtx.outp xdut.xtx.outn i(l.xdut.xtx.xloop.lloop)
}]$oxide[subst -nocommands {tran 4p ${stop_ns}n ${save_from_ns}n 4p
let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
let iloop = i(l.xdut.xtx.xloop.lloop)
wrdata $name.txt vd iloop
}][expr {$oxide eq {} ? {} : "let oxide = 0\n[oxide_measure]"}][subst -nocommands {.endc
.end
}]
}

# An oscillating tank sits about 0.17 V above its operating point in common
# mode, and the coupling capacitors carry that step into the core's gates and
# the middle nodes of the bank and the loop MIMs, which settle through their
# bias resistors for some 20 ns, and the carrier with them. A record that
# starts with the tank held at its oscillating common mode (by .ic) and is
# kicked at once is flat from about 5 ns. This run gives that common mode: the
# code from its operating point, kicked at 1 ns, averaged from 5 to 10 ns.
proc trim::prime {code prefix driving} {
    variable setup
    variable kick
    variable prime_stop
    variable prime_from
    dict with setup {}
    set name ${prefix}_prime_c$code
    set kick_source [kick_line $kick]
    set stop_ns [format %g [expr {$prime_stop * 1e9}]]
    set from_ns [format %g [expr {$prime_from * 1e9}]]
    set deck [deck_head "oscillating common mode of the tank at code $code" $code $header $netlist \
        $top $fixture $vdd {{vdd}} {{vdd}} [expr {$driving ? {{vdd}} : 0}]][subst -nocommands {
$kick_source

.control
set num_threads=1
save xdut.xtx.outp xdut.xtx.outn
tran 4p ${stop_ns}n ${from_ns}n 4p
let cm = mean(v(xdut.xtx.outp) + v(xdut.xtx.outn)) / 2
echo "tank_cm_v = \$&cm"
.endc
.end
}]
    ngspice $name $deck "priming code $code"
    set log [file join $directory $name.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^tank_cm_v = (\S+)$} $text -> cm] || ![string is double -strict $cm]} {
        error "code $code: no common mode in $log"
    }
    return $cm
}

# Oxides of the quiet driver, whose gates swing with the tank about their
# holds while the loop is clamped to vdd.
namespace eval trim {
variable quiet_oxides {
    {xdriver.gateb1 xdriver.bufn} {xdriver.gateb1 tail_buf} {xdriver.gateb2 xdriver.bufp} {xdriver.gateb2 tail_buf}
    {outp 0} {outn 0}
    {xdriver.gaten1 loopp} {xdriver.gaten1 tail_drv} {xdriver.gaten2 loopn} {xdriver.gaten2 tail_drv}
    {xdriver.gatep1 loopp} {xdriver.gatep2 loopn} {xdriver.gatep1 vdd} {xdriver.gatep2 vdd}
    {loopp key_drv} {loopn key_drv} {vhigh key_drv} {bias_drv key_drv}
}
}

proc trim::oxide_nodes {} {
    variable quiet_oxides
    set nodes {}
    foreach pair $quiet_oxides {
        foreach node $pair {
            if {$node eq "0"} {
                continue
            }
            set name [expr {$node eq "vdd" ? "vdd" : "xdut.xtx.$node"}]
            if {$name ni $nodes} {
                lappend nodes $name
            }
        }
    }
    return $nodes
}

proc trim::oxide_lines {} {
    return "save [join [oxide_nodes]]\n"
}

proc trim::oxide_measure {} {
    variable quiet_oxides
    set lines {}
    foreach pair $quiet_oxides {
        lassign [lmap node $pair {
            expr {$node eq "0" ? "0" : $node eq "vdd" ? "v(vdd)" : "v(xdut.xtx.$node)"}
        }] gate other
        append lines "let device = vecmax(abs($gate - $other))\n"
        append lines "let oxide = (oxide + device + abs(oxide - device)) / 2\n"
    }
    append lines "echo \"search_oxide_v = \$&oxide\"\n"
    return $lines
}

# Writes the deck to NAME.sp in the run folder and runs ngspice on it. Any
# error line, aborted or failed run is an error that names WHAT.
proc trim::ngspice {name deck what} {
    variable setup
    set directory [dict get $setup directory]
    set log_path [file join $directory $name.log]
    file delete [file join $directory $name.txt] $log_path
    set channel [open [file join $directory $name.sp] w]
    puts -nonewline $channel $deck
    close $channel

    cd $directory
    set status [catch {exec ngspice -b $name.sp > $log_path 2>@1} message]
    set log {}
    if {[file isfile $log_path]} {
        set channel [open $log_path]
        set log [read $channel]
        close $channel
    }
    foreach pattern {{^\s*error\M} {simulation\(s\) aborted} {timestep too small}} {
        if {[regexp -nocase -line -- "^.*(?:$pattern).*\$" $log line]} {
            error "ngspice $what: [string trim $line] (see $log_path)"
        }
    }
    if {$status} {
        error "ngspice failed $what (see $log_path): $message"
    }
    return [file join $directory $name.txt]
}

# one ngspice run of one code to the given time, as its waveform
proc trim::run_code {code stop {prefix trim} {driving 1} {cm {}}} {
    variable setup
    dict with setup {}
    set name ${prefix}_c$code[expr {$driving ? "" : "_quiet"}]
    set wave_path [ngspice $name [deck $code $stop $header $netlist $top $fixture $vdd $name $driving $cm] \
        "at code $code"]
    measure::read_wave $wave_path {time vd iloop}
}

# Carrier of one code with the driver quiet, as the calibration searches,
# {frequency loop_current oxide}.
proc trim::simulate {code} {
    variable stop
    variable setup
    set wave [run_code $code $stop trim 0]
    if {[catch {carrier $wave} frequency]} {
        error "code $code: $frequency"
    }
    set log [file join [dict get $setup directory] trim_c${code}_quiet.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^search_oxide_v = (\S+)$} $text -> oxide] || ![string is double -strict $oxide]} {
        error "code $code: no oxide figure in $log"
    }
    return [list $frequency [window_rms $wave] $oxide]
}

# loop current rms over whole carrier cycles of the carrier window
proc trim::window_rms {wave {window_from {}} {window_to {}}} {
    variable hysteresis
    if {$window_from eq {}} {
        set window_from $::trim::window_from
        set window_to $::trim::window_to
    }
    set time [dict get $wave time]
    set edges [measure::within [measure::crossings $time [dict get $wave vd] 0.0 $hysteresis rise] \
        $window_from $window_to]
    measure::rms $time [dict get $wave iloop] [list [list [lindex $edges 0] [lindex $edges end]]]
}

# Carrier frequency of one run. The carrier must be settled over the
# window, in envelope and in frequency, because frequency moves with swing
# and goes on settling after the envelope is flat.
proc trim::carrier {wave {window_from {}} {window_to {}}} {
    variable minimum_cycles
    variable minimum_half_cycles
    variable hysteresis
    variable envelope_span
    variable settled_pct
    variable drift_pct
    if {$window_from eq {}} {
        set window_from $::trim::window_from
        set window_to $::trim::window_to
    }

    set time [dict get $wave time]
    set vd [dict get $wave vd]
    set frequency [measure::frequency $time $vd $window_from $window_to 0.0 $hysteresis $minimum_cycles]
    measure::check_envelope $time $vd $window_from $window_to $envelope_span $settled_pct
    measure::check_drift $time $vd $window_from $window_to 0.0 $hysteresis $minimum_half_cycles $drift_pct
    return $frequency
}

# Loop current rms over whole carrier cycles of the loop window. The loop
# current settles with a time constant of about 11 ns at tt, far slower than
# the carrier, so only the final code runs to 60 ns, and the halves of the
# window must agree.
proc trim::loop {wave} {
    variable loop_from
    variable loop_to
    variable hysteresis
    variable envelope_span
    variable settled_pct
    variable loop_drift_pct

    set time [dict get $wave time]
    set vd [dict get $wave vd]
    set iloop [dict get $wave iloop]
    measure::check_span $time $loop_from $loop_to
    measure::check_envelope $time $iloop $loop_from $loop_to $envelope_span $settled_pct
    set edges [measure::within [measure::crossings $time $vd 0.0 $hysteresis rise] $loop_from $loop_to]
    set middle [expr {($loop_from + $loop_to) / 2.0}]
    set halves {}
    foreach {from to} [list $loop_from $middle $middle $loop_to] {
        set half [measure::within $edges $from $to]
        if {[llength $half] < 2} {
            error "no whole carrier cycle in \[$from, $to\]"
        }
        lappend halves [measure::rms $time $iloop [list [list [lindex $half 0] [lindex $half end]]]]
    }
    lassign $halves early late
    if {abs($late - $early) > $loop_drift_pct / 100.0 * $early} {
        error [format "loop current not settled, %.4g mA and %.4g mA rms in the halves of the window" \
            [expr {$early * 1e3}] [expr {$late * 1e3}]]
    }
    measure::rms $time $iloop [list [list [lindex $edges 0] [lindex $edges end]]]
}

# The calibration's rule: from the top bit down, keep a bit while the carrier
# stays above the target, then take whichever of the last kept and the last
# cleared code lies nearer, the kept one on a tie. Returns {code results},
# where results maps each measured code to a list that starts with its
# frequency.
proc trim::search {measure} {
    variable target
    variable bits

    set results [dict create]
    set code 0
    set kept {}
    set cleared {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        dict set results $trial [{*}$measure $trial]
        if {[lindex [dict get $results $trial] 0] > $target} {
            set code $trial
            set kept $trial
        } else {
            set cleared $trial
        }
    }

    if {$kept ne {} && $cleared ne {}} {
        set above [expr {[lindex [dict get $results $code] 0] - $target}]
        set below [expr {$target - [lindex [dict get $results $cleared] 0]}]
        if {$above > $below} {
            set code $cleared
        }
    }
    if {![dict exists $results $code]} {
        dict set results $code [{*}$measure $code]
    }
    return [list $code $results]
}

proc trim::error_pct {frequency} {
    variable target
    expr {abs($frequency - $target) / $target * 100.0}
}

# The run's folder, supply, header and netlist from signoff, and the
# transmitter's top level written as PREFIX_tx.spice, as the setup of every
# ngspice run.
proc trim::prepare {prefix} {
    variable root
    variable setup
    set directory [file normalize [measure::environment SIGNOFF_DIR]]
    set vdd [measure::supply]
    set header [file normalize [measure::environment SIGNOFF_HEADER]]
    set netlist [file normalize [measure::environment SIGNOFF_NETLIST]]
    set fixture [file join $root benches pesca_fixture.spice]
    foreach path [list $directory $header $netlist $fixture] {
        if {![file exists $path]} {
            error "$path: no such file"
        }
    }
    set top [file join $directory ${prefix}_tx.spice]
    top_level [file join $root spice pesca_tx.spice] $netlist $top
    set setup [dict create directory $directory vdd $vdd header $header netlist $netlist \
        top $top fixture $fixture]
}

proc trim::main {} {
    variable stop
    variable loop_stop
    prepare trim

    lassign [search trim::simulate] code results
    set search_loop 0.0
    set search_oxide 0.0
    foreach measured [lsort -integer [dict keys $results]] {
        lassign [dict get $results $measured] frequency loop oxide
        puts [format "f_c%d_quiet_ghz = %.6f" $measured [expr {$frequency / 1e9}]]
        set search_loop [expr {max($search_loop, $loop)}]
        set search_oxide [expr {max($search_oxide, $oxide)}]
    }
    set quiet [lindex [dict get $results $code] 0]

    # The found code again, driving. A mismatch sample judges only the offset,
    # so its record stops with the carrier window.
    set sampled [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
    set wave [run_code $code [expr {$sampled ? $stop : $loop_stop}]]
    if {[catch {carrier $wave} message]} {
        error "code $code driving: $message"
    }
    set frequency $message
    puts "code = $code"
    puts [format "carrier_ghz = %.6f" [expr {$frequency / 1e9}]]
    puts [format "carrier_error_pct = %.4f" [error_pct $frequency]]
    puts [format "search_offset_pct = %.4f" [expr {abs($quiet - $frequency) / $frequency * 100.0}]]
    puts [format "search_oxide_v = %.4f" $search_oxide]
    if {$sampled} {
        return
    }
    if {[catch {loop $wave} message]} {
        error "code $code driving: $message"
    }
    set loop $message
    puts [format "loop_ma_rms = %.4f" [expr {$loop * 1e3}]]
    puts [format "search_loop_ma_rms = %.6f" [expr {$search_loop * 1e3}]]
    puts [format "search_quiet_db = %.2f" [expr {20.0 * log10($loop / $search_loop)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
