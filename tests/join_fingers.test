package require tcltest 2.5
namespace import ::tcltest::*

set tests_directory [file dirname [file normalize [info script]]]
set root [file dirname $tests_directory]
set case [file join $tests_directory cases pair_fingers.spice]
set work [makeDirectory pesca_join_fingers]

# the joined netlist's lines, or the tool's error
proc join_fingers {args} {
    set joined [file join $::work joined.spice]
    file delete $joined
    exec tclsh [file join $::root tools join_fingers.tcl] {*}$args $::case $joined
    set in [open $joined]
    set lines [split [string trimright [read $in] "\n"] "\n"]
    close $in
    return $lines
}

test join-1 {fingers drawn either way round become one device, under a header naming the source} -body {
    join_fingers
} -result [list \
    "* pair_fingers.spice with parallel fingers joined by tools/join_fingers.tcl, generated" \
    "* pair_fingers, two fingers for each pair device as Magic writes them" \
    ".subckt pair_fingers outp outn gate1 tail vdd vss" \
    "Xj0 outp gate1 tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 mult=2 m=2" \
    "Xj1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.825 pd=5.33 as=0.825 ps=5.33 mult=2 m=2" \
    "C0 outp outn 5.3e-14" \
    ".ends pair_fingers"]

test join-2 {a gate resistance goes in series with the gate of the device with those nets} -body {
    lrange [join_fingers -gate "xmn1 nfet outp gate1 tail 9.0" -gate "xmp2 pfet outn outp vdd 8.6"] 3 6
} -result [list \
    "Rxmn1 gate1 xmn1_gate 9.0" \
    "Xj0 outp xmn1_gate tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 mult=2 m=2" \
    "Rxmp2 outp xmp2_gate 8.6" \
    "Xj1 outn xmp2_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.825 pd=5.33 as=0.825 ps=5.33 mult=2 m=2"]

test join-3 {a device that is not in the netlist fails} -body {
    join_fingers -gate "xmn2 nfet outn gate2 tail 9.0"
} -returnCodes error -result "join_fingers: 0 devices for xmn2 (nfet, drain outn, gate gate2, source tail) in $case"

test join-4 {the type must match as well as the nets} -body {
    join_fingers -gate "xmp1 pfet outp gate1 tail 9.0"
} -returnCodes error -result "join_fingers: 0 devices for xmp1 (pfet, drain outp, gate gate1, source tail) in $case"

cleanupTests
