# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ameread_core.tcl
# writes $env(CORE_GDS), before the rhigh marks are added

set root [file normalize [file join [file dirname [info script]] ..]]

# device sizes, w and l in um, by cell and device
set sizes {
    ameread_sense 0.5  0.13 {xp2 xn5f xn5l}
    ameread_sense 0.7  1    {xp3}
    ameread_sense 0.3  0.13 {xp6}
    ameread_sense 3    1    {xn4f}
    ameread_sense 0.3  12   {xn4l}
    ameread_tref  0.5  0.13 {xp2r? xn5fr? xn5lr?}
    ameread_tref  0.7  1    {xp3r?}
    ameread_tref  3    1    {xn4fr?}
    ameread_tref  0.3  12   {xn4lr?}
    ameread_tref  0.6  0.13 {xp_rdb xp_msb xp_enf xp_enfb? xp_enl xp_enlb? xn_enfb? xn_enlb?}
    ameread_tref  0.3  0.13 {xn_rdb xn_msb xn_enf xn_enl xn_pre}
    ameread_tref  2    0.13 {xp_head}
    ameread_tref  4    0.13 {xn_div}
    ameread_tref  0.5  56   {xr_top}
    ameread_tref  0.5  22   {xr_mid}
    ameread_tref  0.5  23   {xr_bot}
    ameread_ctrl  0.6  0.18 {xpa xpb xplb xpl xpcb xpcs xpff xplf}
    ameread_ctrl  0.3  0.18 {xpc xpz1 xpy1}
    ameread_ctrl  0.4  0.18 {xpe1 xpo1}
    ameread_ctrl  1.5  0.18 {xp1a xp1b}
    ameread_ctrl  0.3  0.13 {xpd1 xpq1 xna xnb xnlb xnl xncb xncs xnf1 xnf2 xnff xnl1 xnl2 xnlf xnz1 xnz2 xny1 xny2}
    ameread_ctrl  0.15 0.13 {xpm xpf1 xpf2 xpl1 xpl2 xpe2 xpo2 xpz2 xpy2 xpd2 xpd3 xpd4 xpq2 xpq3 xpq4 xnc xnm xn3?}
    ameread_ctrl  0.4  0.13 {xne1 xne2 xno1 xno2}
    ameread_ctrl  0.6  0.13 {xnd? xnq?}
    ameread_ctrl  0.5  0.13 {xn2a xn2b}
}

# sensing row, left to right: dummy, inverters and replica units in common centroid, dummy
set columns {dummy 0 1 r1 2 3 r2 r3 4 5 r4 6 7 dummy}

# bands from the bottom, with the unit's devices in each; the logic takes p and nl
set bands {
    r_top {}
    r_mid {}
    r_bot {}
    n5    {n5f n5l}
    n4    {n4f n4l}
    p     {p2 p3 p6}
    nl    {}
}
set unit_sense {p2 xp2 p3 xp3 p6 xp6 n4f xn4f n4l xn4l n5f xn5f n5l xn5l}
set unit_replica {p2 xp2r p3 xp3r n4f xn4fr n4l xn4lr n5f xn5fr n5l xn5lr}
set matched {p3 n4f n4l}

# Each device brings sn and so to the channel between n4 and p: p3 and p6 are
# flipped so that their drains face down, n4f has its gate on top, and n4l is
# turned with its gate along its side.
set forms {p2 normal p3 flipped p6 flipped n4f gate_top n4l turned n5f normal n5l normal}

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
proc generate {model w l {gate bottom}} {
    set key "$model $w $l $gate"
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
        set parameters [dict create w $w l $l nf 1 topc $top botc [expr {!$top}] guard 0 viasrc 0 viadrn 0 viagate 100]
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

# magic's orientations: 90 turns clockwise, v flips top to bottom
proc orient {orientation point} {
    lassign $point x y
    switch $orientation {
        90 {list $y [expr {-$x}]}
        v {list $x [expr {-$y}]}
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
# jogged there) or gate_up or gate_down (the generator's via), and jog_at_pin
# jogs first, at the pin
proc item_mos {name model w l nets form} {
    lassign $nets drain gate source
    set info [generate $model $w $l [expr {$form eq "gate_top" ? "top" : "bottom"}]]
    set orientation [dict get {normal 0 flipped v gate_top 0 turned 90} $form]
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
        gate_top {
            # the drain steps out before it rises past the gate's contact
            set pins [list [list $drain {*}$at(D) [um -0.45] jog_at_pin] [list $source {*}$at(S) 0 down] [list $gate {*}$at(G) 0 gate_up]]
            incr x1 [um -0.55]
        }
        turned {
            lassign $at(G) x y
            set pins [list [list $drain {*}$at(D) [um 0.4] up] [list $source {*}$at(S) 0 down] [list $gate $x [expr {$y + [um [expr {$l / 2.0 - 0.6}]]}] 0 gate_up]]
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

proc item_tap {name net} {
    set half [um 0.25]
    list $name $half [expr {2 * $half}] -$half $half tap:$net 0 [list [list $net 0 0 0 up]]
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
            } else {
                lappend items [device_item xsense$column/[dict get $unit_sense $role] $form]
            }
        }
        dict set unit $band $items
    }
    lappend units $unit
}

# column pitch from the widest band
set column_pitch 0
foreach unit $units {
    dict for {band items} $unit {
        set width 0
        foreach item $items {
            incr width [expr {[lindex $item 2] + $gap_device}]
        }
        set column_pitch [expr {max($column_pitch, $width)}]
    }
}

# taps at both ends and in the middle of the sensing row
set x_start [um 1]
set half_row [expr {[llength $units] / 2}]
set tap_room [um 1.5]
set x_units [expr {$x_start + $tap_room}]
set x_array_end [expr {$x_units + [llength $units] * $column_pitch + $tap_room + [um 0.5]}]
foreach {band roles} $bands {
    if {![llength $roles]} continue
    place $band [item_tap tap_${band}_left [tap_for $band]] $x_start
    place $band [item_tap tap_${band}_middle [tap_for $band]] [expr {$x_units + $half_row * $column_pitch + [um 0.25]}]
    place $band [item_tap tap_${band}_right [tap_for $band]] $x_array_end
}
set index 0
foreach unit $units {
    set x [expr {$x_units + $index * $column_pitch + ($index >= $half_row ? $tap_room : 0)}]
    dict for {band items} $unit {
        set at $x
        foreach item $items {
            set at [place $band $item $at]
        }
    }
    incr index
}
incr x_array_end [expr {$tap_room + [um 1]}]

# charge controller and trip reference logic to the right, each nmos above the
# pmos next to it in the netlist, and the trip reference's logic first, nearest
# the replica units that it drives; the bit line clamps in n5 below them
set x_logic [expr {$x_array_end + [um 3]}]
foreach band {p nl n5} {
    set cursor($band) [place $band [item_tap tap_${band}_logic [tap_for $band]] $x_logic]
    set last($band) $x_logic
    set tapped($band) $cursor($band)
}
set logic [concat [lsearch -all -inline [dict keys $by_path] xtref/*] [lsearch -all -inline -not [dict keys $by_path] xtref/*]]
foreach path $logic {
    lassign [dict get $by_path $path] path cell local model nets
    if {$model eq "rhigh"} {
        place [string range $local 1 end] [device_item $path turned] [um 1]
        continue
    }
    set band [expr {$model eq "sg13_lv_pmos" ? "p" : "nl"}]
    set other [expr {$band eq "p" ? "nl" : "p"}]
    if {[string match xn3? $local]} {
        set band n5
        set other n5
    }
    if {$cursor($band) - $tapped($band) > $tap_every} {
        set cursor($band) [place $band [item_tap tap_${band}_$cursor($band) [tap_for $band]] $cursor($band)]
        set tapped($band) $cursor($band)
    }
    set last($band) [expr {max($cursor($band), $last($other))}]
    set cursor($band) [place $band [device_item $path normal] $last($band)]
}
foreach band {p nl n5} {
    place $band [item_tap tap_${band}_end [tap_for $band]] $cursor($band)
}
if {[dict size $by_path]} {
    fail "devices not placed: [dict keys $by_path]"
}

# pins in channels: each band has a channel below it and one above it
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
            set channel [expr {$side in {down gate_down} ? "$band/down" : "$band/up"}]
            lappend pins [list $net [expr {$x + $px}] $py $jog $side $band $channel]
        }
    }
}

# A sense node keeps its riser two free slots and its track one free track from
# any inverter output, because their coupling is multiplied by the inverter's
# gain as the output falls.
proc apart {net other} {
    foreach {one two} {sn* so* so* sn*} {
        if {[string match $one $net] && [string match $two $other]} {
            return 1
        }
    }
    return 0
}

# risers between channels, on metal4
set channel_names {}
foreach band $band_names {
    lappend channel_names $band/down $band/up
}
set nets [dict create]
foreach pin $pins {
    lassign $pin net x y jog side band channel
    dict lappend nets $net [list [expr {$x + $jog}] [lsearch -exact $channel_names $channel]]
}
set risers {}
dict for {net places} $nets {
    set indices [lsort -integer -unique [lmap place $places {lindex $place 1}]]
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
        lappend ends [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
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
            if {abs($other_slot - $slot) < ([apart $net $other] ? 3 : 1)} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    lappend risers [list $net $slot $low $high]
    set riser_x($net) [expr {$slot * $pitch_riser}]
    foreach index $indices {
        dict lappend nets $net [list $riser_x($net) $index]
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
    set on {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net left right
        for {set track 0} {1} {incr track} {
            if {$track == [llength $on]} {
                lappend on {}
            }
            if {[llength [overlapping [lindex $on $track] $left $right]]} continue
            set near 0
            foreach side [list [expr {$track - 1}] [expr {$track + 1}]] {
                if {$side < 0 || $side >= [llength $on]} continue
                foreach other [overlapping [lindex $on $side] $left $right] {
                    incr near [apart $net $other]
                }
            }
            if {!$near} break
        }
        lset on $track [linsert [lindex $on $track] end $span]
        set track_of($index,$net) [list $track $left $right]
    }
    set tracks($index) [llength $on]
}

# heights, from the bottom
set y 0
foreach band $band_names {
    set down [lsearch -exact $channel_names $band/down]
    set up [lsearch -exact $channel_names $band/up]
    set channel_bottom($down) $y
    incr y [expr {2 * $margin + max(0, $tracks($down) - 1) * $pitch_track}]
    set baseline($band) [expr {$y - $row_bottom($band)}]
    incr y [expr {$row_top($band) - $row_bottom($band)}]
    set channel_bottom($up) $y
    incr y [expr {2 * $margin + max(0, $tracks($up) - 1) * $pitch_track}]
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
        lassign $item name x width bottom top cell orientation item_pins
        if {[string match tap:* $cell]} {
            set half [um 0.25]
            set diffusion [expr {[string match p* $band] ? "nsd" : "psd"}]
            set contact [expr {$diffusion eq "nsd" ? "nsc" : "psc"}]
            rect $diffusion [expr {$x - $half}] [expr {$base - $half}] [expr {$x + $half}] [expr {$base + $half}]
            rect $contact [expr {$x - [um 0.08]}] [expr {$base - [um 0.08]}] [expr {$x + [um 0.08]}] [expr {$base + [um 0.08]}]
            rect metal1 [expr {$x - [um 0.1]}] [expr {$base - [um 0.13]}] [expr {$x + [um 0.1]}] [expr {$base + [um 0.13]}]
        } else {
            box values $x $base $x $base
            getcell $cell $orientation child 0 0 parent $x $base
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
    if {$side in {up jog_at_pin}} {
        set via_y [expr {$baseline($band) + $via_up($band)}]
    } elseif {$side eq "down"} {
        set via_y [expr {$baseline($band) + $via_down($band)}]
    }

    # metal1 from the pin to the via, jogged at the pin or at the via
    if {$side eq "jog_at_pin"} {
        rect metal1 [expr {$x - [um 0.1]}] [expr {$y - [um 0.1]}] [expr {$x + $jog}] [expr {$y + [um 0.1]}]
        incr x $jog
        rect metal1 [expr {$x - [um 0.1]}] [expr {$y - [um 0.1]}] [expr {$x + [um 0.1]}] $via_y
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
    if {$side ni {gate_up gate_down}} {
        cut via1 $x $via_y
    }
    pad metal2 $x $via_y 1
    rect metal2 [expr {$x - [um 0.1]}] $via_y [expr {$x + [um 0.1]}] $track_y
    pad metal2 $x $track_y 1
    cut via2 $x $track_y
    pad metal3 $x $track_y 0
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
    set ys [lsort -integer $track_ys($net)]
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
