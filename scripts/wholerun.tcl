#!/usr/bin/env tclsh
# usage: tclsh scripts/wholerun.tcl run BENCH
#        tclsh scripts/wholerun.tcl part BENCH PART
#        tclsh scripts/wholerun.tcl sum LOG...
#        tclsh scripts/wholerun.tcl verdict LOG
# Runs a whole-circuit deck of benches/ on the models and netlist that signoff
# hands over, at the step cap of the deck's own tran line. A transient that
# stops with "timestep too small" is run again with a 0.5 ns cap, then with a
# tighter reltol as well. Any other error ends the bench at once, so a real
# failure is never run again. The checkerboard and the low-supply bench run as
# parts, all at once, so that no run passes 8 minutes of one thread, and their
# counts are added.

set root [pwd]
set attempts {
    {{} {}}
    {0.5n {}}
    {0.5n {reltol=5e-4}}
}
set parts_of {checkerboard {1 2 3 4 5 6} read_lp {1 2}}

proc fail {message} {
    puts "error: $message"
    exit 1
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# clean: finished without error; stalled: the transient stopped early; failed: any other error
proc verdict {path} {
    if {![file readable $path]} {
        return failed
    }
    set result clean
    foreach line [split [slurp $path] \n] {
        if {[regexp {Timestep too small|simulation\(s\) aborted} $line]} {
            set result stalled
        } elseif {[regexp {^\s*(error:|Error|ERROR|Fatal|FATAL)|no such command|Unable to open} $line]} {
            if {$result eq "clean"} {
                set result failed
            }
        }
    }
    if {$result eq "clean" && ![regexp -line {^cpu_s = } [slurp $path]]} {
        set result failed
    }
    return $result
}

# the bench's deck as one file, on the handed-over header and netlist
proc write_deck {path bench part cap options} {
    global root
    set name [expr {$part eq "" ? $bench : "${bench}_$part"}]
    set lines [split [slurp $root/benches/$bench.sp] \n]
    set deck [list [lindex $lines 0] \
                  ".include $::env(SIGNOFF_HEADER)" \
                  ".include $::env(SIGNOFF_NETLIST)" \
                  ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    set control 0
    foreach line [lrange $lines 1 end] {
        set line [string map [list build/bench/$bench. build/bench/$name.] $line]
        if {$line eq ".control"} {
            set control 1
        } elseif {$line eq ".endc"} {
            set control 0
        }
        if {[regexp {^\.include (\S+)$} $line -> file]} {
            if {$control} {
                lappend deck [string trimright [slurp $root/$file] \n]
                continue
            }
            if {$file eq "benches/lib/circuit.sp"} {
                foreach inner [split [slurp $root/$file] \n] {
                    if {[regexp {^\.include (\S+)$} $inner -> level]} {
                        lappend deck ".include $root/$level"
                    }
                }
                continue
            }
            set line ".include $root/$file"
        }
        if {[regexp {^tran (\S+) (\S+) 0 \S+$} $line -> step stop]} {
            if {[llength $options]} {
                lappend deck "option [join $options]"
            }
            if {$cap ne ""} {
                set line "tran $step $stop 0 $cap"
            }
        }
        lappend deck $line
    }
    spit $path "[join $deck \n]\n"
}

# one part, attempt after attempt while its transient stalls
proc run_part {bench part} {
    global attempts
    set name [expr {$part eq "" ? $bench : "${bench}_$part"}]
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set number 0
    set result failed
    set log $folder/attempt1.log

    # a script error still leaves a result, so the bench never waits for it
    if {[catch {
        foreach attempt $attempts {
            incr number
            lassign $attempt cap options
            set deck $folder/attempt$number.sp
            set log $folder/attempt$number.log
            write_deck $deck $bench $part $cap $options
            catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"}
            set result [verdict $log]
            if {$result ne "stalled"} break
        }
    } message]} {
        puts "error: $message"
        set result failed
    }
    spit $folder/result.tmp "$result $number $log\n"
    file rename -force $folder/result.tmp $folder/result
}

# figures of one part log, for the sum
proc figures {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    if {[verdict $path] ne "clean"} {
        fail "$path did not finish cleanly"
    }
    set figures [dict create]
    foreach line [split [slurp $path] \n] {
        if {![regexp {^(bits_ok|cpu_s|timepoints) = (\S+)$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            fail "$path: $name = $value is not a number"
        }
        if {[dict exists $figures $name]} {
            fail "$path: $name is printed twice"
        }
        dict set figures $name $value
    }
    foreach name {bits_ok cpu_s timepoints} {
        if {![dict exists $figures $name]} {
            fail "$path: no $name"
        }
    }
    return $figures
}

proc sum {logs} {
    if {[llength $logs] == 0} {
        fail "no part logs"
    }
    set bits 0
    set cpu 0.0
    set cpu_max 0.0
    set timepoints 0
    foreach log $logs {
        set part [figures $log]
        set bits [expr {$bits + [dict get $part bits_ok]}]
        set cpu [expr {$cpu + [dict get $part cpu_s]}]
        set cpu_max [expr {max($cpu_max, [dict get $part cpu_s])}]
        set timepoints [expr {$timepoints + [dict get $part timepoints]}]
    }
    puts "parts = [llength $logs]"
    puts "bits_ok = [expr {round($bits)}]"
    puts "cpu_s = [format %.1f $cpu]"
    puts "cpu_s_part_max = [format %.1f $cpu_max]"
    puts "timepoints = [expr {round($timepoints)}]"
}

proc run {bench} {
    global root parts_of
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set; run this through signoff"
        }
    }
    if {![file readable $root/benches/$bench.sp]} {
        fail "no deck benches/$bench.sp"
    }
    set parts [expr {[dict exists $parts_of $bench] ? [dict get $parts_of $bench] : {{}}}]

    # every part at once, each in its own process
    set results {}
    foreach part $parts {
        set name [expr {$part eq "" ? $bench : "${bench}_$part"}]
        set result [file join $::env(SIGNOFF_DIR) $name result]
        file delete $result
        exec tclsh [info script] part $bench $part &
        lappend results $result
    }

    # A part that fails ends the bench at once. signoff ends the process group
    # with the command, so the other parts stop with it.
    set waiting $results
    while {[llength $waiting]} {
        after 1000
        set still {}
        foreach file $waiting {
            if {![file exists $file]} {
                lappend still $file
                continue
            }
            lassign [slurp $file] result number log
            if {$result ne "clean"} {
                fail "$log did not finish cleanly after $number attempts"
            }
        }
        set waiting $still
    }

    # every part must end clean; the cpu time counts every attempt
    set logs {}
    set tries 0
    set cpu_all 0.0
    foreach file $results {
        lassign [slurp $file] result number log
        if {$result ne "clean"} {
            fail "$log did not finish cleanly after $number attempts"
        }
        incr tries $number
        lappend logs $log
        foreach attempt [glob [file join [file dirname $file] attempt*.log]] {
            if {[regexp -line {^cpu_s = (\S+)$} [slurp $attempt] -> cpu] && [string is double -strict $cpu]} {
                set cpu_all [expr {$cpu_all + $cpu}]
            }
        }
    }

    if {[llength $parts] > 1} {
        sum $logs
    } else {
        puts -nonewline [slurp [lindex $logs 0]]
    }
    puts "attempts = $tries"
    puts "cpu_s_attempts = [format %.1f $cpu_all]"
}

switch -- [lindex $argv 0] {
    run {run [lindex $argv 1]}
    part {run_part [lindex $argv 1] [lindex $argv 2]}
    sum {sum [lrange $argv 1 end]}
    verdict {puts [verdict [lindex $argv 1]]}
    default {
        puts stderr "usage: wholerun.tcl run BENCH | part BENCH PART | sum LOG... | verdict LOG"
        exit 2
    }
}
