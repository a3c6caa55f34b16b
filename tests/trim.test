package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set root [file dirname $tests_directory]
source [file join $root benches trim.tcl]

set work [makeDirectory pesca_trim]

# carrier falling linearly with code, 2.62 GHz at code 0 and 2.26 GHz at 63
proc linear {code} {
    list [expr {2.62e9 - $code * 0.36e9 / 63.0}] 5e-3
}

# carrier falling 1 MHz a code from 2.45 GHz plus the offset
proc shifted {offset code} {
    list [expr {2.45e9 + $offset - $code * 1e6}] 5e-3
}

proc searched {measure} {
    lassign [trim::search $measure] code results
    list $code [lsort -integer [dict keys $results]]
}

# frequencies of codes 29 and 30 placed about the target
proc pair {above below code} {
    set frequency [expr {$code <= 29 ? 2.45e9 + $above + (29 - $code) * 5e6
        : 2.45e9 - $below - ($code - 30) * 5e6}]
    list $frequency 5e-3
}

# search

test search-1 {a linear bank ends on the code nearest 2.45 GHz in six runs} -body {
    searched linear
} -result {30 {16 24 28 29 30 32}}

test search-2 {the cleared neighbour is taken when it lies nearer} -body {
    list [searched {pair 4e6 1e6}] [searched {pair 1e6 4e6}]
} -result {{30 {16 24 28 29 30 32}} {29 {16 24 28 29 30 32}}}

test search-3 {a tie keeps the last kept code} -body {
    lindex [searched {pair 2e6 2e6}] 0
} -result 29

test search-4 {a bank above the target everywhere ends on code 63 in six runs} -body {
    searched {shifted 1e9}
} -result {63 {32 48 56 60 62 63}}

test search-5 {a bank below the target everywhere ends on code 0, which is measured too} -body {
    searched {shifted -1e6}
} -result {0 {0 1 2 4 8 16 32}}

test search-6 {a carrier exactly on the target clears the bit} -body {
    searched {shifted 32e6}
} -result {32 {16 24 28 30 31 32}}

test error-1 {the carrier error is a magnitude on both sides of the target} -body {
    list [format %.6f [trim::error_pct [expr {2.45e9 * 1.004}]]] \
        [format %.6f [trim::error_pct [expr {2.45e9 * 0.996}]]] \
        [format %.6f [trim::error_pct 2.45e9]]
} -result {0.400000 0.400000 0.000000}

# carrier of one run

# sine of the given frequency from 10 to 60 ns, whose amplitude grows by the
# given share and whose frequency moves by the given share every 20 ns, with
# a loop current of 6 mA peak that grows by its own share every 50 ns
proc wave {frequency growth {chirp 0.0} {loop_growth 0.0}} {
    set pi [expr {acos(-1.0)}]
    set time {}
    set vd {}
    set iloop {}
    for {set index 0} {$index <= 10050} {incr index} {
        set t [expr {10e-9 + $index * 5e-12}]
        set phase [expr {2.0 * $pi * $frequency * ($t + $chirp * ($t - 10e-9) ** 2 / 40e-9)}]
        lappend time $t
        lappend vd [expr {0.9 * (1.0 + $growth * ($t - 10e-9) / 20e-9) * sin($phase)}]
        lappend iloop [expr {6e-3 * (1.0 + $loop_growth * ($t - 10e-9) / 50e-9) * sin($phase - 0.3)}]
    }
    dict create time $time vd $vd iloop $iloop
}

test carrier-1 {frequency and loop current rms of a settled carrier} -body {
    set settled [wave 2.45e9 0.0]
    set frequency [trim::carrier $settled]
    set loop [trim::loop $settled]
    list [expr {abs($frequency / 2.45e9 - 1.0) < 1e-5}] [expr {abs($loop / (6e-3 / sqrt(2.0)) - 1.0) < 2e-3}]
} -result {1 1}

test carrier-2 {a 2.0 GHz carrier reads 2.0 GHz} -body {
    set frequency [trim::carrier [wave 2.0e9 0.0]]
    expr {abs($frequency / 2.0e9 - 1.0) < 1e-5}
} -result 1

test carrier-3 {a carrier at half of 2.45 GHz has too few cycles in the window} -body {
    trim::carrier [wave 1.225e9 0.0]
} -returnCodes error -match glob -result {17 cycles in *, fewer than 25}

test carrier-4 {a carrier still growing by 5 % over the window fails} -body {
    trim::carrier [wave 2.45e9 0.05]
} -returnCodes error -match glob -result {carrier not settled*}

test carrier-5 {a carrier growing by 1 % over the window passes} -body {
    llength [trim::carrier [wave 2.45e9 0.01]]
} -result 1

test carrier-6 {a carrier whose frequency still moves by 0.2 % over the window fails} -body {
    trim::carrier [wave 2.45e9 0.0 0.002]
} -returnCodes error -match glob -result {carrier not settled, the halves of the window differ by*}

test carrier-7 {a carrier whose frequency moves by 0.02 % over the window passes} -body {
    llength [trim::carrier [wave 2.45e9 0.0 0.0002]]
} -result 1

test loop-1 {a loop current still growing by 0.3 % between the halves of its window fails} -body {
    trim::loop [wave 2.45e9 0.0 0.0 0.02]
} -returnCodes error -match glob -result {loop current not settled*}

test loop-2 {a loop current growing by 0.05 % between the halves of its window passes} -body {
    string is double [trim::loop [wave 2.45e9 0.0 0.0 0.003]]
} -result 1

test loop-3 {a record that ends before the loop window closes fails} -body {
    set wave [wave 2.45e9 0.0]
    dict set wave time [lrange [dict get $wave time] 0 8000]
    trim::loop $wave
} -returnCodes error -match glob -result {*(truncated)*}

# top level

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_all {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test top-1 {includes of judged blocks are dropped and the others kept with full paths} -setup {
    set folder [makeDirectory top $work]
    write [file join $folder block.spice] ".subckt block a b\n.ends block\n"
    write [file join $folder extra.spice] ".subckt extra a b\n.ends extra\n"
    write [file join $folder tx.spice] ".include block.spice\n.include extra.spice\n.subckt tx a b\nx1 a b block\nx2 a b extra\n.ends tx\n"
    write [file join $folder netlist.spice] "* judged\n.SUBCKT Block a b\n.ends\n"
} -body {
    trim::top_level [file join $folder tx.spice] [file join $folder netlist.spice] [file join $folder top.spice]
    read_all [file join $folder top.spice]
} -result ".include \"[file join $work top extra.spice]\"\n.subckt tx a b\nx1 a b block\nx2 a b extra\n.ends tx\n"

test top-2 {an include that the netlist holds only in part fails} -setup {
    set folder [makeDirectory top_part $work]
    write [file join $folder pair.spice] ".subckt one a\n.ends one\n.subckt two a\n.ends two\n"
    write [file join $folder tx.spice] ".include pair.spice\n"
    write [file join $folder netlist.spice] ".subckt one a\n.ends one\n"
} -body {
    trim::top_level [file join $folder tx.spice] [file join $folder netlist.spice] [file join $folder top.spice]
} -returnCodes error -match glob -result {*defines one, two, of which only one are in the netlist}

test top-3 {a missing include fails} -setup {
    set folder [makeDirectory top_missing $work]
    write [file join $folder tx.spice] ".include absent.spice\n"
    write [file join $folder netlist.spice] ".subckt one a\n.ends one\n"
} -body {
    trim::top_level [file join $folder tx.spice] [file join $folder netlist.spice] [file join $folder top.spice]
} -returnCodes error -match glob -result {*absent.spice: no such file}

# whole bench on a stand-in simulator

# The stand-in reads the code from the deck's wrdata line and writes a sine
# carrier of the linear bank with a loop current of 6 mA peak. With the
# driver quiet the carrier is 0.02 % higher, the loop current 1000 times
# smaller, and the log gives an oxide voltage of 1.5 V plus 1 mV per code.
# Its mode damages the run in one way.
proc stand_in {folder mode} {
    set bin [file join $folder bin]
    file mkdir $bin
    set path [file join $bin ngspice]
    write $path [string map [list @MODE@ $mode] {#!/usr/bin/env tclsh
set mode @MODE@
set deck [lindex $argv end]
set channel [open $deck]
set text [read $channel]
close $channel
if {![regexp -line {^wrdata (trim_c(\d+)(_quiet)?\.txt) vd iloop$} $text -> file code quiet]} {
    puts "Error: no wrdata line"
    exit 1
}
regexp -line {^tran \S+ (\S+)n (\S+)n \S+$} $text -> stop from
if {$mode eq "crash"} {
    exit 1
}
if {$mode eq "error_log"} {
    puts "Error: unknown subckt: x1"
}
if {$mode eq "aborted"} {
    puts "run simulation(s) aborted"
}
if {$mode eq "no_file"} {
    exit 0
}
if {$mode eq "truncated"} {
    set stop [expr {$stop - 10}]
}
set frequency [expr {2.62e9 - $code * 0.36e9 / 63.0}]
set loop 6e-3
if {$quiet ne ""} {
    set frequency [expr {$frequency * 1.0002}]
    set loop 6e-6
    puts [format "search_oxide_v = %.4f" [expr {1.5 + $code * 1e-3}]]
}
set pi [expr {acos(-1.0)}]
set channel [open $file w]
puts $channel [format "%-24s %-24s %-24s" time vd iloop]
set steps [expr {int(round(($stop - $from) / 0.005))}]
for {set index 0} {$index <= $steps} {incr index} {
    set time [expr {($from + $index * 0.005) * 1e-9}]
    set phase [expr {2.0 * $pi * $frequency * $time}]
    puts $channel [format "%.15e %.15e %.15e" $time [expr {0.9 * sin($phase)}] [expr {$loop * sin($phase - 0.3)}]]
}
close $channel
}]
    file attributes $path -permissions 0755
    return $bin
}

proc bench {mode {unset {}} {extra {}}} {
    set folder [makeDirectory run_$mode $::work]
    set run [file join $folder run]
    file mkdir $run
    write [file join $folder header.spice] "* header\n"
    set netlist {}
    foreach cell {pesca_osc_core pesca_cap_bank pesca_keying pesca_driver pesca_prescaler} {
        append netlist ".subckt $cell a\n.ends $cell\n"
    }
    write [file join $folder cells.spice] $netlist

    set saved [array get ::env SIGNOFF_*]
    set path $::env(PATH)
    array unset ::env SIGNOFF_*
    set ::env(PATH) "[stand_in $folder $mode]:$::env(PATH)"
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_CORNER) tt
    foreach name $unset {
        unset ::env($name)
    }
    foreach {name value} $extra {
        set ::env($name) $value
    }
    set status [catch {exec [info nameofexecutable] [file join $::root benches trim.tcl] 2>@1} output]
    set ::env(PATH) $path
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

test bench-1 {the bench prints the code, carrier, error and loop current of the linear bank} -body {
    lassign [bench clean] status output
    set values [figures $output]
    set carrier [expr {2.62 - 30 * 0.36 / 63.0}]
    list $status [dict get $values code] \
        [expr {abs([dict get $values carrier_ghz] - $carrier) < 2e-5}] \
        [expr {abs([dict get $values carrier_error_pct] - abs($carrier - 2.45) / 2.45 * 100) < 2e-3}] \
        [expr {abs([dict get $values loop_ma_rms] - 6.0 / sqrt(2.0)) < 0.01}] \
        [expr {abs([dict get $values f_c30_quiet_ghz] - $carrier * 1.0002) < 2e-5}] \
        [expr {abs([dict get $values search_offset_pct] - 0.02) < 2e-3}] \
        [expr {abs([dict get $values search_quiet_db] - 60.0) < 0.05}] \
        [dict get $values search_oxide_v]
} -result {0 30 1 1 1 1 1 1 1.5320}

test bench-8 {the search runs with the driver quiet and only the found code runs driving} -body {
    bench clean
    lsort [lmap path [glob -directory [file join $::work run_clean run] trim_c*.txt] {file tail $path}]
} -result {trim_c16_quiet.txt trim_c24_quiet.txt trim_c28_quiet.txt trim_c29_quiet.txt trim_c30.txt trim_c30_quiet.txt trim_c32_quiet.txt}

test bench-9 {a mismatch sample prints the offset from a short driving record and no loop current} -body {
    lassign [bench sampled {} {SIGNOFF_SEED 3}] status output
    set values [figures $output]
    if {$status} { error $output }
    set channel [open [file join $::work run_sampled run trim_c30.sp]]
    set deck [read $channel]
    close $channel
    list $status [dict get $values code] \
        [expr {abs([dict get $values search_offset_pct] - 0.02) < 2e-3}] \
        [dict exists $values loop_ma_rms] [dict exists $values search_quiet_db] \
        [regexp -line {^tran 4p 30n } $deck]
} -result {0 30 1 0 0 1}

test bench-2 {a simulator that exits with an error fails the bench} -body {
    bench crash
} -match glob -result {1 {*ngspice failed at code 32*}}

test bench-3 {an error in the log fails the bench although the simulator exits cleanly} -body {
    bench error_log
} -match glob -result {1 {*ngspice at code 32: Error: unknown subckt*}}

test bench-4 {an aborted simulation fails the bench} -body {
    bench aborted
} -match glob -result {1 {*simulation(s) aborted*}}

test bench-5 {a run that writes no waveform fails the bench} -body {
    bench no_file
} -match glob -result {1 {*trim_c32_quiet.txt: no such file*}}

test bench-6 {a truncated waveform fails the bench} -body {
    bench truncated
} -match glob -result {1 {*(truncated)*}}

test bench-7 {a missing netlist variable fails the bench} -body {
    bench clean SIGNOFF_NETLIST
} -match glob -result {1 {*SIGNOFF_NETLIST is not set*}}

cleanupTests
