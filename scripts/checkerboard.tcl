#!/usr/bin/env tclsh
# usage: tclsh scripts/checkerboard.tcl run
#        tclsh scripts/checkerboard.tcl sum LOG...
# The checkerboard's 64 reads take six separate ngspice runs, two at a time,
# so that no run passes 10 minutes of one thread: each column's 16 fast reads
# in one run and its 16 low-power reads in two. Each part starts from standby
# like the other whole-circuit benches. The bit counts and the CPU time of the
# parts are added.

set parts {1 2 3 4 5 6}
set together 2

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

# one part deck, on the netlist and models that signoff hands over
proc write_deck {path part} {
    set root [pwd]
    set deck [open $path w]
    puts $deck "ameread checkerboard part $part"
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    puts $deck ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $deck ".include $root/build/bench/checkerboard_$part.sp"
    foreach line [split [slurp $root/benches/lib/circuit.sp] \n] {
        if {[regexp {^\.include (\S+)$} $line -> file]} {
            puts $deck ".include $root/$file"
        }
    }
    puts $deck "\n.control"
    foreach file [list benches/lib/saves.ctl benches/lib/threshold.ctl build/bench/checkerboard_$part.ctl] {
        puts $deck [slurp $root/$file]
    }
    puts $deck "tran 0.2n \$&tstop 0 1n"
    foreach file {benches/lib/cost.ctl benches/lib/reads.ctl} {
        puts $deck [slurp $root/$file]
    }
    puts $deck ".endc\n.end"
    close $deck
}

# figures of one part log
proc read_log {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set figures [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(error:|Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted} $line]} {
            fail "$path: [string trim $line]"
        }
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
        set figures [read_log $log]
        set bits [expr {$bits + [dict get $figures bits_ok]}]
        set cpu [expr {$cpu + [dict get $figures cpu_s]}]
        set cpu_max [expr {max($cpu_max, [dict get $figures cpu_s])}]
        set timepoints [expr {$timepoints + [dict get $figures timepoints]}]
    }
    puts "parts = [llength $logs]"
    puts "bits_ok = [expr {round($bits)}]"
    puts "cpu_s = [format %.1f $cpu]"
    puts "cpu_s_part_max = [format %.1f $cpu_max]"
    puts "timepoints = [expr {round($timepoints)}]"
}

proc run {} {
    global parts together
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set; run this through signoff"
        }
    }

    # each run writes its exit status when it ends
    set logs {}
    set running {}
    foreach part $parts {
        set folder [file join $::env(SIGNOFF_DIR) part$part]
        file mkdir $folder
        file delete $folder/status
        write_deck $folder/run.sp $part
        lappend logs $folder/run.log
        exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1; echo \$? > status.tmp && mv status.tmp status" &
        lappend running $folder/status
        if {[llength $running] == $together || $part == [lindex $parts end]} {
            foreach status $running {
                while {![file exists $status]} {
                    after 1000
                }
            }
            set running {}
        }
    }

    foreach part $parts log $logs {
        set status [string trim [slurp [file join [file dirname $log] status]]]
        if {$status ne "0"} {
            fail "part $part: ngspice exited with $status"
        }
    }
    sum $logs
}

switch -- [lindex $argv 0] {
    run {run}
    sum {sum [lrange $argv 1 end]}
    default {
        puts stderr "usage: checkerboard.tcl run | sum LOG..."
        exit 2
    }
}
