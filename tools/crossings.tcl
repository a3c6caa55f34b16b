namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config tools/crossings.toml
    variable corners {ss_cold_low_passives ff_low_vdd_hot ff_cold_high_passives ss_hot
        ff_hot_high_passives}
    variable benches {tuning keying trim idle}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc crossings::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Figures as signoff reads them, from the logs of the run folder
proc crossings::figures {folder} {
    variable number
    set figures {}
    foreach name {run.log post.log command.log} {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            continue
        }
        foreach {line figure value} [regexp -all -line -inline "^\\s*(\[A-Za-z_\]\\w*) = ($number)(?:\\s.*)?\$" \
                [read_text $path]] {
            lappend figures $figure $value
        }
    }
    return $figures
}

# One bench at one corner, as a list of {kind name value} results. A run
# that signoff reports as failed, or that leaves no figure, is a failure.
proc crossings::run {corner bench} {
    variable root
    variable config

    set out [file join build crossings $corner $bench]
    file delete -force $out
    set status [catch {exec signoff sim $config $bench --corner $corner --samples 0 -j 1 \
        --out $out 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set results {}
    set reported 0
    foreach line [split $output \n] {
        if {[string first "$bench $corner: " $line] == 0} {
            set reported 1
            set text [string range $line [string length "$bench $corner: "] end]
            if {![regexp {^\w+=\S+(, \w+=\S+)*$} $text]} {
                lappend results [list failure run $text]
            }
        } elseif {[regexp {^row (\w+), (.*)$} $line -> row verdict]} {
            lappend results [list row $row $verdict]
        }
    }

    set folder [file join $root $out spec $bench [regsub -all {[^\w.+-]} $corner _]]
    set figures [figures $folder]
    foreach {figure value} $figures {
        lappend results [list figure $figure $value]
    }
    if {$status} {
        set last [lindex [split [string trim $output] \n] end]
        lappend results [list failure status "signoff sim exited with an error: $last"]
    }
    if {!$reported} {
        lappend results [list failure run "signoff sim printed no result for $bench at $corner"]
    }
    if {[llength $figures] == 0} {
        lappend results [list failure figures "no figure in $folder"]
    }
    return $results
}

proc crossings::main {arguments} {
    variable root
    variable corners
    variable benches

    foreach {option value} $arguments {
        switch -- $option {
            -corners {set corners $value}
            -benches {set benches $value}
            default {error "unknown option $option (use -corners and -benches)"}
        }
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }

    cd $root
    file mkdir build/crossings
    set path [file join build crossings results.tsv]
    set channel [open $path w]
    puts $channel [join {corner bench kind name value} \t]
    set failed 0
    set table {}
    foreach corner $corners {
        foreach bench $benches {
            puts stderr "crossings: $bench at $corner"
            foreach result [run $corner $bench] {
                lassign $result kind name value
                puts $channel [join [list $corner $bench $kind $name $value] \t]
                flush $channel
                lappend table [list $corner $bench $kind $name $value]
                if {$kind eq "failure"} {
                    incr failed
                }
            }
        }
    }
    close $channel

    puts [format "%-22s %-8s %-8s %-22s %s" corner bench kind name value]
    foreach row $table {
        puts [format "%-22s %-8s %-8s %-22s %s" {*}$row]
    }
    puts "$failed failures, results in $path"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} status]} {
        puts stderr "crossings: $status"
        exit 1
    }
    exit $status
}
