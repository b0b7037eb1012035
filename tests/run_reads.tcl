#!/usr/bin/env tclsh
# usage: run_reads.tcl [OUTPUT_DIR]

set root [file dirname [file dirname [file normalize [info script]]]]
set case_dir [file join $root tests cases reads]
set output_dir [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests reads]}]]
set ngspice [expr {[info exists env(NGSPICE)] ? $env(NGSPICE) : "ngspice"}]
set time_limit 60

# figures by unit: ns to 1 ps, fC to 0.01 fC, counts exact
proc tolerance {name} {
    if {[string match *_ns $name]} {return 0.001}
    if {[string match *_fc $name]} {return 0.01}
    return 0
}

set figures {bits_ok gap_bc_a_ns gap_latch_bc_ns gap_settle_ns address_moves q_bitline_fc t_dout_ns}

# pass: every figure the deck must print; fail: text of the error line it must print
set cases {
    order_bc {pass {bits_ok 24 gap_bc_a_ns 1.6 gap_latch_bc_ns 1.2 gap_settle_ns 8.92 address_moves 0 q_bitline_fc 0}}
    order_cb {pass {bits_ok 16 gap_bc_a_ns 1.8 gap_latch_bc_ns 1.7 gap_settle_ns 6.52 address_moves 0 q_bitline_fc 0}}
    access {pass {bits_ok 16 gap_bc_a_ns 3.0 gap_latch_bc_ns 1.7 gap_settle_ns 7.92 address_moves 0 q_bitline_fc 0 t_dout_ns 4.18}}
    charge {pass {bits_ok 16 gap_bc_a_ns 2.5 gap_latch_bc_ns 1.7 gap_settle_ns 8.42 address_moves 0 q_bitline_fc 10.5}}
    swapped {pass {bits_ok 16 gap_bc_a_ns -0.6 gap_latch_bc_ns -0.4 gap_settle_ns -1.08 address_moves 0 q_bitline_fc 0}}
    settled {pass {bits_ok 32 gap_bc_a_ns 2.0 gap_latch_bc_ns 0.9 gap_settle_ns 5.0 address_moves 0 q_bitline_fc 0}}
    moves {pass {bits_ok 16 gap_bc_a_ns 2.8 gap_latch_bc_ns 1.7 gap_settle_ns 8.92 address_moves 2 q_bitline_fc 0}}
    wrong_bit {pass {bits_ok 15 gap_bc_a_ns 3.0 gap_latch_bc_ns 1.7 gap_settle_ns 7.92 address_moves 0 q_bitline_fc 0}}
    missing_edge {fail "error: read 2: LEN does not fall"}
    short_run {fail "error: read 3: A does not fall"}
    unsettled {fail "error: read 2: v(wl7) is not at its level"}
    garbled_row {fail "error: read 2: v(rowinfo) = 2.5 is not a row"}
    garbled_exp {fail "error: read 1: v(exp5) = 0.5 is not a bit"}
    no_colinfo {fail "error: no vector v(colinfo)"}
}

# cases that still give a wrong answer, each with its reason
set known_misses {}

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
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            return [list -1 "" "cannot run ngspice: $message"]
        }
    }
    set output ""
    foreach log {out.log err.log} {
        set channel [open [file join $run_dir $log]]
        append output [read $channel]
        close $channel
    }
    return [list $code $output ""]
}

# figure lines and error lines of one run
proc parse_output {output} {
    global figures
    set printed {}
    set errors {}
    set problems {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
            if {$name ni $figures} {
                continue
            }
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
    return [list $printed $errors $problems]
}

proc judge {kind expected code output} {
    lassign [parse_output $output] printed errors problems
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
                continue
            }
            set got [dict get $printed $name]
            if {abs($got - $value) > [tolerance $name]} {
                lappend problems "$name = $got, expected $value within [tolerance $name]"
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
        set found 0
        foreach line $errors {
            if {[string equal -length [string length $expected] $line $expected]} {
                set found 1
            }
        }
        if {!$found} {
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
set missed 0

# every deck in the folder has a case, and every case a deck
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

    lassign [run_case $name $deck] code output failure
    if {$failure ne ""} {
        set problems [list $failure]
    } else {
        set problems [judge $kind $expected $code $output]
    }

    if {[dict exists $known_misses $name]} {
        if {[llength $problems] > 0} {
            puts "miss  $name: [dict get $known_misses $name]; [join $problems {; }]"
            incr missed
        } else {
            puts "FAIL  $name: listed as a known miss but gives the expected answer"
            incr unexpected
        }
    } elseif {[llength $problems] > 0} {
        puts "FAIL  $name: [join $problems {; }]"
        incr unexpected
    } elseif {$kind eq "pass"} {
        puts "pass  $name: [join [lmap {figure value} $expected {string cat $figure " " $value}] {, }]"
    } else {
        puts "pass  $name: fails as it must ($expected)"
    }
}

set total [dict size $cases]
puts "reads.ctl: $total cases, [expr {$total - $unexpected - $missed}] as expected, $missed known misses, $unexpected unexpected"
if {$missed == 0} {
    puts "known misses: none"
}
exit [expr {$unexpected > 0}]
