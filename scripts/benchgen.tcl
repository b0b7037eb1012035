#!/usr/bin/env tclsh
# usage: tclsh scripts/benchgen.tcl BENCH OUTPUT
# Writes the array model with the bench's data pattern and the input stimulus
# of one whole-circuit bench to OUTPUT, and its stop time, read count and
# number of low-power reads to OUTPUT with the extension .ctl. The deck of the
# same name includes both.

set fast_period 73.75
set lp_period 295.0
set edge 0.2
set rd_rise 25.0

proc byte_of {row col} {
    expr {((2 * $row + $col) * 0x4D + 0x2B) & 0xFF}
}

proc checker_byte {row col} {
    expr {($row + $col) % 2 ? 0xAA : 0x55}
}

# read lists: {row col mode}, mode 1 is fast
proc schedule {bench} {
    set reads {}
    switch -- $bench {
        read {
            for {set k 0} {$k < 12} {incr k} {
                lappend reads [list [expr {(7 * $k + 2) % 16}] [expr {$k % 2}] [expr {$k < 8}]]
            }
        }
        read_lp_1 - read_lp_2 {
            # four of the eight low-power reads in each part
            set part [string index $bench end]
            for {set k [expr {4 * $part - 4}]} {$k < 4 * $part} {incr k} {
                lappend reads [list [expr {(7 * $k + 2) % 16}] [expr {$k % 2}] 0]
            }
        }
        access {
            foreach row {0 15 8} col {0 1 0} {
                lappend reads [list $row $col 1]
            }
        }
        current_fast - current_lp {
            set mode [expr {$bench eq "current_fast"}]
            for {set k 0} {$k < 12} {incr k} {
                lappend reads [list [expr {(5 * $k + 1) % 16}] [expr {$k % 2}] $mode]
            }
        }
        standby {
            set reads {{3 0 1} {12 1 1}}
        }
        checkerboard_1 - checkerboard_2 - checkerboard_3 - checkerboard_4 -
        checkerboard_5 - checkerboard_6 {
            # fast mode reads a column in one part, low-power mode in two
            set part [string index $bench end]
            if {$part <= 2} {
                set col [expr {$part - 1}]
                set rows {0 16}
                set mode 1
            } else {
                set col [expr {($part - 3) / 2}]
                set rows [expr {($part - 3) % 2 ? {8 16} : {0 8}}]
                set mode 0
            }
            for {set row [lindex $rows 0]} {$row < [lindex $rows 1]} {incr row} {
                lappend reads [list $row $col $mode]
            }
        }
        default {
            error "unknown bench $bench"
        }
    }
    return $reads
}

proc data_of {bench row col} {
    switch -- $bench {
        read - read_lp_1 - read_lp_2 {return [byte_of $row $col]}
        checkerboard_1 - checkerboard_2 {return [checker_byte $row $col]}
        checkerboard_3 - checkerboard_4 - checkerboard_5 - checkerboard_6 {
            return [expr {[checker_byte $row $col] ^ 0xFF}]
        }
        default {return 0xFF}
    }
}

proc write_pwl {channel name node changes {logic 0}} {
    global edge
    set values {}
    foreach change $changes {
        set value [lindex $change 1]
        lappend values [expr {$logic ? ($value ? "{vdd}" : "0") : $value}]
    }
    set previous [lindex $values 0]
    set line "v$name $node 0 pwl(0 $previous"
    foreach change [lrange $changes 1 end] value [lrange $values 1 end] {
        set time [lindex $change 0]
        append line "\n+ [format %.3fn $time] $previous [format %.3fn [expr {$time + $edge}]] $value"
        set previous $value
    }
    puts $channel "$line)"
}

# array model: select device on WL, floating-gate device on CG plus shift
proc write_array {channel bench reads} {
    set cells {}
    for {set row 0} {$row < 16} {incr row} {
        for {set col 0} {$col < 2} {incr col} {
            dict set cells $row $col [data_of $bench $row $col]
        }
    }

    set ports {}
    for {set r 0} {$r < 16} {incr r} {lappend ports wl$r}
    for {set r 0} {$r < 16} {incr r} {lappend ports cg$r}
    lappend ports sl0 sl1
    for {set j 0} {$j < 16} {incr j} {lappend ports bl$j}
    lappend ports dv1 dv0 vss
    puts $channel ".subckt ameread_array $ports"

    for {set row 0} {$row < 16} {incr row} {
        for {set line 0} {$line < 16} {incr line} {
            set bit [expr {$line / 2}]
            set col [expr {$line % 2}]
            set value [expr {([dict get $cells $row $col] >> $bit) & 1}]
            set shift [expr {$value ? "dv1" : "dv0"}]
            set cell r${row}c$line
            puts $channel "xs$cell bl$line wl$row m$cell vss sg13_lv_nmos w=0.3u l=0.13u"
            puts $channel "xf$cell m$cell fg$cell sl$col vss sg13_lv_nmos w=0.3u l=0.13u"
            puts $channel "e$cell fg$cell cg$row $shift vss 1"
            puts $channel "cw$cell bl$line vss 0.2f"
        }
    }

    puts $channel "* word and control-gate lines across 16 columns, source lines over the byte"
    for {set row 0} {$row < 16} {incr row} {
        puts $channel "cwwl$row wl$row vss 3.2f"
        puts $channel "cwcg$row cg$row vss 3.2f"
    }
    puts $channel "cwsl0 sl0 vss 5f"
    puts $channel "cwsl1 sl1 vss 5f"
    puts $channel ".ends"
}

# clock edges: one read per cycle, each read senses in the low half
proc write_stimulus {channel bench reads} {
    global fast_period lp_period rd_rise

    # The sequencer starts a read only at a rising edge after two falling edges
    # with RD high and MS equal to the mode pin. One rising edge after reset
    # loads the mode, the clock falls 2 ns after RD rises, and the first read
    # starts a period and a half later.
    set period [expr {[lindex $reads 0 2] ? $fast_period : $lp_period}]
    set first_fall [expr {$rd_rise + 2.0}]
    set clock [list {0 0} {21 1} [list $first_fall 0]]
    lappend clock [list [expr {$first_fall + $period / 2}] 1] [list [expr {$first_fall + $period}] 0]
    set rd [list {0 0} [list $rd_rise 1]]
    set cols {{0 0}}
    set modes [list [list 0 [lindex $reads 0 2]]]
    for {set b 0} {$b < 4} {incr b} {set rows($b) {{0 0}}}
    set expected {{0 0}}
    set rowinfo {{0 0}}
    set colinfo {{0 0}}
    set time [expr {$first_fall + 1.5 * $period}]
    set last_fall 10.0
    set index 0
    set last_mode [lindex $reads 0 2]

    foreach read $reads {
        lassign $read row col mode
        set period [expr {$mode ? $fast_period : $lp_period}]

        # Inputs change 1 ns after the falling edge, where the phase lines switch
        # anyway, so their edges cost few extra timepoints. The sequencer
        # samples them at the next rising edge.
        set setup [expr {$last_fall + 1.0}]
        for {set b 0} {$b < 4} {incr b} {
            lappend rows($b) [list $setup [expr {($row >> $b) & 1}]]
        }
        lappend cols [list $setup $col]
        lappend modes [list $setup $mode]

        # a mode change drops the read of its edge and waits two falling edges
        if {$mode != $last_mode} {
            lappend clock [list $time 1] [list [expr {$time + $period / 2}] 0]
            lappend clock [list [expr {$time + $period}] 1] [list [expr {$time + 1.5 * $period}] 0]
            set time [expr {$time + 2 * $period}]
            set last_mode $mode
        }
        set last_fall [expr {$time + $period / 2}]
        lappend clock [list $time 1] [list $last_fall 0]
        lappend rowinfo [list $time $row]
        lappend colinfo [list $time $col]
        set time [expr {$time + $period}]
        lappend expected [list $time [data_of $bench $row $col]]
        incr index

        # standby: stop with the clock high, then resume
        if {$bench eq "standby" && $index == 1} {
            lappend clock [list $time 1]
            lappend rd [list [expr {$time + 5.0}] 0]
            set resume [expr {$time + 2650.0}]
            set last_fall [expr {$resume - 1.5 * $period}]
            lappend rd [list [expr {$last_fall - 2.0}] 1]
            lappend clock [list $last_fall 0] [list [expr {$last_fall + $period / 2}] 1]
            set last_fall [expr {$resume - $period / 2}]
            lappend clock [list $last_fall 0]
            puts $channel "* clock stopped high from [format %.1f $time] ns"
            set time $resume
        }
    }

    # the last read latches on this edge
    lappend clock [list $time 1]
    if {$bench eq "standby"} {
        # a new read starts and RD falls in its sensing half with the clock left low
        set low [expr {$time + $fast_period / 2}]
        lappend clock [list $low 0]
        lappend rd [list [expr {$low + 5.0}] 0]
        puts $channel "* clock stopped low from [format %.1f $low] ns"
        set stop [expr {$low + 2600.0}]
    } else {
        # RD stays high to the end: the last DOUT sample is 5 ns after this edge,
        # and a fall of RD here would only switch the trip reference off
        set stop [expr {$time + 10.0}]
    }

    write_pwl $channel clk_in clk_in $clock 1
    write_pwl $channel rst_in rst_in {{0 0} {20 1}} 1
    write_pwl $channel rd_in rd_in $rd 1
    for {set b 0} {$b < 4} {incr b} {
        write_pwl $channel row${b}_in row${b}_in $rows($b) 1
    }
    write_pwl $channel col_in col_in $cols 1
    write_pwl $channel mode_in mode_in $modes 1

    for {set bit 0} {$bit < 8} {incr bit} {
        set changes {}
        foreach item $expected {
            lassign $item when byte
            lappend changes [list $when [expr {($byte >> $bit) & 1}]]
        }
        write_pwl $channel exp$bit exp$bit $changes
    }
    write_pwl $channel rowinfo rowinfo $rowinfo
    write_pwl $channel colinfo colinfo $colinfo
    return $stop
}

lassign $argv bench output
if {$output eq ""} {
    puts stderr "usage: benchgen.tcl BENCH OUTPUT"
    exit 2
}
set reads [schedule $bench]
set channel [open $output w]
puts $channel "* generated by scripts/benchgen.tcl for the $bench bench; edit the generator, not this file"
write_array $channel $bench $reads
set stop [write_stimulus $channel $bench $reads]
close $channel

set channel [open [file rootname $output].ctl w]
puts $channel "* generated by scripts/benchgen.tcl for the $bench bench; edit the generator, not this file"
puts $channel "let tstop = [format %.1f $stop]e-9"
puts $channel "set nreads = [llength $reads]"
set lowpower 0
foreach read $reads {
    if {![lindex $read 2]} {
        incr lowpower
    }
}
puts $channel "let lowpower_reads = $lowpower"
close $channel
