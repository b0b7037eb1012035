# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ameread_core.tcl
# writes $env(CORE_GDS), before the rhigh marks are added

set root [file normalize [file join [file dirname [info script]] ..]]

# device sizes, w and l in um, by cell and device
set sizes {
    ameread_sense 0.5  0.13 {xp2 xn5f xn5l}
    ameread_sense 0.5  0.7  {xp3}
    ameread_sense 0.15 0.13 {xp6}
    ameread_sense 3    1    {xn4f}
    ameread_sense 0.24 12.8 {xn4l}
    ameread_tref  0.5  0.13 {xp2r? xn5fr? xn5lr?}
    ameread_tref  0.5  0.7  {xp3r?}
    ameread_tref  3    1    {xn4fr?}
    ameread_tref  0.24 12.8 {xn4lr?}
    ameread_tref  0.6  0.13 {xp_rdb xp_msb xp_enf xp_enfb? xp_enl xp_enlb? xn_enfb? xn_enlb?}
    ameread_tref  0.3  0.13 {xn_rdb xn_msb xn_enf xn_enl xn_pre xp_pu xp_puf? xp_pul?}
    ameread_tref  2    0.13 {xp_head}
    ameread_tref  16   0.13 {xn_div}
    ameread_tref  1    27.2 {xr_top}
    ameread_tref  1    11.8 {xr_mid}
    ameread_tref  1    11.5 {xr_bot}
    ameread_ctrl  0.6  0.18 {xpa xpb xplb xpl xpcb xpcs}
    ameread_ctrl  0.3  0.18 {xpc xpz1 xpy1}
    ameread_ctrl  0.4  0.18 {xpe1 xpo1}
    ameread_ctrl  1.5  0.18 {xp1a xp1b}
    ameread_ctrl  0.3  0.13 {xpd1 xpq1 xna xnb xnlb xnl xncb xncs xnz1 xnz2 xny1 xny2}
    ameread_ctrl  0.15 0.13 {xpe2 xpo2 xpz2 xpy2 xpd2 xpd3 xpd4 xpq2 xpq3 xpq4 xnc xn3?}
    ameread_ctrl  0.4  0.13 {xne1 xne2 xno1 xno2}
    ameread_ctrl  0.6  0.13 {xnd? xnq?}
    ameread_ctrl  0.5  0.13 {xn2a xn2b}
}

# sensing row, left to right: dummy, inverters and replica units in common centroid, dummy
set columns {dummy 0 1 r1 2 3 r2 r3 4 5 r4 6 7 dummy}

# bands from the bottom, with the unit's devices in each; the logic sits in nl
# and pl over the middle of the row, and the bit line clamps in n3 above it
set bands {
    res {}
    n5  {n5f n5l}
    n4  {n4f n4l}
    p   {p2 p3 p6 puf pul}
    nl  {}
    pl  {}
    pl2 {}
    nl2 {}
    n3  {}
}
set unit_sense {p2 xp2 p3 xp3 p6 xp6 n4f xn4f n4l xn4l n5f xn5f n5l xn5l}
set unit_replica {p2 xp2r p3 xp3r puf xp_puf pul xp_pul n4f xn4fr n4l xn4lr n5f xn5fr n5l xn5lr}
set matched {p3 n4f n4l}

# Each device brings sn and so to the channel between n4 and p: p3 and p6 are
# flipped so that their drains face down, n4f has its gate on top and its drain
# turned toward n4l, and n4l is turned with its gate along its side.
set forms {p2 normal p3 flipped p6 flipped puf normal pul normal n4f gate_top_mirrored n4l turned n5f normal n5l normal}

# grid and spacing, in magic's internal unit of 5 nm
proc um {value} { expr {int(round($value * 200.0))} }
set pitch_track [um 0.64]
set pitch_riser [um 0.45]
set margin [um 0.5]
set gap_device [um 0.3]
set tap_every [um 8]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# netlist
proc read_spice {paths} {
    set subckts [dict create]
    foreach path $paths {
        set file [open $path]
        set text [string map {"\n+" " "} [read $file]]
        close $file
        foreach line [split $text \n] {
            regsub {\s+[;$].*} $line {} line
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
            switch -nocase -glob -- [lindex $words 0] {
                .subckt {
                    set name [lindex $words 1]
                    dict set subckts $name ports [lrange $words 2 end]
                    dict set subckts $name elements {}
                }
                .ends* {set name ""}
                x* {
                    set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
                    set elements [dict get $subckts $name elements]
                    lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end]]
                    dict set subckts $name elements $elements
                }
                default {fail "$path: unexpected line '$line'"}
            }
        }
    }
    return $subckts
}

# flat device list: path cell local model nets
proc flatten {subckts name prefix nets} {
    set devices {}
    set ports [dict get $subckts $name ports]
    foreach element [dict get $subckts $name elements] {
        lassign $element instance nodes model
        set mapped {}
        foreach node $nodes {
            set index [lsearch -exact $ports $node]
            lappend mapped [expr {$index >= 0 ? [lindex $nets $index] : "$prefix$node"}]
        }
        if {[dict exists $subckts $model]} {
            lappend devices {*}[flatten $subckts $model "$prefix$instance/" $mapped]
        } elseif {$model in {sg13_lv_nmos sg13_lv_pmos rhigh}} {
            lappend devices [list $prefix$instance $name $instance $model $mapped]
        } else {
            fail "$name/$instance: no subcircuit or device $model"
        }
    }
    return $devices
}

proc size_of {cell local} {
    set found {}
    foreach {table w l names} $::sizes {
        foreach pattern $names {
            if {$table eq $cell && [string match $pattern $local]} {
                lappend found [list $w $l]
            }
        }
    }
    if {[llength $found] != 1} {
        fail "$cell/$local has [llength $found] entries in the size table"
    }
    return [lindex $found 0]
}

# generated cells with their outline and terminals
proc generate {model w l {gate bottom} {gate_via 100}} {
    set key "$model $w $l $gate $gate_via"
    if {[info exists ::generated($key)]} {
        return $::generated($key)
    }
    # A bar contact breaks CntB.h1. The generator's vias on a minimum device's
    # source and drain sit 0.12 um from its gate via (M2.b), so sources and
    # drains take their vias beside the band instead.
    if {$model eq "rhigh"} {
        set parameters [dict create w $w l $l bar 0 guard 0 vias 0]
        set labels {R1 R2}
    } else {
        set top [expr {$gate eq "top"}]
        set parameters [dict create w $w l $l nf 1 topc $top botc [expr {!$top}] guard 0 viasrc 0 viadrn 0 viagate $gate_via]
        if {$gate_via == 0} {
            dict set parameters polycov 10
        }
        set labels {D S G}
    }
    set parameters [dict merge [sg13g2::${model}_defaults] $parameters]
    set parameters [sg13g2::${model}_check $parameters]
    set name ${model}_[magic::get_gencell_hash $parameters]
    cellname create $name
    pushstack $name
    sg13g2::${model}_draw $parameters
    property library sg13g2
    property gencell $model
    property parameters $parameters
    popstack

    load $name
    select top cell
    set info [dict create cell $name box [box values]]
    foreach label $labels {
        findlabel $label
        dict set info $label [lrange [box values] 0 1]
    }
    load ameread_core
    set ::generated($key) $info
    return $info
}

# magic's orientations: 90 turns clockwise, v flips top to bottom, h left to right
proc orient {orientation point} {
    lassign $point x y
    switch $orientation {
        90 {list $y [expr {-$x}]}
        v {list $x [expr {-$y}]}
        h {list [expr {-$x}] $y}
        default {list $x $y}
    }
}

proc orient_box {orientation box} {
    lassign $box x1 y1 x2 y2
    lassign [orient $orientation [list $x1 $y1]] xa ya
    lassign [orient $orientation [list $x2 $y2]] xb yb
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# items: name x width bottom top cell orientation pins, relative to the band's baseline
# pins: net x y jog side, where side is up or down (metal1 to the band's via line,
# jogged there) or gate_up or gate_down (the generator's via), and jog_up and
# jog_down jog first, at the pin
proc item_mos {name model w l nets form} {
    lassign $nets drain gate source
    # A turned gate keeps its contact along its whole length but takes a via of
    # ours only where it meets its wire, which saves the sense node a long bar of
    # metal2.
    set info [generate $model $w $l [expr {$form in {gate_top gate_top_mirrored} ? "top" : "bottom"}] [expr {$form eq "turned" ? 0 : 100}]]
    set orientation [dict get {normal 0 flipped v gate_top 0 gate_top_mirrored h drain_down 0 turned 90} $form]
    foreach label {D S G} {
        set at($label) [orient $orientation [dict get $info $label]]
    }
    lassign [orient_box $orientation [dict get $info box]] x1 y1 x2 y2
    switch $form {
        normal {
            set pins [list [list $drain {*}$at(D) 0 up] [list $source {*}$at(S) 0 up] [list $gate {*}$at(G) 0 gate_down]]
        }
        flipped {
            set pins [list [list $drain {*}$at(D) 0 down] [list $source {*}$at(S) 0 down] [list $gate {*}$at(G) 0 gate_up]]
        }
        gate_top - gate_top_mirrored - drain_down {
            # the drain steps away from the gate before it passes the gate's contact
            set away [expr {[lindex $at(D) 0] > [lindex $at(G) 0] ? 1 : -1}]
            if {$form ne "drain_down"} {
                set pins [list [list $drain {*}$at(D) [expr {$away * [um 0.45]}] jog_up] [list $source {*}$at(S) 0 down] [list $gate {*}$at(G) 0 gate_up]]
            } else {
                set pins [list [list $drain {*}$at(D) [expr {$away * [um 0.45]}] jog_down] [list $source {*}$at(S) 0 up] [list $gate {*}$at(G) 0 gate_down]]
            }
            if {$away > 0} {
                incr x2 [um 0.55]
            } else {
                incr x1 [um -0.55]
            }
        }
        turned {
            lassign $at(G) x y
            set pins [list [list $drain {*}$at(D) [um 0.4] up] [list $source {*}$at(S) 0 down] [list $gate $x $y 0 gate_cut]]
        }
    }

    # the band's own well covers a pmos, so only its diffusion needs room
    if {$model eq "sg13_lv_pmos"} {
        incr x1 [um 0.31]
        incr x2 [um -0.31]
    }
    list $name [expr {-$x1}] [expr {$x2 - $x1}] $y1 $y2 [dict get $info cell] $orientation $pins
}

proc item_resistor {name w l nets} {
    set info [generate rhigh $w $l]
    lassign [orient_box 90 [dict get $info box]] x1 y1 x2 y2
    set pins {}
    foreach label {R1 R2} net [lrange $nets 0 1] {
        lappend pins [list $net {*}[orient 90 [dict get $info $label]] 0 up]
    }
    list $name [expr {-$x1}] [expr {$x2 - $x1}] $y1 $y2 [dict get $info cell] 90 $pins
}

proc item_tap {name net {side up}} {
    set half [um 0.25]
    list $name $half [expr {2 * $half}] -$half $half tap:$net 0 [list [list $net 0 0 0 $side]]
}

# an item moved up from the band's baseline, its pins with it
proc raise_item {item dy} {
    lassign $item name x width bottom top cell orientation pins
    set moved {}
    foreach pin $pins {
        lset pin 2 [expr {[lindex $pin 2] + $dy}]
        lappend moved $pin
    }
    list $name $x $width [expr {$bottom + $dy}] [expr {$top + $dy}] $cell $orientation $moved $dy
}

# placement
set subckts [read_spice [glob $root/cells/ameread_core.sp $root/cells/ameread_ctrl.sp $root/cells/ameread_tref.sp $root/cells/ameread_sense.sp]]
set devices [flatten $subckts ameread_core "" [dict get $subckts ameread_core ports]]
load ameread_core
units internal

set by_path [dict create]
foreach device $devices {
    lassign $device path cell local model nets
    dict set by_path $path $device
}

proc device_item {path form} {
    lassign [dict get $::by_path $path] path cell local model nets
    lassign [size_of $cell $local] w l
    dict unset ::by_path $path
    if {$model eq "rhigh"} {
        return [item_resistor $path $w $l $nets]
    }
    item_mos $path $model $w $l $nets $form
}

proc dummy_item {name role} {
    set local [dict get $::unit_sense $role]
    lassign [size_of ameread_sense $local] w l
    set model [expr {[string match p* $role] ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set supply [expr {$model eq "sg13_lv_pmos" ? "vcc" : "vss"}]
    item_mos $name $model $w $l [list $supply $supply $supply] [dict get $::forms $role]
}

proc place {band item x} {
    lset item 1 [expr {$x + [lindex $item 1]}]
    lappend ::rows($band) $item
    return [expr {$x + [lindex $item 2] + $::gap_device}]
}

proc tap_for {band} {
    expr {[string match p* $band] ? "vcc" : "vss"}
}

# sensing row, one column a unit
foreach {band roles} $bands {
    set rows($band) {}
}
set units {}
foreach column $columns {
    set unit {}
    foreach {band roles} $bands {
        set items {}
        foreach role $roles {
            set form [dict get $forms $role]
            if {$column eq "dummy"} {
                if {$role in $matched} {
                    lappend items [dummy_item dummy[llength $units]_$role $role]
                }
            } elseif {[string match r* $column]} {
                if {[dict exists $unit_replica $role]} {
                    lappend items [device_item xtref/[dict get $unit_replica $role][string range $column 1 end] $form]
                }
            } elseif {[dict exists $unit_sense $role]} {
                lappend items [device_item xsense$column/[dict get $unit_sense $role] $form]
            }
        }
        # n4f stands at the top of the band, next to the channel that sn and so share
        if {$band eq "n4"} {
            lassign $items short long
            set items [list [raise_item $short [expr {[lindex $long 4] - [lindex $short 4]}]] $long]
        }
        dict set unit $band $items
    }
    lappend units $unit
}

proc items_width {items} {
    set width 0
    foreach item $items {
        incr width [expr {[lindex $item 2] + $::gap_device}]
    }
    return $width
}

# The replica units hold two more pull-ups than the inverters, so they take a
# pitch of their own. The row is symmetric, so the centroids still coincide.
set pitch(sense) 0
set pitch(replica) 0
foreach column $columns unit $units {
    set kind [expr {[string match r* $column] ? "replica" : "sense"}]
    dict for {band items} $unit {
        set pitch($kind) [expr {max($pitch($kind), [items_width $items])}]
    }
}

# The middle of the row holds the replica's head, the feet's pull-up supply
# and the pbias preset, each beside the units it serves.
set middle {
    p  {xtref/xp_head normal xtref/xp_pu normal}
    n4 {xtref/xn_pre gate_top}
}
set tap_room [um 1.5]
set middle_width $tap_room
set n4_top [lindex [dict get [lindex $units 0] n4] 1 4]
foreach {band entries} $middle {
    set items {}
    foreach {path form} $entries {
        set item [device_item $path $form]
        if {$band eq "n4"} {
            set item [raise_item $item [expr {$n4_top - [lindex $item 4]}]]
        }
        lappend items $item
    }
    dict set middle_items $band $items
    set middle_width [expr {max($middle_width, $tap_room + [items_width $items])}]
}

# taps at both ends and in the middle of the sensing row
set x_start [um 1]
set half_row [expr {[llength $units] / 2}]
set x [expr {$x_start + $tap_room}]
set index 0
foreach column $columns unit $units {
    if {$index == $half_row} {
        set x_middle $x
        incr x $middle_width
    }
    incr index
    set kind [expr {[string match r* $column] ? "replica" : "sense"}]
    dict for {band items} $unit {
        set at $x
        foreach item $items {
            set at [place $band $item $at]
        }
    }
    incr x $pitch($kind)
}
set x_array_end [expr {$x + [um 0.5]}]
foreach {band roles} $bands {
    if {![llength $roles]} continue
    place $band [item_tap tap_${band}_left [tap_for $band]] $x_start
    set at [place $band [item_tap tap_${band}_middle [tap_for $band]] $x_middle]
    if {[dict exists $middle_items $band]} {
        foreach item [dict get $middle_items $band] {
            set at [place $band $item $at]
        }
    }
    place $band [item_tap tap_${band}_right [tap_for $band]] $x_array_end
}
set x_center [expr {($x_start + $x_array_end) / 2}]
set x_array_end [expr {$x_array_end + $tap_room}]

# Tap divider under the row, its three resistors end to end and ordered so that
# both taps fall between the outer replica units. The divider's foot switch
# stands at the end of n4 nearest the foot.
set chain {}
foreach name {r_top r_mid r_bot} {
    lappend chain [device_item xtref/x$name turned]
}
set ends [lindex $chain 0 7]
if {[lindex $ends 0 1] > [lindex $ends 1 1]} {
    set chain [lreverse $chain]
}
set at $x_start
foreach item $chain {
    set at [expr {[place res $item $at] + [um 0.7]}]
}
set foot [device_item xtref/xn_div normal]
if {[lindex $chain 0 0] eq "xtref/xr_bot"} {
    set at [expr {$x_start - [lindex $foot 2] - $gap_device}]
    place n4 [item_tap tap_n4_foot vss] [expr {$at - $tap_room}]
    place n4 $foot $at
} else {
    place n4 $foot $x_array_end
    place n4 [item_tap tap_n4_foot vss] [expr {$x_array_end + [lindex $foot 2] + $gap_device}]
}

# the bit line clamps wait for the logic, to stand over their gate drivers
set clamps {}
foreach gate {xctrl/n3even xctrl/n3odd} {
    foreach path [lsort -dictionary [lsearch -all -inline [dict keys $by_path] xctrl/xn3?]] {
        if {[lindex [dict get $by_path $path] 4 1] eq $gate} {
            lappend clamps [device_item $path normal]
        }
    }
}

# logic columns: each pmos over the nmos that shares its gate, and its drain
# where one does
set pmos {}
set nmos {}
foreach path [dict keys $by_path] {
    lassign [dict get $by_path $path] path cell local model nets
    lappend [expr {$model eq "sg13_lv_pmos" ? "pmos" : "nmos"}] $path
}
set nmos_all $nmos
proc partner {path candidates} {
    lassign [dict get $::by_path $path] path cell local model nets
    set found {}
    foreach other $candidates {
        lassign [dict get $::by_path $other] other other_cell other_local other_model other_nets
        if {$other_cell ne $cell} continue
        set gate [expr {[lindex $nets 1] eq [lindex $other_nets 1]}]
        set drain [expr {[lindex $nets 0] eq [lindex $other_nets 0]}]
        if {$gate && $drain} {
            return $other
        }
        if {$gate && $found eq ""} {
            set found $other
        }
    }
    return $found
}
set logic_columns {}
set single {}
foreach path $pmos {
    set other [partner $path $nmos]
    if {$other eq ""} {
        lappend single $path
        continue
    }
    lappend logic_columns [list $path $other]
    set nmos [lsearch -all -inline -not -exact $nmos $other]
}
foreach path $single {
    lappend logic_columns [list $path ""]
}
foreach path $nmos {
    lappend logic_columns [list "" $path]
}

# An nmos stack keeps its columns together, from the output down, so that each
# node inside it joins two neighbouring pins.
set stack_nodes {}
foreach path $nmos_all {
    lassign [dict get $by_path $path] path cell local model nets
    if {[lindex $nets 2] ne "vss"} {
        lappend stack_nodes [lindex $nets 2]
    }
}
proc ends_of {column} {
    set path [lindex $column 1]
    if {$path eq ""} {
        return {{} {}}
    }
    lrange [lindex [dict get $::by_path $path] 4] 0 2
}
set logic_units {}
foreach column $logic_columns {
    lassign [ends_of $column] drain gate source
    if {$drain in $stack_nodes} continue
    set unit [list $column]
    while {$source in $stack_nodes} {
        foreach other $logic_columns {
            if {[lindex [ends_of $other] 0] eq $source} {
                lappend unit $other
                set source [lindex [ends_of $other] 2]
                break
            }
        }
    }
    lappend logic_units $unit
}

# Order by least wire, the controller's and the trip reference's apart: blocks
# of up to six units move wherever the total span of the nets shrinks, until
# none does.
proc best_order {units} {
    set net_ids [dict create]
    set ::column_nets {}
    set ::unit_size {}
    foreach unit $units {
        set ids {}
        lappend ::unit_size [llength $unit]
        foreach path [concat {*}$unit] {
            if {$path eq ""} continue
            lassign [dict get $::by_path $path] path cell local model nets
            foreach net [lrange $nets 0 2] {
                if {$net in {vcc vss}} continue
                if {![dict exists $net_ids $net]} {
                    dict set net_ids $net [dict size $net_ids]
                }
                lappend ids [dict get $net_ids $net]
            }
        }
        lappend ::column_nets [lsort -unique -integer $ids]
    }
    set ::net_count [dict size $net_ids]
    set ::net_names $net_ids
    set order {}
    for {set index 0} {$index < [llength $units]} {incr index} {
        lappend order $index
    }
    set cost [order_cost $order]
    set count [llength $order]
    for {set pass 0} {$pass < 50} {incr pass} {
        set moved 0
        for {set size 1} {$size <= 6} {incr size} {
            for {set from 0} {$from + $size <= $count} {incr from} {
                set block [lrange $order $from [expr {$from + $size - 1}]]
                set rest [lreplace $order $from [expr {$from + $size - 1}]]
                foreach candidate [list $block [lreverse $block]] {
                    for {set to 0} {$to <= [llength $rest]} {incr to} {
                        set trial [linsert $rest $to {*}$candidate]
                        set trial_cost [order_cost $trial]
                        if {$trial_cost < $cost} {
                            set order $trial
                            set cost $trial_cost
                            set moved 1
                            set block [lrange $order $to [expr {$to + $size - 1}]]
                            set rest [lreplace $order $to [expr {$to + $size - 1}]]
                        }
                    }
                }
            }
        }
        if {!$moved} break
    }
    set ::best $order
    concat {*}[lmap index $order {lindex $units $index}]
}

proc order_cost {order} {
    set low [lrepeat $::net_count 1e9]
    set high [lrepeat $::net_count -1e9]
    set position 0.0
    foreach column $order {
        set size [lindex $::unit_size $column]
        set x [expr {$position + ($size - 1) / 2.0}]
        foreach id [lindex $::column_nets $column] {
            if {$x < [lindex $low $id]} {lset low $id $x}
            if {$x > [lindex $high $id]} {lset high $id $x}
        }
        set position [expr {$position + $size}]
    }
    set cost 0.0
    foreach a $low b $high {
        if {$b >= $a} {
            set cost [expr {$cost + $b - $a}]
        }
    }
    return $cost
}

set reference {}
set controller {}
foreach unit $logic_units {
    if {[string match xtref/* [lindex $unit 0 0]]} {
        lappend reference $unit
    } else {
        lappend controller $unit
    }
}
set reference [best_order $reference]

# The controller folds into two rows, back to back on their pmos, the lower
# row next to the sensing row. A net that crosses between them costs two
# columns of track, a clamp gate line that ends in the lower row three, and
# bn twelve for any pin in the upper row, which keeps its driver and its
# gates next to the sensing row. These costs gave the
# least wire of the sets tried.
proc fold_cost {rows} {
    set low [lrepeat $::net_count 1e9]
    set high [lrepeat $::net_count -1e9]
    set used [lrepeat $::net_count 0]
    set row 1
    foreach order $rows {
        set length 0
        foreach column $order {
            incr length [lindex $::unit_size $column]
        }
        set x [expr {-$length / 2.0}]
        foreach column $order {
            set size [lindex $::unit_size $column]
            set middle [expr {$x + $size / 2.0}]
            foreach id [lindex $::column_nets $column] {
                if {$middle < [lindex $low $id]} {lset low $id $middle}
                if {$middle > [lindex $high $id]} {lset high $id $middle}
                lset used $id [expr {[lindex $used $id] | $row}]
            }
            set x [expr {$x + $size}]
        }
        incr row
    }
    set cost 0.0
    foreach a $low b $high mask $used low_row $::low_row high_row $::high_row {
        if {$mask == 0} continue
        set cost [expr {$cost + $b - $a + ($mask == 3 ? 2 : 0) + ($low_row && ($mask & 2) ? 12 : 0) + ($high_row && $mask == 1 ? 3 : 0)}]
    }
    return $cost
}

# the best move of each block of up to four units, taken at once, until none helps
proc improve {rows} {
    set cost [fold_cost $rows]
    while 1 {
        set moved 0
        for {set size 1} {$size <= 4} {incr size} {
            foreach from_row {0 1} {
                for {set from 0} {$from + $size <= [llength [lindex $rows $from_row]]} {incr from} {
                    set block [lrange [lindex $rows $from_row] $from [expr {$from + $size - 1}]]
                    set rest $rows
                    lset rest $from_row [lreplace [lindex $rows $from_row] $from [expr {$from + $size - 1}]]
                    set best_trial {}
                    foreach candidate [list $block [lreverse $block]] {
                        foreach to_row {0 1} {
                            for {set to 0} {$to <= [llength [lindex $rest $to_row]]} {incr to} {
                                set trial $rest
                                lset trial $to_row [linsert [lindex $rest $to_row] $to {*}$candidate]
                                set trial_cost [fold_cost $trial]
                                if {$trial_cost < $cost - 1e-6} {
                                    set best_trial $trial
                                    set cost $trial_cost
                                }
                            }
                        }
                    }
                    if {[llength $best_trial]} {
                        set rows $best_trial
                        set moved 1
                    }
                }
            }
        }
        if {!$moved} break
    }
    return $rows
}

# a pseudo-random unit moved to a pseudo-random place, from a fixed seed
proc kick {rows} {
    foreach step {1 2 3} {
        set ::seed [expr {($::seed * 1103515245 + 12345) % 2147483648}]
        set from_row [expr {$::seed % 2}]
        set order [lindex $rows $from_row]
        if {[llength $order] < 2} continue
        set from [expr {($::seed / 2) % [llength $order]}]
        set unit [lindex $order $from]
        lset rows $from_row [lreplace $order $from $from]
        set to_row [expr {($::seed / 7) % 2}]
        set to [expr {($::seed / 13) % ([llength [lindex $rows $to_row]] + 1)}]
        lset rows $to_row [linsert [lindex $rows $to_row] $to $unit]
    }
    return $rows
}

# The single row, cut in two and folded, is the start. Twenty kicks from a
# fixed seed then each move three units and descend again, and the best fold
# stays.
proc fold {units} {
    best_order $units
    set ::low_row {}
    set ::high_row {}
    foreach {net id} $::net_names {
        lappend ::low_row [expr {$net eq "bn"}]
        lappend ::high_row [expr {$net in {xctrl/n3even xctrl/n3odd}}]
    }
    set total 0
    foreach size $::unit_size {
        incr total $size
    }
    set length 0
    set half 0
    foreach index $::best {
        if {2 * $length >= $total} break
        incr length [lindex $::unit_size $index]
        incr half
    }
    set rows [improve [list [lrange $::best $half end] [lreverse [lrange $::best 0 [expr {$half - 1}]]]]]
    set cost [fold_cost $rows]
    set ::seed 1
    for {set round 0} {$round < $::kicks} {incr round} {
        set trial [improve [kick $rows]]
        set trial_cost [fold_cost $trial]
        if {$trial_cost < $cost - 1e-6} {
            set rows $trial
            set cost $trial_cost
        }
    }
    lmap order $rows {concat {*}[lmap index $order {lindex $units $index}]}
}
set kicks 20
set folded [fold $controller]

# Every logic output and every gate meets over the logic, between the nmos and
# the pmos of its row, so each drain steps past its gate's contact toward the
# other device. An nmos inside a stack keeps both ends on its far side.
proc logic_form {path row} {
    if {$path eq ""} {
        return ""
    }
    lassign [dict get $::by_path $path] path cell local model nets
    if {$model eq "sg13_lv_pmos"} {
        return [lindex {drain_down gate_top} $row]
    }
    if {[lindex $nets 0] in $::stack_nodes} {
        return [lindex {flipped normal} $row]
    }
    lindex {gate_top drain_down} $row
}

# Logic columns with taps every few um, each row centred over the sensing row
# and the trip reference's logic beside the lower one, on the side of the
# divider's foot. The two devices of a column line up by their gates.
proc logic_row {row columns} {
    lassign [lindex {{pl nl} {pl2 nl2}} $row] upper lower
    set at 0
    set tapped 0
    set slots [list [list tap {} 0]]
    incr at [expr {$::tap_room / 2}]
    foreach column $columns {
        if {$at - $tapped > $::tap_every} {
            lappend slots [list tap {} $at]
            set tapped $at
            incr at [expr {$::tap_room / 2}]
        }
        set items {}
        foreach path $column band [list $upper $lower] {
            if {$path ne ""} {
                set item [device_item $path [logic_form $path $row]]
                lappend items $band $item [expr {[lindex $item 1] + [lindex $item 7 2 1]}]
            }
        }
        set gate 0
        foreach {band item offset} $items {
            set gate [expr {max($gate, $offset)}]
        }
        set width 0
        foreach {band item offset} $items {
            lappend slots [list $band $item [expr {$at + $gate - $offset}]]
            set width [expr {max($width, $gate - $offset + [lindex $item 2])}]
        }
        incr at [expr {$width + $::gap_device}]
    }
    lappend slots [list tap {} $at]
    list $slots $at
}

proc place_slots {row slots shift} {
    lassign [lindex {{pl nl up down} {pl2 nl2 down up}} $row] upper lower upper_side lower_side
    foreach slot $slots {
        lassign $slot band item at
        incr at $shift
        if {$band eq "tap"} {
            place $upper [item_tap tap_${upper}_$at vcc $upper_side] $at
            place $lower [item_tap tap_${lower}_$at vss $lower_side] $at
        } else {
            place $band $item $at
        }
    }
}

lassign [logic_row 0 [lindex $folded 0]] slots width
set shift [expr {$x_center - $width / 2}]
place_slots 0 $slots $shift
lassign [logic_row 0 $reference] slots reference_width
if {[lindex $chain 0 0] eq "xtref/xr_bot"} {
    place_slots 0 $slots [expr {$shift - $reference_width - $tap_room}]
} else {
    place_slots 0 $slots [expr {$shift + $width + $tap_room}]
}
lassign [logic_row 1 [lindex $folded 1]] slots width
place_slots 1 $slots [expr {$x_center - $width / 2}]

# bit line clamps in n3, the even ones then the odd ones, centred over the
# logic that drives their gates
set drivers {}
foreach item [concat $rows(pl) $rows(pl2)] {
    if {[lindex $item 0] in {xctrl/xpe1 xctrl/xpo1}} {
        lappend drivers [lindex $item 1]
    }
}
set width [expr {[items_width $clamps] + 2 * $tap_room}]
set at [expr {([tcl::mathfunc::min {*}$drivers] + [tcl::mathfunc::max {*}$drivers] - $width) / 2}]
set at [place n3 [item_tap tap_n3_left vss] $at]
incr at [expr {$tap_room / 2}]
foreach item $clamps {
    set at [place n3 $item $at]
}
place n3 [item_tap tap_n3_right vss] $at

if {[dict size $by_path]} {
    fail "devices not placed: [dict keys $by_path]"
}

# pins in channels: each band has a channel below it and one above it, but
# the logic's nmos and pmos share one, whose tracks run over both bands from
# one row of device centres to the other, and whose pins take their vias where
# they stand
set shared {pl/down nl/up pl2/down pl/up nl2/down pl2/up}
set over {nl/up pl2/up}
set gap_over [um 0.5]
set band_names {}
foreach {band roles} $bands {
    lappend band_names $band
}
set pins {}
foreach band $band_names {
    set top [um 0]
    set bottom [um 0]
    foreach item $rows($band) {
        set top [expr {max($top, [lindex $item 4])}]
        set bottom [expr {min($bottom, [lindex $item 3])}]
    }
    set via_up($band) [expr {$top + [um 0.25]}]
    set via_down($band) [expr {$bottom - [um 0.25]}]
    set row_top($band) [expr {$top + [um 0.4]}]
    set row_bottom($band) [expr {$bottom - [um 0.4]}]
    foreach item $rows($band) {
        lassign $item name x width bottom top cell orientation item_pins
        foreach pin $item_pins {
            lassign $pin net px py jog side
            set channel [expr {$side in {down gate_down jog_down} ? "$band/down" : "$band/up"}]
            if {[dict exists $shared $channel]} {
                set channel [dict get $shared $channel]
            }
            lappend pins [list $net [expr {$x + $px}] $py $jog $side $band $channel]
        }
    }
}

# A sense node keeps its riser two free slots and its track one free track from
# any inverter output, because their coupling is multiplied by the inverter's
# gain as the output falls. The control lines that run the whole row and pbias
# keep a free track from every other net, and the control lines two, to keep
# their charge and their kick on pbias small.
set apart_pairs {sn* so* bn * fenf * fenl * pbias *}
proc apart {net other} {
    foreach {one two} $::apart_pairs {
        if {([string match $one $net] && [string match $two $other]) || ([string match $two $net] && [string match $one $other])} {
            return 1
        }
    }
    return 0
}

# A few nets run once along one channel, their spine, and each group of their
# pins in the channels listed reaches that track through a riser of its own:
# pbias and the fast tap, so that neither runs the row three times, and vss,
# which leaves the channel between n4 and p to the sense nodes.
set spines {
    pbias      p/up    {n4/up p/down}
    xtref/tapf n4/up   {p/down res/up}
    vss        n4/down {n4/up}
}
foreach {base spine clustered} $spines {
    set own {}
    set index 0
    foreach pin $pins {
        if {[lindex $pin 0] eq $base && [lindex $pin 6] in $clustered} {
            lappend own [list $index [expr {[lindex $pin 1] + [lindex $pin 3]}]]
        }
        incr index
    }
    set cluster 0
    set last ""
    foreach entry [lsort -integer -index 1 $own] {
        lassign $entry index x
        if {$last ne "" && $x - $last > [um 2.5]} {
            incr cluster
        }
        lset pins $index 0 "$base#$cluster"
        set last $x
    }
}

proc spine_of {net} {
    foreach {base spine clustered} $::spines {
        if {$base eq $net} {
            return $spine
        }
    }
}

# Two pins of a net of its own, side by side in a band with nothing between
# them, are joined by metal1 at their via line and take no track: the nodes
# inside the logic's nmos stacks.
set straps {}
foreach net [lsort -unique [lmap pin $pins {lindex $pin 0}]] {
    set own [lsearch -all -inline -index 0 -exact $pins $net]
    if {[llength $own] != 2 || $net in [dict get $subckts ameread_core ports] || [string match *#* $net]} continue
    lassign $own first second
    lassign $first - x1 - jog1 side1 band1 channel1
    lassign $second - x2 - jog2 side2 band2
    if {$band1 ne $band2 || $side1 ne $side2 || $side1 ni {up down} || $jog1 || $jog2 || $channel1 in $over} continue
    set low [expr {min($x1, $x2)}]
    set high [expr {max($x1, $x2)}]
    set clear [expr {$high - $low < [um 3]}]
    foreach pin $pins {
        if {[lindex $pin 5] eq $band1 && [lindex $pin 1] > $low && [lindex $pin 1] < $high} {
            set clear 0
        }
    }
    if {$clear} {
        lappend straps $first $second
    }
}
set pins [lmap pin $pins {if {$pin in $straps} continue; set pin}]

# The risers of the sense nodes, the inverter outputs and pbias keep two free
# slots from every other riser.
proc quiet {net} {
    regexp {^(sn[0-9]|so[0-9]|pbias)} $net
}

# risers between channels, on metal4
set channel_names {}
foreach band $band_names {
    if {![dict exists $shared $band/down]} {
        lappend channel_names $band/down
    }
    lappend channel_names $band/up
}
set nets [dict create]
foreach pin $pins {
    lassign $pin net x y jog side band channel
    dict lappend nets $net [list [expr {$x + $jog}] [lsearch -exact $channel_names $channel]]
}
# the sense nodes, the inverter outputs and pbias take their slots first
set risers {}
set order [concat [lsearch -all -inline -regexp [dict keys $nets] {^(sn[0-9]|so[0-9]|pbias)}] [lsearch -all -inline -not -regexp [dict keys $nets] {^(sn[0-9]|so[0-9]|pbias)}]]
foreach net $order {
    set places [dict get $nets $net]
    set indices [lsort -integer -unique [lmap place $places {lindex $place 1}]]
    set base [lindex [split $net #] 0]
    set spine_index -1
    if {$net ne $base} {
        set spine_index [lsearch -exact $channel_names [spine_of $base]]
        set indices [lsort -integer -unique [concat $indices $spine_index]]
    }
    if {[llength $indices] < 2} continue
    # the riser goes where it adds least track: the median of the channels' ends
    set ends {}
    foreach index $indices {
        set xs {}
        foreach place $places {
            if {[lindex $place 1] == $index} {
                lappend xs [lindex $place 0]
            }
        }
        if {[llength $xs]} {
            lappend ends [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
    set ends [lsort -integer $ends]
    set wanted [expr {([lindex $ends [expr {[llength $ends] / 2 - 1}]] + [lindex $ends [expr {[llength $ends] / 2}]]) / 2 / $pitch_riser}]
    set low [lindex $indices 0]
    set high [lindex $indices end]
    for {set step 0} {1} {incr step} {
        set slot [expr {$wanted + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set free 1
        foreach riser $risers {
            lassign $riser other other_slot other_low other_high
            if {$other_low > $high || $low > $other_high} continue
            set room [expr {[apart $net $other] || [quiet $net] || [quiet $other] ? 3 : 1}]
            if {abs($other_slot - $slot) < $room} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    lappend risers [list $net $slot $low $high]
    set riser_x($net) [expr {$slot * $pitch_riser}]
    foreach index $indices {
        dict lappend nets [expr {$index == $spine_index ? $base : $net}] [list $riser_x($net) $index]
    }
}

# tracks on metal3, one a net in each channel, by the left edge
set extent [um 0.15]
set least [um 0.8]
set space [um 0.3]
proc overlapping {spans left right} {
    set found {}
    foreach span $spans {
        lassign $span net other_left other_right
        if {$other_left < $right + $::space && $left < $other_right + $::space} {
            lappend found $net
        }
    }
    return $found
}

foreach index [lsearch -all $channel_names *] {
    set spans {}
    dict for {net places} $nets {
        set xs {}
        foreach place $places {
            if {[lindex $place 1] == $index} {
                lappend xs [lindex $place 0]
            }
        }
        if {![llength $xs]} continue
        set left [expr {[tcl::mathfunc::min {*}$xs] - $extent}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + $extent, $left + $least)}]
        lappend spans [list $net $left $right]
    }
    # the control lines of the row take the tracks nearest it, then pbias, the
    # sense nodes and the inverter outputs
    set on {}
    set spans [lsort -integer -index 1 $spans]
    set spans [concat [lsearch -all -inline -regexp $spans {^(bn|fenf|fenl) }] \
                   [lsearch -all -inline -regexp $spans {^pbias }] \
                   [lsearch -all -inline -regexp $spans {^so[0-9] }] \
                   [lsearch -all -inline -regexp $spans {^sn[0-9] }] \
                   [lsearch -all -inline -not -regexp $spans {^(bn|fenf|fenl|pbias|so[0-9]|sn[0-9]) }]]
    foreach span $spans {
        lassign $span net left right
        for {set track 0} {1} {incr track} {
            if {$track == [llength $on]} {
                lappend on {}
            }
            if {[llength [overlapping [lindex $on $track] $left $right]]} continue
            set near 0
            if {[lindex $channel_names $index] in $over} break
            foreach side [list [expr {$track - 2}] [expr {$track - 1}] [expr {$track + 1}] [expr {$track + 2}]] {
                if {$side < 0 || $side >= [llength $on]} continue
                foreach other [overlapping [lindex $on $side] $left $right] {
                    if {abs($side - $track) == 1} {
                        incr near [apart $net $other]
                    } elseif {$net in {bn fenf fenl} || $other in {bn fenf fenl}} {
                        incr near
                    }
                }
            }
            if {!$near} break
        }
        lset on $track [linsert [lindex $on $track] end $span]
    }

    # Over the logic, a track whose pins stand mostly in the band above goes
    # higher, which shortens the stubs.
    if {[lindex $channel_names $index] in $over} {
        set keyed {}
        foreach spans $on {
            set sum 0.0
            set count 0
            foreach span $spans {
                foreach pin $pins {
                    if {[lindex $pin 0] eq [lindex $span 0] && [lindex $pin 6] eq [lindex $channel_names $index]} {
                        set sum [expr {$sum + ([lindex $pin 6] eq "[lindex $pin 5]/up" ? 0 : 1)}]
                        incr count
                    }
                }
            }
            lappend keyed [list [expr {$count ? $sum / $count : 0.5}] $spans]
        }
        set on [lmap entry [lsort -real -index 0 $keyed] {lindex $entry 1}]
    }
    set track 0
    foreach spans $on {
        foreach span $spans {
            lassign $span net left right
            set track_of($index,$net) [list $track $left $right]
        }
        incr track
    }
    set tracks($index) [llength $on]
}

# heights, from the bottom
set y 0
foreach band $band_names {
    set down [lsearch -exact $channel_names $band/down]
    set up [lsearch -exact $channel_names $band/up]
    if {$down >= 0} {
        set channel_bottom($down) $y
        incr y [expr {2 * $margin + max(0, $tracks($down) - 1) * $pitch_track}]
    }
    if {![info exists baseline($band)]} {
        set baseline($band) [expr {$y - $row_bottom($band)}]
    }
    incr y [expr {$row_top($band) - $row_bottom($band)}]
    if {"$band/up" ni $over} {
        set channel_bottom($up) $y
        incr y [expr {2 * $margin + max(0, $tracks($up) - 1) * $pitch_track}]
        continue
    }

    # the band above stands on its own baseline, far enough for the tracks
    set above [dict keys [dict filter $shared value $band/up]]
    set above [lindex [split $above /] 0]
    set rise [expr {max($row_top($band) - $row_bottom($above) - [um 0.8] + $gap_over, max(0, $tracks($up) - 1) * $pitch_track)}]
    set channel_bottom($up) [expr {$baseline($band) - $margin}]
    set baseline($above) [expr {$baseline($band) + $rise}]
    set y [expr {$baseline($above) + $row_bottom($above)}]
}

# track y: up channels fill from their row, down channels toward it
proc track_y {index track} {
    if {[string match */up [lindex $::channel_names $index]]} {
        return [expr {$::channel_bottom($index) + $::margin + $track * $::pitch_track}]
    }
    expr {$::channel_bottom($index) + $::margin + ($::tracks($index) - 1 - $track) * $::pitch_track}
}

# drawing
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# metal pads around a cut: wide along the wire, 0.2 um across it
proc pad {layer x y vertical} {
    set half [um 0.1]
    set long [um 0.145]
    if {$layer eq "metal1"} {
        set half [um 0.105]
        set long [um 0.15]
    }
    if {$vertical} {
        rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    } else {
        rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    }
}

proc cut {layer x y} {
    set half [um 0.1]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# devices and taps
foreach band $band_names {
    set base $baseline($band)
    set well {1000000000 0 -1000000000 0}
    foreach item $rows($band) {
        lassign $item name x width bottom top cell orientation item_pins dy
        if {[string match tap:* $cell]} {
            set half [um 0.25]
            set diffusion [expr {[string match p* $band] ? "nsd" : "psd"}]
            set contact [expr {$diffusion eq "nsd" ? "nsc" : "psc"}]
            rect $diffusion [expr {$x - $half}] [expr {$base - $half}] [expr {$x + $half}] [expr {$base + $half}]
            rect $contact [expr {$x - [um 0.08]}] [expr {$base - [um 0.08]}] [expr {$x + [um 0.08]}] [expr {$base + [um 0.08]}]
            rect metal1 [expr {$x - [um 0.1]}] [expr {$base - [um 0.13]}] [expr {$x + [um 0.1]}] [expr {$base + [um 0.13]}]
        } else {
            if {$dy eq ""} {
                set dy 0
            }
            box values $x [expr {$base + $dy}] $x [expr {$base + $dy}]
            getcell $cell $orientation child 0 0 parent $x [expr {$base + $dy}]
            identify [string map {/ _} $name]
        }
        lassign $well left low right high
        set well [list [expr {min($left, $x - $width / 2 - [um 0.6])}] [expr {min($low, $bottom - [um 0.3])}] \
                      [expr {max($right, $x + $width / 2 + [um 0.6])}] [expr {max($high, $top + [um 0.3])}]]
    }
    if {[string match p* $band]} {
        lassign $well left low right high
        rect nwell $left [expr {$base + $low}] $right [expr {$base + $high}]
    }
}

# pins to their tracks
foreach pin $pins {
    lassign $pin net x y jog side band channel
    set index [lsearch -exact $channel_names $channel]
    set y [expr {$baseline($band) + $y}]
    lassign $track_of($index,$net) track
    set track_y [track_y $index $track]
    set via_y $y
    if {$channel in $over} {
    } elseif {$side in {up jog_up}} {
        set via_y [expr {$baseline($band) + $via_up($band)}]
    } elseif {$side in {down jog_down}} {
        set via_y [expr {$baseline($band) + $via_down($band)}]
    }

    # metal1 from the pin to the via, jogged at the pin or at the via
    if {$side in {jog_up jog_down} && $via_y == $y} {
        rect metal1 [expr {$x - [um 0.1]}] [expr {$y - [um 0.105]}] [expr {$x + $jog}] [expr {$y + [um 0.105]}]
        incr x $jog
        pad metal1 $x $via_y 0
    } elseif {$side in {jog_up jog_down}} {
        rect metal1 [expr {$x - [um 0.1]}] [expr {$y - [um 0.1]}] [expr {$x + $jog}] [expr {$y + [um 0.1]}]
        incr x $jog
        set from [expr {$side eq "jog_up" ? $y - [um 0.1] : $y + [um 0.1]}]
        rect metal1 [expr {$x - [um 0.1]}] $from [expr {$x + [um 0.1]}] $via_y
        pad metal1 $x $via_y 1
    } elseif {$side in {up down}} {
        rect metal1 [expr {$x - [um 0.1]}] $y [expr {$x + [um 0.1]}] $via_y
        if {$jog} {
            rect metal1 [expr {$x - [um 0.1]}] [expr {$via_y - [um 0.105]}] [expr {$x + $jog}] [expr {$via_y + [um 0.105]}]
            incr x $jog
            pad metal1 $x $via_y 0
        } else {
            pad metal1 $x $via_y 1
        }
    }

    # a gate already has the generator's via, which a cut of ours would overlap
    if {$side eq "gate_cut"} {
        pad metal1 $x $via_y 1
    }
    if {$side ni {gate_up gate_down}} {
        cut via1 $x $via_y
    }
    pad metal2 $x $via_y 1
    set low [expr {min($via_y, $track_y)}]
    set high [expr {max($via_y, $track_y)}]
    if {$high - $low < [um 0.45]} {
        # too short a stub falls under the least area of metal2, so it grows
        # away from its track
        if {$via_y < $track_y} {
            set low [expr {$high - [um 0.74]}]
        } else {
            set high [expr {$low + [um 0.74]}]
        }
    }
    rect metal2 [expr {$x - [um 0.1]}] $low [expr {$x + [um 0.1]}] $high
    pad metal2 $x $track_y 1
    set crowded 0
    if {[info exists landings($index,$net)]} {
        foreach other $landings($index,$net) {
            set crowded [expr {$crowded || abs($other - $x) < [um 0.42]}]
        }
    }
    lappend landings($index,$net) $x
    if {!$crowded} {
        cut via2 $x $track_y
        pad metal3 $x $track_y 0
    }
}

# stubs of one net that land on its track closer than metal2 may stand apart
# are bridged there
foreach name [array names landings] {
    lassign [split $name ,] index net
    set y [track_y $index [lindex $track_of($name) 0]]
    set xs [lsort -integer $landings($name)]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left < [um 0.61]} {
            rect metal2 [expr {$left - [um 0.1]}] [expr {$y - [um 0.145]}] [expr {$right + [um 0.1]}] [expr {$y + [um 0.145]}]
        }
    }
}

# straps
foreach {first second} $straps {
    lassign $first net x1 y1 jog side band
    lassign $second net x2 y2
    set via_y [expr {$baseline($band) + ($side eq "up" ? $via_up($band) : $via_down($band))}]
    foreach x [list $x1 $x2] y [list $y1 $y2] {
        rect metal1 [expr {$x - [um 0.1]}] [expr {$baseline($band) + $y}] [expr {$x + [um 0.1]}] $via_y
    }
    rect metal1 [expr {min($x1, $x2) - [um 0.1]}] [expr {$via_y - [um 0.105]}] [expr {max($x1, $x2) + [um 0.1]}] [expr {$via_y + [um 0.105]}]
}

# tracks and risers
foreach name [array names track_of] {
    lassign [split $name ,] index net
    lassign $track_of($name) track left right
    set y [track_y $index $track]
    rect metal3 $left [expr {$y - [um 0.1]}] $right [expr {$y + [um 0.1]}]
    lappend track_ys($net) $y
}
dict for {net x} [array get riser_x] {
    set ys $track_ys($net)
    set base [lindex [split $net #] 0]
    if {$net ne $base} {
        set spine_index [lsearch -exact $channel_names [spine_of $base]]
        lappend ys [track_y $spine_index [lindex $track_of($spine_index,$base) 0]]
    }
    set ys [lsort -integer $ys]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    rect metal4 [expr {$x - [um 0.1]}] [expr {$low - [um 0.145]}] [expr {$x + [um 0.1]}] [expr {$high + [um 0.145]}]
    foreach y $ys {
        pad metal3 $x $y 0
        cut via3 $x $y
    }
}

# port labels on metal3
foreach port [dict get $subckts ameread_core ports] {
    set found [lsort [array names track_of *,$port]]
    if {![llength $found]} {
        fail "port $port reaches no device"
    }
    set name [lindex $found 0]
    lassign [split $name ,] index net
    lassign $track_of($name) track left right
    set y [track_y $index $track]
    set x [expr {($left + $right) / 2}]
    box values [expr {$x - [um 0.1]}] [expr {$y - [um 0.1]}] [expr {$x + [um 0.1]}] [expr {$y + [um 0.1]}]
    label $port c metal3
    port make
}

select top cell
puts "ameread_core: [llength $devices] devices, box [box values]"
gds write $env(CORE_GDS)
quit -noprompt
