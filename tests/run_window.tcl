#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set case_dir [file join $root tests cases window]
set output_dir [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests window]}]]
set ngspice [expr {[info exists env(NGSPICE)] ? $env(NGSPICE) : "ngspice"}]
set time_limit 60

# times to 1 ps, levels to 0.1 mV, counts exact
proc tolerance {name} {
    if {[string match *_ns $name]} {return 0.001}
    if {[string match *_v $name]} {return 0.0001}
    return 0
}

set figures {window_start_ns window_stop_ns a_fall_ns a_rise_ns pbias_rest_v pbias_high_v pbias_low_v last_stop_ns sn_final_v pbias_late_low_v late_outputs}
set window {window_start_ns 10.1 window_stop_ns 20.0 a_fall_ns 12.6 a_rise_ns 47.1 pbias_rest_v 0.76 pbias_high_v 0.812 pbias_low_v 0.745}

# pass: every figure the deck must print; fail: text of the error line it must print
set cases [list \
    known [list pass $window] \
    outside [list pass $window] \
    swapped [list pass $window] \
    late [list pass [concat $window {last_stop_ns 40.0 sn_final_v 0.44 pbias_late_low_v 0.7 late_outputs 0}]] \
    undecided [list pass [concat $window {last_stop_ns 30.0 sn_final_v 0.44 pbias_late_low_v 0.76 late_outputs 1}]] \
    undecided_two [list pass [concat $window {last_stop_ns 30.0 sn_final_v 0.44 pbias_late_low_v 0.76 late_outputs 2}]] \
    missing_output {fail "error: missing_output: no output falls"} \
    no_input {fail "error: no_input: no vector v(so5)"} \
    garbled {fail "error: garbled: v(vcc) starts at 0.2"} \
    no_fall {fail "error: no_fall: B does not fall"} \
]

proc run_case {name deck} {
    global ngspice output_dir time_limit
    set run_dir [file join $output_dir $name]
    file delete -force $run_dir
    file mkdir $run_dir
    set channel [open [file join $run_dir .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $run_dir
    set status [catch {
        exec timeout $time_limit $ngspice -b $deck >out.log 2>err.log
    } message options]
    cd $here

    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return [list -1 "cannot run ngspice: $message"]
        }
        set code [lindex $error_code 2]
    }
    set output ""
    foreach log {out.log err.log} {
        set channel [open [file join $run_dir $log]]
        append output [read $channel]
        close $channel
    }
    return [list $code $output]
}

proc judge {kind expected code output} {
    global figures
    set printed {}
    set errors {}
    set problems {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^([a-z_]+) = (.*)$} $line -> name value] && $name in $figures} {
            if {![string is double -strict $value]} {
                lappend problems "unparsed figure line '$line'"
            } elseif {[dict exists $printed $name]} {
                lappend problems "$name printed twice"
            } else {
                dict set printed $name $value
            }
        } elseif {[regexp -nocase {error} $line]} {
            lappend errors $line
        }
    }
    if {$code == 124} {
        lappend problems "time-out"
    }

    if {$kind eq "pass"} {
        if {$code != 0} {
            lappend problems "ngspice exit code $code"
        }
        foreach line $errors {
            lappend problems "error in the output: $line"
        }
        dict for {name value} $expected {
            if {![dict exists $printed $name]} {
                lappend problems "$name not printed"
            } elseif {abs([dict get $printed $name] - $value) > [tolerance $name]} {
                lappend problems "$name = [dict get $printed $name], expected $value within [tolerance $name]"
            }
        }
        dict for {name value} $printed {
            if {![dict exists $expected $name]} {
                lappend problems "$name printed but not expected"
            }
        }
    } else {
        if {$code == 0} {
            lappend problems "ngspice exited 0"
        }
        if {[lsearch -glob $errors "$expected*"] < 0} {
            lappend problems "no line starting '$expected'"
        }
        if {[dict size $printed] > 0} {
            lappend problems "figures printed: [dict keys $printed]"
        }
    }
    return $problems
}

if {[auto_execok timeout] eq "" || [auto_execok $ngspice] eq ""} {
    puts "FAIL  timeout or $ngspice not found"
    exit 1
}

set unexpected 0
foreach deck [lsort [glob -nocomplain -directory $case_dir *.sp]] {
    set name [file rootname [file tail $deck]]
    if {$name ne "stub" && ![dict exists $cases $name]} {
        puts "FAIL  $name: deck with no expected answer"
        incr unexpected
    }
}

dict for {name case} $cases {
    lassign $case kind expected
    set deck [file join $case_dir $name.sp]
    if {![file exists $deck]} {
        puts "FAIL  $name: no deck $deck"
        incr unexpected
        continue
    }
    lassign [run_case $name $deck] code output
    if {$code < 0} {
        set problems [list $output]
    } else {
        set problems [judge $kind $expected $code $output]
    }
    if {[llength $problems] > 0} {
        puts "FAIL  $name: [join $problems {; }]"
        incr unexpected
    } elseif {$kind eq "pass"} {
        puts "pass  $name: [join [lmap {figure value} $expected {string cat $figure " " $value}] {, }]"
    } else {
        puts "pass  $name: fails as it must ($expected)"
    }
}

set total [dict size $cases]
puts "window.ctl: $total cases, [expr {$total - $unexpected}] as expected, $unexpected unexpected"
exit [expr {$unexpected > 0}]
