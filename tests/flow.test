package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set root [file dirname $tests_directory]
source [file join $root benches flow.tcl]

# router output in the detailed router's own format

proc violation {type net layer} {
    return "violation type: $type\n\tsrcs: net:$net\n\tbbox = (21.6350, 25.5550) - (21.7100, 25.7850) on Layer $layer\n"
}

set three_violations [join [list [violation {Metal Spacing} _074_ met1] \
    [violation Short clknet_0_clk met2] [violation {Metal Spacing} timer\\\[6\\\] met1]] ""]

proc route_log {args} {
    set text "\[INFO GRT-0018\] Total wirelength: 9726 um\n"
    foreach count $args {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    return $text
}

# name = number lines as flow/timing.tcl prints them, among openroad's own
proc timing_text {args} {
    set figures [dict create unrouted_nets 0 registers 76 registers_clk 59 registers_div 17 \
        setup_slack 2.0450 hold_slack 0.0977]
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset figures $name
        } else {
            dict set figures $name $value
        }
    }
    set text "\[INFO ORD-0030\] Using 1 thread(s).\n\[INFO RCX-0443\] 594 nets finished\n"
    dict for {name value} $figures {
        append text "$name = $value\n"
    }
    return $text
}

set settings_text "WORK: build/flow
RESULTS_DIR: ./results/sky130hd/pesca_cal/base
REPORTS_DIR: ./reports/sky130hd/pesca_cal/base
LOG_DIR: ./logs/sky130hd/pesca_cal/base
RCX_RULES: /flow/rcx_patterns.rules
SLOW_LIB_FILES: /lib/slow.lib
FAST_LIB_FILES: /lib/fast.lib
"

# router report

test report-1 {every listed violation is counted} -body {
    flow::report_violations $three_violations
} -result 3

test report-2 {an empty report is a clean route} -body {
    list [flow::report_violations ""] [flow::report_violations "\n\n"]
} -result {0 0}

test report-3 {a report with text but no violation fails} -body {
    flow::report_violations "Error: cannot open design\n"
} -returnCodes error -result {the router's report lists no violation but is not empty}

# router log

test log-1 {the last pass counts, in either order} -body {
    list [flow::log_violations [route_log 222 65 0]] [flow::log_violations [route_log 0 3]]
} -result {0 3}

test log-2 {a log that stops before detailed routing fails} -body {
    flow::log_violations [route_log]
} -returnCodes error -result {the router's log has no count of violations}

test violations-1 {report and log must agree} -body {
    list [flow::violations $three_violations [route_log 8 3]] \
        [catch {flow::violations $three_violations [route_log 3 2]} message] $message
} -result {3 1 {the router's report lists 3 violations and its log counts 2}}

# timing figures

test timing-1 {setup and hold slack are taken with their sign} -body {
    list [flow::timing_figures [timing_text]] \
        [flow::timing_figures [timing_text setup_slack -0.3125 hold_slack 1.5]]
} -result {{setup 2.0450 hold 0.0977} {setup -0.3125 hold 1.5}}

test timing-2 {a missing figure fails} -body {
    flow::timing_figures [timing_text hold_slack -]
} -returnCodes error -result {the timing run printed no hold_slack}

test timing-3 {a figure that is not a number fails} -body {
    list [catch {flow::timing_figures [timing_text setup_slack inf]} message] $message \
        [catch {flow::timing_figures [timing_text hold_slack 0.1x]} message] $message
} -result {1 {setup_slack is not a number: inf} 1 {hold_slack is not a number: 0.1x}}

test timing-4 {an unrouted net fails} -body {
    flow::timing_figures [timing_text unrouted_nets 2]
} -returnCodes error -result {2 signal nets have no wire}

test timing-5 {every register needs one of the two clocks} -body {
    list [catch {flow::timing_figures [timing_text registers_div 0 registers 59]} message] $message \
        [catch {flow::timing_figures [timing_text registers 80]} message] $message \
        [catch {flow::timing_figures [timing_text registers_clk -]} message] $message
} -result {1 {no register is clocked by div} 1 {76 of 80 registers are clocked by clk div} 1 {the timing run printed no registers_clk}}

test timing-6 {a slack of an untimed block fails} -body {
    flow::timing_figures [timing_text setup_slack 1000000000000000019884624838656.0000]
} -returnCodes error -result {setup_slack of 1000000000000000019884624838656.0000 ns: no path was timed}

# flow settings

test settings-1 {the flow's folders and views are read} -body {
    set settings [flow::settings $settings_text]
    list [dict get $settings WORK] [dict get $settings FAST_LIB_FILES] [dict get $settings SLOW_LIB_FILES]
} -result {build/flow /lib/fast.lib /lib/slow.lib}

test settings-2 {a missing or empty setting fails} -body {
    list [catch {flow::settings [string map {"FAST_LIB_FILES: /lib/fast.lib" ""} $settings_text]} message] \
        $message \
        [catch {flow::settings [string map {/lib/slow.lib ""} $settings_text]} message] $message
} -result {1 {the flow does not set FAST_LIB_FILES} 1 {the flow does not set SLOW_LIB_FILES}}

test settings-3 {a line of another form fails} -body {
    flow::settings "make: *** No rule to make target 'print-WORK'.\n$settings_text"
} -returnCodes error -result {unparsed setting: make: *** No rule to make target 'print-WORK'.}

cleanupTests
