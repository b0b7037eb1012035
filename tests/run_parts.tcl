#!/usr/bin/env tclsh
# usage: run_parts.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set case_dir [file join $root tests cases parts]
set script [file join $root scripts wholerun.tcl]

# logs given to the sum, then the figures it must print or the error it must give
set cases {
    all_four {{p1 p2 p3 p4} pass {parts 4 bits_ok 503 cpu_s 1531.5 cpu_s_part_max 512.0 timepoints 18100}}
    reordered {{p4 p3 p2 p1} pass {parts 4 bits_ok 503 cpu_s 1531.5 cpu_s_part_max 512.0 timepoints 18100}}
    worst_last {{p1 p3} pass {parts 2 bits_ok 256 cpu_s 782.5 cpu_s_part_max 512.0 timepoints 9001}}
    worst_first {{p3 p1} pass {parts 2 bits_ok 256 cpu_s 782.5 cpu_s_part_max 512.0 timepoints 9001}}
    aborted {{p1 aborted} fail "aborted.log did not finish cleanly"}
    garbled {{p1 garbled} fail "bits_ok = 12x is not a number"}
    no_bits {{p1 nobits} fail "no bits_ok"}
    twice {{p1 twice} fail "bits_ok is printed twice"}
    missing {{p1 p5} fail "p5.log is missing"}
    no_logs {{} fail "no part logs"}
}

# logs given to the verdict, and the verdict each must get
set verdicts {
    p1 clean
    aborted stalled
    measure_error failed
    killed failed
    absent failed
}

set unexpected 0
foreach {log expected} $verdicts {
    set got [exec tclsh $script verdict [file join $case_dir $log.log]]
    if {$got eq $expected} {
        puts "pass  verdict $log: $got"
    } else {
        puts "FAIL  verdict $log: $got, expected $expected"
        incr unexpected
    }
}

# outcomes of successive runs of one part, the result with its number of attempts,
# and the step cap and options of each run; the probe deck asks for a 7 ns cap
set retries {
    first_clean {clean} {clean 1} {7n}
    one_stall {stall clean} {clean 2} {7n 0.5n}
    two_stalls {stall stall clean} {clean 3} {7n 0.5n {0.5n option reltol=5e-4}}
    three_stalls {stall stall stall} {stalled 3} {7n 0.5n {0.5n option reltol=5e-4}}
    measure_error {measure clean} {failed 1} {7n}
}

set work [file join $root build tests parts]
set saved_path $env(PATH)
foreach {name outcomes expected expected_caps} $retries {
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {header.spice cells.spice} {
        close [open [file join $folder $file] w]
    }
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set env(FAKE_OUTCOMES) $outcomes
    set env(PATH) "[file join $case_dir bin]:$saved_path"
    set here [pwd]
    cd $case_dir
    catch {exec tclsh $script part probe {}} message
    cd $here
    set env(PATH) $saved_path
    set result_file [file join $folder probe result]
    set got [expr {[file exists $result_file] ? [lrange [string trim [exec cat $result_file]] 0 1] : "none: $message"}]
    set caps {}
    foreach deck [lsort [glob -nocomplain [file join $folder probe attempt*.sp]]] {
        regexp -line {^tran \S+ \S+ 0 (\S+)$} [exec cat $deck] -> cap
        set option [lindex [regexp -inline -line {^option .*$} [exec cat $deck]] 0]
        lappend caps [string trim "$cap $option"]
    }
    if {$got eq $expected && $caps eq $expected_caps} {
        puts "pass  retry $name: $got, step caps $caps"
    } else {
        puts "FAIL  retry $name: $got with step caps $caps, expected $expected with $expected_caps"
        incr unexpected
    }
}

# whole benches: the bench, outcomes of named parts over the common one, then
# the figures it must print or the error it must give; every part starts at once
set benches {
    all_clean {checkerboard {} pass {parts 6 bits_ok 144 cpu_s 120.0 cpu_s_part_max 20.0 timepoints 600 attempts 6 cpu_s_attempts 120.0}}
    one_part_stalls {checkerboard {checkerboard_4 {stall clean}} pass {parts 6 bits_ok 144 cpu_s 120.0 cpu_s_part_max 20.0 timepoints 600 attempts 7 cpu_s_attempts 130.0}}
    one_part_fails {checkerboard {checkerboard_5 {measure}} fail "checkerboard_5/attempt1.log did not finish cleanly after 1 attempts"}
    part_not_written {read_lp {} fail "read_lp_2/attempt1.log did not finish cleanly after 1 attempts"}
    single {probe {} pass {cpu_s 20 timepoints 100 bits_ok 24 attempts 1 cpu_s_attempts 20.0}}
}

foreach {name case} $benches {
    lassign $case bench own kind expected
    set folder [file join $work run_$name]
    file delete -force $folder
    file mkdir $folder
    foreach file {header.spice cells.spice} {
        close [open [file join $folder $file] w]
    }
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set env(FAKE_OUTCOMES) clean
    foreach {part outcomes} $own {
        set env(FAKE_OUTCOMES_$part) $outcomes
    }
    set env(PATH) "[file join $case_dir bin]:$saved_path"
    set here [pwd]
    cd $case_dir
    set status [catch {exec timeout 60 tclsh $script run $bench} output]
    cd $here
    set env(PATH) $saved_path
    foreach {part outcomes} $own {
        unset env(FAKE_OUTCOMES_$part)
    }

    if {$kind eq "fail"} {
        if {$status && [string match "*error:*$expected*" $output]} {
            puts "pass  run $name: fails as it must ([lindex [regexp -inline -line {^error:.*$} $output] 0])"
        } else {
            puts "FAIL  run $name: expected an error with \"$expected\", got: $output"
            incr unexpected
        }
        continue
    }
    set printed [dict create]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set printed $figure $value
        }
    }
    set wrong {}
    dict for {figure value} $expected {
        if {![dict exists $printed $figure] || [dict get $printed $figure] != $value} {
            lappend wrong "$figure [expr {[dict exists $printed $figure] ? [dict get $printed $figure] : {missing}}] (expected $value)"
        }
    }
    if {$status || [llength $wrong]} {
        puts "FAIL  run $name: [expr {$status ? $output : [join $wrong {, }]}]"
        incr unexpected
    } else {
        puts "pass  run $name: $expected"
    }
}

foreach {name case} $cases {
    lassign $case logs kind expected
    set paths {}
    foreach log $logs {
        lappend paths [file join $case_dir $log.log]
    }
    set status [catch {exec tclsh $script sum {*}$paths} output]

    if {$kind eq "fail"} {
        if {$status && [string match "*error:*$expected*" $output]} {
            puts "pass  $name: fails as it must ([lindex [split $output \n] 0])"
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

puts "wholerun.tcl: [expr {([llength $cases] + [llength $verdicts] + [llength $benches]) / 2 + [llength $retries] / 4}] cases, $unexpected unexpected"
exit [expr {$unexpected > 0}]
