package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set root [file dirname $tests_directory]
set work [makeDirectory pesca_reset]

# A copy of the reset bench with its two sources, where the given source is
# replaced by the text, so the bench runs on a damaged tree.
proc tree {name {source {}} {text {}}} {
    set copy [file join $::work $name]
    foreach path {benches/reset.tcl rtl/pesca_cal.sv tb/pesca_cal_reset_tb.sv} {
        file mkdir [file join $copy [file dirname $path]]
        file copy -force [file join $::root $path] [file join $copy $path]
    }
    if {$source ne {}} {
        set channel [open [file join $copy $source] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $copy
}

# {status output} of the bench in a copy, in a run folder of its own
proc bench {copy} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set ::env(SIGNOFF_DIR) [file join $copy run]
    set status [catch {exec [info nameofexecutable] [file join $copy benches reset.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status $output
}

proc testbench {body} {
    string cat "`timescale 1ns / 1ps\nmodule pesca_cal_reset_tb;\n" $body "\nendmodule\n"
}

test reset-1 {the logic has no unknown output after reset, and all ten are checked} -body {
    bench [tree clean]
} -result {0 {unknown_outputs = 0
outputs_checked = 10}}

test reset-2 {a simulation that ends before it prints fails} -body {
    bench [tree silent tb/pesca_cal_reset_tb.sv [testbench {initial $finish(0);}]]
} -match glob -result {1 {reset: no unknown_outputs in the simulation's output*}}

test reset-3 {a figure that is not a count fails} -body {
    bench [tree garbled tb/pesca_cal_reset_tb.sv [testbench {
        initial begin
            $display("unknown_outputs = x");
            $display("outputs_checked = 9");
        end}]]
} -match glob -result {1 {reset: unknown_outputs is 'x', not a count*}}

test reset-4 {a figure printed twice fails} -body {
    bench [tree twice tb/pesca_cal_reset_tb.sv [testbench {
        initial begin
            $display("unknown_outputs = 0");
            $display("unknown_outputs = 0");
            $display("outputs_checked = 9");
        end}]]
} -match glob -result {1 {reset: unknown_outputs is printed twice*}}

test reset-5 {logic that does not compile fails} -body {
    bench [tree broken rtl/pesca_cal.sv "module pesca_cal (\n"]
} -match glob -result {1 {reset: iverilog failed*}}

test reset-6 {a simulation that stops with an error fails} -body {
    bench [tree fatal tb/pesca_cal_reset_tb.sv [testbench {initial $fatal(1, "stopped");}]]
} -match glob -result {1 {reset: vvp failed*}}

cleanupTests
