#!/usr/bin/env tclsh
# usage: run_parts.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set case_dir [file join $root tests cases parts]
set script [file join $root scripts checkerboard.tcl]

# logs given to the sum, then the figures it must print or the error it must give
set cases {
    all_four {{p1 p2 p3 p4} pass {parts 4 bits_ok 503 cpu_s 1531.5 cpu_s_part_max 512.0 timepoints 18100}}
    reordered {{p4 p3 p2 p1} pass {parts 4 bits_ok 503 cpu_s 1531.5 cpu_s_part_max 512.0 timepoints 18100}}
    worst_last {{p1 p3} pass {parts 2 bits_ok 256 cpu_s 782.5 cpu_s_part_max 512.0 timepoints 9001}}
    worst_first {{p3 p1} pass {parts 2 bits_ok 256 cpu_s 782.5 cpu_s_part_max 512.0 timepoints 9001}}
    aborted {{p1 aborted} fail "Timestep too small"}
    garbled {{p1 garbled} fail "bits_ok = 12x is not a number"}
    no_bits {{p1 nobits} fail "no bits_ok"}
    twice {{p1 twice} fail "bits_ok is printed twice"}
    missing {{p1 p5} fail "p5.log is missing"}
    no_logs {{} fail "no part logs"}
}

set unexpected 0
foreach {name case} $cases {
    lassign $case logs kind expected
    set paths {}
    foreach log $logs {
        lappend paths [file join $case_dir $log.log]
    }
    set status [catch {exec tclsh $script sum {*}$paths} output]

    if {$kind eq "fail"} {
        if {$status && [string match "*error:*$expected*" $output]} {
            puts "pass  $name: fails as it must ([string trim $output])"
        } else {
            puts "FAIL  $name: expected an error with \"$expected\", got: $output"
            incr unexpected
        }
        continue
    }

    if {$status} {
        puts "FAIL  $name: $output"
        incr unexpected
        continue
    }
    set printed [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            puts "FAIL  $name: unparsed line \"$line\""
            incr unexpected
            continue
        }
        dict set printed $figure $value
    }
    set wrong {}
    dict for {figure value} $expected {
        if {![dict exists $printed $figure] || [dict get $printed $figure] != $value} {
            lappend wrong "$figure [expr {[dict exists $printed $figure] ? [dict get $printed $figure] : {missing}}] (expected $value)"
        }
    }
    if {[dict size $printed] != [dict size $expected]} {
        lappend wrong "[dict size $printed] figures printed, [dict size $expected] expected"
    }
    if {[llength $wrong]} {
        puts "FAIL  $name: [join $wrong {, }]"
        incr unexpected
    } else {
        puts "pass  $name: $expected"
    }
}

puts "checkerboard.tcl sum: [expr {[llength $cases] / 2}] cases, $unexpected unexpected"
exit [expr {$unexpected > 0}]
