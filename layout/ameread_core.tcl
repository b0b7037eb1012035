set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# lengths are in um; magic's internal unit is 5 nm
proc u {value} { expr {int(round($value * 200.0))} }

# netlist: every device with its nets and the generator parameters that the schematic gives
proc read_cells {paths} {
    set cells [dict create]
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
                    set cell [lindex $words 1]
                    dict set cells $cell ports [lrange $words 2 end]
                    dict set cells $cell elements {}
                }
                .ends* {}
                x* {
                    set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
                    set parameters {}
                    foreach pair [lsearch -all -inline [lrange $words 1 end] *=*] {
                        lassign [split $pair =] key value
                        set value [string map {u e-6} $value]
                        if {$key in {w l}} {
                            set value [expr {round($value * 1e9) / 1000.0}]
                        }
                        dict set parameters [dict get {w w l l ng nf} $key] $value
                    }
                    dict with cells $cell {
                        lappend elements [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
                    }
                }
                default {fail "$path: unexpected line '$line'"}
            }
        }
    }
    return $cells
}

proc flatten {cells cell prefix nets} {
    set ports [dict get $cells $cell ports]
    foreach element [dict get $cells $cell elements] {
        lassign $element instance nodes model parameters
        set mapped {}
        foreach node $nodes {
            set index [lsearch -exact $ports $node]
            lappend mapped [expr {$index >= 0 ? [lindex $nets $index] : "$prefix$node"}]
        }
        if {[dict exists $cells $model]} {
            flatten $cells $model "$prefix$instance/" $mapped
        } elseif {$model in {sg13_lv_nmos sg13_lv_pmos rhigh}} {
            dict set ::devices $prefix$instance [list $model [lrange $mapped 0 2] $parameters]
        } else {
            fail "$cell/$instance: no subcircuit or device $model"
        }
    }
}

set cells [read_cells [lmap cell {core ctrl tref sense} {file join $root cells/ameread_$cell.sp}]]
set devices [dict create]
flatten $cells ameread_core "" [dict get $cells ameread_core ports]
load ameread_core
units internal

# generated cells
# A bar contact breaks CntB.h1, and the generator's vias on a small device's
# source and drain sit too close to its gate via (M2.b), so the sources and
# drains take vias of ours.
proc generate {model parameters gate gate_via} {
    set key [list $model $parameters $gate $gate_via]
    if {[info exists ::generated($key)]} {
        return $::generated($key)
    }
    if {$model eq "rhigh"} {
        set parameters [dict merge $parameters {bar 0 guard 0 vias 0}]
        set labels {R1 R2}
    } else {
        set top [expr {$gate eq "top"}]
        set parameters [dict merge {nf 1} $parameters [list topc $top botc [expr {!$top}] guard 0 viasrc 0 viadrn 0 viagate $gate_via]]
        if {$gate eq "side"} {
            dict set parameters polycov 10
        }
        set labels {D S G}
    }
    set parameters [sg13g2::${model}_check [dict merge [sg13g2::${model}_defaults] $parameters]]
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
    set info [dict create cell $name box [lmap value [box values] {expr {$value / 200.0}}]]
    foreach label $labels {
        findlabel $label
        dict set info $label [lmap value [lrange [box values] 0 1] {expr {$value / 200.0}}]
    }
    load ameread_core
    set ::generated($key) $info
    return $info
}

# magic's orientations: 90 turns clockwise, h flips left to right
proc orient {orientation point} {
    lassign $point x y
    switch $orientation {
        90 {list $y [expr {-$x}]}
        h {list [expr {-$x}] $y}
        default {list $x $y}
    }
}

# A form is the side of the gate contact (down, up, or turned to run along
# the left side), then h to swap source and drain, and bare for a gate
# contact without the generator's via.
proc shape {model parameters form} {
    set side [lindex $form 0]
    set gate [dict get {down bottom up top turned side {} {}} $side]
    set info [generate $model $parameters $gate [expr {$side eq "turned" || "bare" in $form ? 0 : 100}]]
    set orientation [expr {$side eq "turned" ? 90 : ("h" in $form ? "h" : 0)}]
    lassign [dict get $info box] x1 y1 x2 y2
    lassign [orient $orientation [list $x1 $y1]] xa ya
    lassign [orient $orientation [list $x2 $y2]] xb yb
    set box [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
    set result [dict create cell [dict get $info cell] orientation $orientation box $box]
    foreach label {D S G R1 R2} {
        if {[dict exists $info $label]} {
            dict set result $label [orient $orientation [dict get $info $label]]
        }
    }

    # The diffusion lies 0.37 um from the gate contact's edge. The contacts
    # of a narrow device stand only 0.185 um from it, so wires leave them
    # from a point 0.03 um further away.
    if {$side in {down up}} {
        foreach key {D S} {
            lassign [dict get $result $key] px py
            dict set result $key [list $px [expr {$py + ($side eq "down" ? 0.03 : -0.03)}]]
        }
        set width [expr {max([dict get $parameters w], 0.3)}]
        set near [expr {$side eq "down" ? $y1 + 0.37 : $y2 - 0.37 - $width}]
        dict set result active [list $near [expr {$near + $width}]]
    }
    return $result
}

proc shape_of {path form} {
    lassign [dict get $::devices $path] model nets parameters
    shape $model $parameters $form
}

proc width_of {shape} {
    lassign [dict get $shape box] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# a device of the schematic, placed with its origin at x y; returns its
# terminals in place
proc put {path form x y} {
    if {![dict exists $::devices $path]} {
        fail "no device $path"
    }
    if {[info exists ::placed($path)]} {
        fail "$path placed twice"
    }
    lassign [dict get $::devices $path] model nets parameters
    set ::placed($path) $nets
    put_shape [string map {/ _} $path] [shape $model $parameters $form] $x $y
}

proc put_shape {name shape x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell [dict get $shape cell] [dict get $shape orientation] child 0 0 parent [u $x] [u $y]
    identify $name
    set placed [dict create]
    foreach key {D S G R1 R2} {
        if {[dict exists $shape $key]} {
            lassign [dict get $shape $key] px py
            dict set placed $key [list [expr {$x + $px}] [expr {$y + $py}]]
        }
    }
    lassign [dict get $shape box] x1 y1 x2 y2
    dict set placed box [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    if {[dict exists $shape active]} {
        lassign [dict get $shape active] low high
        dict set placed active [list [expr {$y + $low}] [expr {$y + $high}]]
    }
    return $placed
}

proc size {path} {
    lindex [dict get $::devices $path] 2
}

proc net_of {path terminal} {
    lindex [dict get $::devices $path] 1 [dict get {D 0 G 1 S 2} $terminal]
}

# drawing
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    erase $layer
}

# a wire of width 0.2 from x1 y1 to x2 y2, both ends covered
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# a cut with its pads, long along the wire
proc via {cut x y {vertical 1}} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3} $cut]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4} $cut]
    foreach layer [list $below $above] {
        set half [expr {$layer eq "metal1" ? 0.105 : 0.1}]
        set long [expr {$layer eq "metal1" ? 0.15 : 0.145}]
        if {$vertical} {
            rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
        } else {
            rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
        }
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked cuts; the metals between them take their least area
proc stack {from to x y} {
    set cuts {via1 via2 via3}
    set used [lrange $cuts [lsearch $cuts $from] [lsearch $cuts $to]]
    foreach cut $used {
        via $cut $x $y
    }
    foreach cut [lrange $used 1 end] {
        set layer [dict get {via2 metal2 via3 metal3} $cut]
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# substrate and well ties
proc tie {kind x y} {
    lassign [dict get {n {nsd nsc} p {psd psc}} $kind] diffusion contact
    rect $diffusion [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $contact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# sensing row, left to right: ties, a dummy, the eight inverters and the four
# replica units in common centroid, ties between the halves, a dummy, ties
set row {ties dummy 0 1 r1 2 3 r2 ties r3 4 5 r4 6 7 dummy ties}
set sense {p2 xp2 p3 xp3 p6 xp6 n4f xn4f n4l xn4l n5f xn5f n5l xn5l}
set replica {p2 xp2r p3 xp3r n4f xn4fr n4l xn4lr n5f xn5fr n5l xn5lr puf xp_puf pul xp_pul}
set forms {p2 {down h bare} p3 {down h} p6 up n4f {up h bare} n4l turned n5f down n5l down puf up pul up}

proc member {column role} {
    if {[string match r* $column]} {
        return xtref/[dict get $::replica $role][string range $column 1 end]
    }
    return xsense$column/[dict get $::sense $role]
}

# each role takes the larger of its inverter and replica shapes
foreach role [dict keys $forms] {
    set wide {}
    foreach column {0 r1} {
        if {$role in {p6 puf pul} && $column ne [expr {$role eq "p6" ? 0 : "r1"}]} continue
        set candidate [shape_of [member $column $role] [dict get $forms $role]]
        if {$wide eq "" || [width_of $candidate] > [width_of $wide]} {
            set wide $candidate
        }
    }
    set unit($role) $wide
}
proc half {role} { expr {[width_of $::unit($role)] / 2} }
proc rel {role key {index 0}} { lindex [dict get $::unit($role) $key] $index }

# columns in the unit, from its left edge; a pmos box carries 0.31 um of well
set at(n4f) [expr {0.35 + [half n4f]}]
set at(p2) $at(n4f)
set at(n4l) [expr {$at(n4f) + [half n4f] + 0.4 + [half n4l]}]
set at(p3) [expr {$at(p2) + [half p2] + [half p3] - 0.32}]
set at(p6) [expr {$at(p3) + [half p3] + [half p6] - 0.32}]
set foot(f) [expr {$at(n4f) + [rel n4f S]}]
set foot(l) [expr {$at(n4l) + [rel n4l S]}]
set at(n5f) [expr {$foot(f) + 0.45 - [rel n5f D]}]
set at(n5l) [expr {$foot(l) + 0.45 - [rel n5l D]}]
set at(puf) $at(n5f)
set at(pul) $at(n5l)
set drain_x [expr {$at(p6) + [rel p6 D]}]
if {$at(n5f) + [half n5f] + 0.3 > $at(n5l) - [half n5l]} {
    fail "the footers overlap"
}
set pitch [expr {0.35 + max($at(p6) + [half p6] - 0.31, $at(n4l) + [half n4l], $at(n5l) + [half n5l], $at(pul) + [half pul] - 0.31)}]

# Heights. The pbias stripe has seven metal3 lines at a 0.5 um pitch:
# vcc, tapl, vcc, tapf, vcc, pbias, vcc from the bottom, between a metal2
# and a metal4 sheet of vcc.
set line(tapl) 0.5
set line(tapf) 1.5
set line(pbias) 2.5
set sheet {-0.25 3.25}

proc centre {role} {
    lassign [dict get $::unit($role) active] low high
    expr {($low + $high) / 2}
}
set y_p 0
foreach role {p2 p3} {
    set y_p [expr {max($y_p, 3.6 + [centre $role] - [rel $role box 1])}]
}
foreach role {p2 p3 p6} {
    set base($role) [expr {$y_p - [centre $role]}]
}
set y(bn) 0
foreach role {p2 p3 p6} {
    set y(bn) [expr {max($y(bn), $base($role) + [rel $role box 3] + 0.35)}]
}
set y(rep) [expr {$y(bn) + 1.6}]

set base(n4f) [expr {-0.55 - [rel n4f box 3]}]
set y(so) [expr {$base(n4f) + [rel n4f active 1] - 0.22}]
set base(n4l) [expr {$y(so) - [rel n4l D 1]}]
set y(vss) [expr {$base(n4l) + [rel n4l box 1] - 0.5}]
foreach role {n5f n5l} {
    set base($role) [expr {$y(vss) - 0.55 - [rel $role active 1]}]
}
set y(fenf) [expr {min($base(n5f) + [rel n5f box 1], $base(n5l) + [rel n5l box 1]) - 0.35}]
set y(fenl) [expr {$y(fenf) - 1.0}]
foreach role {puf pul} {
    set base($role) [expr {$y(fenl) - 0.4 - [rel $role box 3]}]
}
set y(pu) [expr {min($base(puf) + [rel puf active 0], $base(pul) + [rel pul active 0]) - 0.45}]
set y(vccb) [expr {$y(pu) - 0.6}]

# one unit of the row; returns what its neighbours need
proc place_unit {column x} {
    global at base y line forms
    set kind [expr {[string match r* $column] ? "replica" : "sense"}]
    set roles [dict keys [expr {$kind eq "replica" ? $::replica : $::sense}]]
    foreach role $roles {
        set t($role) [put [member $column $role] [dict get $forms $role] [expr {$x + $at($role)}] $base($role)]
    }
    set cf [expr {$x + $at(n4f)}]
    set c3 [expr {$x + $at(p3)}]
    set drain [expr {$x + $::drain_x}]
    lassign [dict get $t(p2) D] - y_p

    # mid, and the drain line: so of an inverter, pbias of a replica unit
    set y_p [expr {$y_p - 0.05}]
    wire metal1 [lindex [dict get $t(p2) D] 0] $y_p [lindex [dict get $t(p3) S] 0] $y_p
    wire metal1 [lindex [dict get $t(p3) D] 0] $y_p $drain $y_p
    wire metal1 $drain $y_p $drain $y(so)
    wire metal1 $drain $y(so) [lindex [dict get $t(n4f) D] 0] $y(so)

    # p3's gate to the pbias line
    lassign [dict get $t(p3) G] gx gy
    wire metal2 $gx $gy $gx $line(pbias)
    via via2 $gx $line(pbias)

    # the gate line: sn, or tapf and tapl in a replica unit
    lassign [dict get $t(n4f) G] - y_gate
    wire metal1 $cf [lindex [dict get $t(p2) G] 1] $cf $y_gate
    lassign [dict get $t(n4l) G] bar_x bar_y
    if {$kind eq "sense"} {
        via via1 $cf $y_gate
        set top $y_gate
    } else {
        stack via1 via2 $cf $line(tapf)
        rect metal2 [expr {$cf - 0.2}] [expr {$line(tapf) - 0.2}] [expr {$cf + 0.2}] [expr {$line(tapf) + 0.2}]
        stack via1 via2 $drain $line(pbias)
        rect metal2 [expr {$drain - 0.2}] [expr {$line(pbias) - 0.2}] [expr {$drain + 0.2}] [expr {$line(pbias) + 0.2}]
        via via2 $cf $line(tapl)
        set top $line(tapl)
    }
    wire metal2 $cf $top $cf $bar_y
    wire metal2 $cf $bar_y $bar_x $bar_y
    via via1 $bar_x $bar_y 0

    # supplies of the pull-ups, rep for a replica unit
    lassign [dict get $t(p2) S] sx sy
    via via1 $sx $sy
    if {$kind eq "sense"} {
        wire metal2 $sx $sy $sx [lindex $::sheet 1]
        lassign [dict get $t(p6) S] sx sy
        wire metal1 $sx [expr {$sy - 0.08}] $sx [expr {$sy - 0.4}] 0.26
        via via1 $sx [expr {$sy - 0.4}]
        wire metal2 $sx [expr {$sy - 0.4}] $sx [lindex $::sheet 1]
        lassign [dict get $t(p6) G] gx gy
        wire metal2 $gx $gy $gx $y(bn)
        via via2 $gx $y(bn)
    } else {
        wire metal2 $sx $sy $sx $y(rep)
        via via2 $sx $y(rep) 0
    }

    # feet, footers and the feet's pull-ups
    foreach branch {f l} {
        lassign [dict get $t(n4$branch) S] fx fy
        set last n5$branch
        if {$kind eq "replica"} {
            set last pu$branch
        }
        wire metal1 $fx $fy $fx [lindex [dict get $t($last) D] 1]
        foreach role [list n5$branch pu$branch] {
            if {![info exists t($role)]} continue
            lassign [dict get $t($role) D] dx jog_y
            wire metal1 $fx $jog_y $dx $jog_y
            lassign [dict get $t($role) G] gx gy
            wire metal2 $gx $gy $gx $y([dict get {f fenf l fenl} $branch])
            via via2 $gx $y([dict get {f fenf l fenl} $branch]) 0
            lassign [dict get $t($role) S] sx sy
            if {$role eq "n5$branch"} {
                wire metal1 $sx $sy $sx $y(vss)
                via via1 $sx $y(vss)
            } else {
                wire metal1 $sx $sy $sx $y(pu)
            }
        }
    }

    return [array get t]
}

# holes in the metal2 sheet around a unit's own metal2
proc unit_holes {column x} {
    set c3 [expr {$x + $::at(p3)}]
    set holes [list [list [expr {$c3 - 0.34}] [expr {$::line(pbias) - 0.385}] [expr {$c3 + 0.34}] [lindex $::sheet 1]]]
    if {[string match r* $column]} {
        set cf [expr {$x + $::at(n4f)}]
        set drain [expr {$x + $::drain_x}]
        lappend holes [list [expr {$cf - 0.44}] [lindex $::sheet 0] [expr {$cf + 0.44}] [expr {$::line(tapf) + 0.44}]]
        lappend holes [list [expr {$drain - 0.44}] [expr {$::line(pbias) - 0.44}] [expr {$drain + 0.44}] [expr {$::line(pbias) + 0.44}]]
    }
    return $holes
}

# A dummy holds P3 on vcc and N4f and N4l on vss, which LVS drops.
proc place_dummy {name x} {
    global at base y
    set p3 [put_shape ${name}_p3 $::unit(p3) [expr {$x + $at(p3)}] $base(p3)]
    foreach key {S D} {
        via via1 {*}[dict get $p3 $key]
    }
    lassign [dict get $p3 S] sx sy
    lassign [dict get $p3 D] dx
    rect metal2 [expr {min($sx, $dx) - 0.1}] [lindex $::sheet 1] [expr {max($sx, $dx) + 0.1}] [expr {$sy + 0.145}]
    set n4f [put_shape ${name}_n4f $::unit(n4f) [expr {$x + $at(n4f)}] $base(n4f)]
    set n4l [put_shape ${name}_n4l $::unit(n4l) [expr {$x + $at(n4l)}] $base(n4l)]
    lassign [dict get $n4f active] low high
    set spine [expr {$x + 0.1}]
    set bar [expr {$low - 0.3}]
    lassign [dict get $n4f G] gx gy
    lassign [dict get $n4f D] dx
    rect metal1 [expr {$gx - 0.1}] [expr {$high - 0.3}] [expr {$dx + 0.1}] [expr {$gy + 0.1}]
    foreach key {S D} {
        lassign [dict get $n4f $key] px py
        wire metal1 $px $py $px $bar
    }
    wire metal1 $spine $bar $dx $bar
    wire metal1 [lindex [dict get $n4l D] 0] $y(so) $dx $y(so)
    lassign [dict get $n4l G] bx by
    wire metal1 $spine $by $bx $by
    lassign [dict get $n4l S] sx sy
    wire metal1 $sx $sy $sx $y(vss)
    via via1 $sx $y(vss)
    wire metal1 $spine $bar $spine $y(vss)
    via via1 $spine $y(vss)
}

# well and substrate ties of every band, with their supplies
set ties_width 1.2
proc place_ties {x} {
    global y
    set x [expr {$x + $::ties_width / 2}]
    tie n $x $::y_p
    via via1 $x $::y_p
    wire metal2 $x $::y_p $x [lindex $::sheet 1]
    tie p $x $::base(n4l)
    tie p $x [expr {$y(vss) - 0.9}]
    wire metal1 $x $::base(n4l) $x [expr {$y(vss) - 0.9}]
    via via1 $x $y(vss)
    tie n $x $y(vccb)
}

# Left end: the divider's foot switch, then the three resistors hanging from
# just under the stripe. tapl joins the tops of r_top and r_mid, tapf their
# feet of r_mid and r_bot and rises to its line between r_mid and r_top.
set divider_top -0.55
set left(n_div) [shape_of xtref/xn_div {up h}]
set x_div [expr {0.6 + [width_of $left(n_div)] / 2}]
set div [put xtref/xn_div {up h} $x_div [expr {$divider_top - [lindex [dict get $left(n_div) box] 3]}]]
set x [expr {$x_div + [width_of $left(n_div)] / 2 + 0.6}]
foreach name {r_bot r_mid r_top} {
    set shape [shape_of xtref/x$name {}]
    set x [expr {$x + [width_of $shape] / 2}]
    set r($name) [put xtref/x$name {} $x [expr {$divider_top - [lindex [dict get $shape box] 3]}]]
    set x [expr {$x + [width_of $shape] / 2 + ($name eq "r_mid" ? 1.4 : 1.0)}]
}
set x_tapf [expr {[lindex [dict get $r(r_mid) box] 2] + 0.7}]
set x_tapl [lindex [dict get $r(r_top) R1] 0]
set x_rd [lindex [dict get $div G] 0]

# the row itself
set holes [list \
    [list [expr {$x_tapl - 0.34}] [lindex $sheet 0] [expr {$x_tapl + 0.34}] [expr {$line(tapl) + 0.385}]] \
    [list [expr {$x_tapf - 0.34}] [lindex $sheet 0] [expr {$x_tapf + 0.34}] [expr {$line(tapf) + 0.385}]]]
set columns {}
foreach column $row {
    lappend columns $column $x
    if {$column ni {ties dummy}} {
        lappend holes {*}[unit_holes $column $x]
    }
    set x [expr {$x + ($column eq "ties" ? $ties_width : $pitch)}]
}

# Right end: the replica's head, the pbias preset and the feet's pull-up
# supply, all switched by rdb from the right.
set end(head) [shape_of xtref/xp_head {down bare}]
set end(preset) [shape_of xtref/xn_pre {down bare}]
set end(pu) [shape_of xtref/xp_pu {up bare}]
set x_end [expr {$x + 0.4 + [width_of $end(head)] / 2 - 0.31}]
set head [put xtref/xp_head {down bare} $x_end [expr {3.6 - [lindex [dict get $end(head) box] 1]}]]
set preset [put xtref/xn_pre {down bare} $x_end [expr {-0.55 - [lindex [dict get $end(preset) box] 3]}]]
set supply [put xtref/xp_pu {up bare} $x_end $base(puf)]
lassign [dict get $preset D] x_preset
lappend holes [list [expr {$x_preset - 0.44}] [expr {$line(pbias) - 0.44}] [expr {$x_preset + 0.44}] [expr {$line(pbias) + 0.44}]]
set x_stripe_end [expr {$x_end + [width_of $end(head)] / 2}]
set x_rdb [expr {$x_stripe_end + 0.6}]
set x_stripe_start [expr {$x_tapf - 0.9}]

# the stripe
foreach layer {metal2 metal4} {
    rect $layer $x_stripe_start [lindex $sheet 0] $x_stripe_end [lindex $sheet 1]
}
foreach hole $holes {
    clear metal2 {*}$hole
}
foreach level {0 1 2 3} {
    wire metal3 $x_stripe_start $level $x_stripe_end $level
}
set last_replica [expr {[lindex $columns [expr {[lsearch $columns r4] + 1}]] + $at(n4f)}]
set first_sense [expr {[lindex $columns [expr {[lsearch $columns 0] + 1}]] + $at(p3)}]
foreach {net from to} [list tapl [expr {$x_tapl - 0.3}] [expr {$last_replica + 0.3}] \
                           tapf [expr {$x_tapf - 0.3}] [expr {$last_replica + 0.3}] \
                           pbias [expr {$first_sense - 0.3}] [expr {$x_preset + 0.3}]] {
    wire metal3 $from $line($net) $to $line($net)
    foreach cap [list [expr {$from - 0.5}] [expr {$to + 0.5}]] {
        rect metal3 [expr {$cap - 0.1}] [expr {$line($net) - 0.5}] [expr {$cap + 0.1}] [expr {$line($net) + 0.5}]
    }
}
set joins [list [expr {$x_stripe_start + 0.2}] [expr {$x_stripe_end - 0.2}]]
foreach {column x} $columns {
    lappend joins [expr {$x + 0.1}]
}
foreach x $joins {
    foreach level {0 1 2 3} {
        via via2 $x $level 0
        via via3 $x $level 0
    }
}

# left end wiring
lassign [dict get $r(r_top) R1] - level
wire metal1 [lindex [dict get $r(r_mid) R1] 0] $level $x_tapl $level
via via1 $x_tapl $level
wire metal2 $x_tapl $level $x_tapl $line(tapl)
via via2 $x_tapl $line(tapl)
lassign [dict get $r(r_mid) R2] mx my
lassign [dict get $r(r_bot) R2] bx by
set level [expr {min($my, $by) - 0.4}]
wire metal1 $bx $by $bx $level
wire metal1 $mx $my $mx $level
wire metal1 $bx $level $x_tapf $level
via via1 $x_tapf $level
wire metal2 $x_tapf $level $x_tapf $line(tapf)
via via2 $x_tapf $line(tapf)
lassign [dict get $r(r_bot) R1] fx fy
lassign [dict get $div D] dx
wire metal1 $fx $fy $fx -1.2
wire metal1 $fx -1.2 $dx -1.2
lassign [dict get $div S] sx
via via1 $sx $y(vss)
lassign [dict get $r(r_top) R2] vx vy
rect metal1 [expr {$vx - 0.3}] [expr {$vy - 0.15}] [expr {$vx + 0.3}] [expr {$vy + 0.15}]
pin vcg metal1 $vx $vy

# Shields between neighbouring units: vcc on metal1 down to the stripe,
# vss on metal1 and metal2 from under the stripe to the vss rail.
foreach {column x} [concat $columns [list end [expr {$x_end - 0.4 - [width_of $end(head)] / 2 + 0.31}]]] {
    set x [expr {$x + 0.05}]
    wire metal1 $x [expr {$y(bn) - 0.3}] $x [lindex $sheet 0]
    via via1 $x [expr {[lindex $sheet 0] + 0.3}]
    foreach layer {metal1 metal2} {
        wire $layer $x [expr {[lindex $sheet 0] - 0.45}] $x $y(vss)
    }
    via via1 $x $y(vss)
}

# the units
foreach {column x} $columns {
    switch -glob $column {
        ties {place_ties $x}
        dummy {place_dummy dummy[expr {$x > $x_end / 2}] $x}
        default {place_unit $column $x}
    }
}

# right end wiring
lassign [dict get $head D] hx hy
wire metal1 $hx $hy $hx $y(rep) 0.26
stack via1 via2 $hx $y(rep)
lassign [dict get $head S] sx sy
via via1 $sx $sy
wire metal2 $sx $sy $sx [lindex $sheet 1]
lassign [dict get $preset D] px py
wire metal1 $px $py $px $line(pbias)
stack via1 via2 $px $line(pbias)
rect metal2 [expr {$px - 0.2}] [expr {$line(pbias) - 0.2}] [expr {$px + 0.2}] [expr {$line(pbias) + 0.2}]
lassign [dict get $preset S] sx sy
wire metal1 $sx $sy [expr {$sx + 0.45}] $sy 0.21
via via1 [expr {$sx + 0.45}] $sy 0
wire metal2 [expr {$sx + 0.45}] $sy [expr {$sx + 0.45}] $y(vss)
lassign [dict get $supply D] dx dy
wire metal1 $dx $dy $dx $y(pu)
lassign [dict get $supply S] sx sy
wire metal1 $sx $sy [expr {$sx + 0.45}] $sy 0.21
via via1 [expr {$sx + 0.45}] $sy 0
wire metal2 [expr {$sx + 0.45}] $sy [expr {$sx + 0.45}] $y(vccb)
via via1 [expr {$sx + 0.45}] $y(vccb)
foreach device [list $head $preset $supply] {
    lassign [dict get $device G] gx gy
    wire metal1 $gx $gy $x_rdb $gy
    stack via1 via3 $x_rdb $gy
    lappend rdb_taps $gy
}

# rails and buses along the row
set x_row_start [lindex $columns 1]
set x_fenl [expr {$x_rdb + 1.2}]
set x_fenf [expr {$x_fenl + 1.2}]
set x_vss [expr {$x_fenf + 1.2}]
set x_vcc [expr {$x_vss + 1.2}]
rect metal2 [expr {$x_div - 0.6}] [expr {$y(vss) - 0.2}] $x_vss [expr {$y(vss) + 0.2}]
proc column_x {name} {
    lindex $::columns [expr {[lsearch $::columns $name] + 1}]
}
wire metal3 [expr {[column_x 0] + $at(n5f)}] $y(fenf) $x_fenf $y(fenf)
wire metal3 [expr {[column_x 0] + $at(n5f)}] $y(fenl) $x_fenl $y(fenl)
wire metal1 $x_row_start $y(pu) $x_stripe_end $y(pu) 0.3
wire metal1 $x_row_start $y(vccb) $x_vcc $y(vccb) 0.4
wire metal3 [expr {[column_x 0] + $at(p6)}] $y(bn) [expr {[column_x 7] + $at(p6)}] $y(bn)
wire metal3 [expr {[column_x r1] + $at(p2) - 0.4}] $y(rep) $hx $y(rep)
foreach {x level} [list $x_fenf $y(fenf) $x_fenl $y(fenl) $x_vss $y(vss)] {
    via via3 $x $level 0
}
stack via1 via3 $x_vcc $y(vccb)
stack via2 via3 $x_vss $y(vss)

# wells of the sensing row and of the feet's pull-ups
rect nwell $x_row_start [expr {3.6 - 0.3}] $x_stripe_end [expr {$y(bn) + 0.3}]
rect nwell $x_row_start [expr {$y(vccb) - 0.5}] $x_stripe_end [expr {$y(fenl) - 0.1}]

# A logic row: each column is a device of the lower band, gate up, under
# one of the upper band, gate down, and every gate and output meets the
# channel between them. An output steps 0.45 um out of its device before it
# takes its via, clear of the gate's contact. Tracks are listed from the
# bottom, several nets to a track where their spans do not meet. A net of
# one column needs no track.
proc logic_row {columns tracks straps x0 y0 supplies {reach {}} {lower_ties 1}} {
    lassign $supplies lower_supply upper_supply
    set left $x0
    set placed {}
    set lower_width 0
    set upper_width 0
    foreach column $columns {
        if {$column eq "ties"} {
            lappend placed [list ties [expr {$left + 0.4}]]
            set left [expr {$left + 0.8}]
            continue
        }
        set h 0
        foreach path $column form {up down} {
            if {$path eq ""} continue
            set shape [shape_of $path $form]
            set well [expr {[string match */xp* $path] ? 0.31 : 0}]
            set h [expr {max($h, [width_of $shape] / 2 - $well)}]
            set width [expr {max(0.3, [dict get [size $path] w])}]
            if {$form eq "up"} {
                set lower_width [expr {max($lower_width, $width)}]
            } else {
                set upper_width [expr {max($upper_width, $width)}]
            }
        }
        set x [expr {$left + 0.6 + $h}]
        lappend placed [list $column $x $h]
        set left [expr {$x + $h + 0.25}]
    }
    set y_lower_top [expr {$y0 + 0.9 + 0.37 + $lower_width}]
    set y_track [expr {$y_lower_top + 0.4}]
    set y_upper_bottom [expr {$y_track + $::track_pitch * max(0, [llength $tracks] - 1) + 0.4}]
    set y_top [expr {$upper_width ? $y_upper_bottom + 0.37 + $upper_width + 0.9 : $y_upper_bottom}]

    # devices, with supplies to the rails, stack nodes strapped outside the
    # row and every other terminal a pin
    set pins {}
    set strapped {}
    foreach entry $placed {
        lassign $entry column x h
        if {$column eq "ties"} {
            if {$lower_ties} {
                tie [expr {$lower_supply eq "vcc" ? "n" : "p"}] $x $y0
            }
            if {$upper_width} {
                tie [expr {$upper_supply eq "vcc" ? "n" : "p"}] $x $y_top
            }
            continue
        }
        foreach path $column form {up down} rail [list $y0 $y_top] supply $supplies strap [list [expr {$y0 + 0.6}] [expr {$y_top - 0.6}]] {
            if {$path eq ""} continue
            set shape [shape_of $path $form]
            set y_base [expr {$form eq "up" ? $y_lower_top - [lindex [dict get $shape box] 3] : $y_upper_bottom - [lindex [dict get $shape box] 1]}]
            set t [put $path $form $x $y_base]
            lappend pins [list [net_of $path G] {*}[dict get $t G]]
            foreach key {D S} side {-1 1} {
                set jog [expr {$x + $side * ($h + 0.3)}]
                set net [net_of $path $key]
                lassign [dict get $t $key] px py
                if {$net eq $supply} {
                    wire metal1 $px $py $px $rail
                } elseif {$net in $supplies} {
                    fail "$path has $net across its band"
                } elseif {$net in $straps} {
                    wire metal1 $px $py $px $strap
                    dict lappend strapped $net [list $px $strap]
                } else {
                    wire metal1 $px $py $jog $py 0.21
                    via via1 $jog $py 0
                    lappend pins [list $net $jog $py]
                }
            }
        }
    }
    dict for {net ends} $strapped {
        if {[llength $ends] != 2} {
            fail "stack node $net has [llength $ends] ends"
        }
        wire metal1 {*}[lindex $ends 0] {*}[lindex $ends 1]
    }

    # pins to their tracks on metal2, tracks on metal3
    set index 0
    set result [dict create y0 $y0 y_top $y_top right $left]
    set track_y {}
    set spans {}
    set segments {}
    foreach track $tracks {
        foreach net $track {
            dict set track_y $net [expr {$y_track + $::track_pitch * $index}]
        }
        incr index
    }
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    foreach net $nets {
        set own [lsearch -all -inline -index 0 -exact $pins $net]
        set xs [lsort -real -unique [lmap pin $own {lindex $pin 1}]]
        if {![dict exists $track_y $net]} {
            if {[llength $xs] != 1} {
                fail "net $net spans [llength $xs] columns but has no track"
            }
            set ys [lmap pin $own {lindex $pin 2}]
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {$high - $low < 0.6} {
                set high [expr {$low + 0.6}]
            }
            wire metal2 [lindex $xs 0] $low [lindex $xs 0] $high
            lappend segments [list $net [lindex $xs 0] $low $high]
            dict set result pin $net [list [lindex $xs 0] [expr {($low + $high) / 2}] metal2]
            continue
        }
        set ty [dict get $track_y $net]
        foreach pin $own {
            lassign $pin - px py
            wire metal2 $px $py $px $ty
            via via2 $px $ty
            lappend segments [list $net $px [expr {min($py, $ty)}] [expr {max($py, $ty)}]]
        }
        if {[dict exists $reach $net]} {
            lappend xs {*}[dict get $reach $net]
        }
        set from [tcl::mathfunc::min {*}$xs]
        set to [tcl::mathfunc::max {*}$xs]
        lappend spans [list $net $ty $from $to]
        wire metal3 $from $ty $to $ty
        dict set result pin $net [list [expr {($from + $to) / 2}] $ty metal3]
        dict set result span $net [list $from $to]
        dict set result track $net $ty
    }

    # a check of the stated tracks, not a search
    foreach a $spans {
        foreach b $spans {
            lassign $a net ty from to
            lassign $b other other_y other_from other_to
            if {$net ne $other && $ty == $other_y && $from < $other_to + 0.6 && $other_from < $to + 0.6} {
                fail "$net and $other meet on their track"
            }
        }
    }
    foreach a $segments {
        foreach b $segments {
            lassign $a net x low high
            lassign $b other other_x other_low other_high
            if {$net ne $other && abs($x - $other_x) < 0.41 && $low < $other_high + 0.21 && $other_low < $high + 0.21} {
                fail "pins of $net and $other meet on metal2"
            }
        }
    }

    # rails and wells
    set reach_right [expr {max($left, [dict get $::ends right])}]
    wire metal1 [dict get $::ends left] $y0 $reach_right $y0 0.4
    if {$upper_width} {
        wire metal1 [dict get $::ends left] $y_top $reach_right $y_top 0.4
    }
    if {$lower_supply eq "vcc"} {
        rect nwell [expr {$x0 - 0.3}] [expr {$y0 - 0.5}] [expr {$left + 0.3}] [expr {$y_lower_top - 0.37 + 0.31}]
    }
    return $result
}

# Charge controller and the trip reference's enables in one row over the
# sensing row, pmos below and nmos above, with the sixteen bit-line clamps
# above them. Stack nodes are strapped over the nmos.
set logic {
    ties
    {xctrl/xpl xctrl/xnl} {xctrl/xplb xctrl/xnlb} {xctrl/xpa xctrl/xna}
    {xctrl/xpd1 xctrl/xnd1} {xctrl/xpd2 xctrl/xnd2} {xctrl/xpd3 xctrl/xnd3} {xctrl/xpd4 xctrl/xnd4}
    ties
    {xctrl/xp1a xctrl/xn2a} {xctrl/xpz1 xctrl/xnz1} {xctrl/xpz2 xctrl/xnz2} {xctrl/xpc xctrl/xnc}
    {xctrl/xpy1 xctrl/xny1} {xctrl/xpy2 xctrl/xny2} {xctrl/xp1b xctrl/xn2b}
    ties
    {xctrl/xpq1 xctrl/xnq1} {xctrl/xpq2 xctrl/xnq2} {xctrl/xpq3 xctrl/xnq3} {xctrl/xpq4 xctrl/xnq4}
    {xctrl/xpb xctrl/xnb} {xctrl/xpe1 xctrl/xne1} {xctrl/xpe2 xctrl/xne2}
    ties
    {xctrl/xpo1 xctrl/xno1} {xctrl/xpo2 xctrl/xno2} {xctrl/xpcb xctrl/xncb} {xctrl/xpcs xctrl/xncs}
    {xtref/xp_rdb xtref/xn_rdb} {xtref/xp_msb xtref/xn_msb}
    ties
    {xtref/xp_enfb1 xtref/xn_enfb1} {xtref/xp_enfb2 xtref/xn_enfb2} {xtref/xp_enf xtref/xn_enf}
    {xtref/xp_enlb1 xtref/xn_enlb1} {xtref/xp_enlb2 xtref/xn_enlb2} {xtref/xp_enl xtref/xn_enl}
    ties
}
# Tracks from the bottom. The five long lines that switch in every read
# keep a short or empty track between them.
set logic_tracks {
    {rd}
    {lenb xctrl/p1gate0 xctrl/p1gate1 xctrl/n3odd xtref/enfb}
    {xctrl/abar xctrl/n3even ms}
    {xctrl/n2gate0 xctrl/n2gate1 xtref/msb}
    {bn xtref/rdb}
    {}
    {xctrl/cbar xtref/enlb}
    {}
    {cselb fenf}
    {}
    {csel fenl}
}
set track_pitch 0.8
set stack_nodes {
    xctrl/zero1 xctrl/zero2 xctrl/zero3 xctrl/one1 xctrl/one2 xctrl/one3
    xctrl/evenmid xctrl/oddmid xctrl/zeromid xctrl/onemid xtref/enfs xtref/enls
}
set clamps {ties}
foreach letter {a c e g i k m o ties b d f h j l n p ties} {
    lappend clamps [expr {$letter eq "ties" ? "ties" : [list xctrl/xn3$letter ""]}]
}

set x_vcc_risers [lmap {column x} $columns {if {$column ne "ties"} continue; expr {$x + $ties_width / 2}}]
set ends [dict create left [expr {$x_rd - 0.6}] right [expr {$x_vcc + 0.3}]]
set y_logic [expr {max($y(rep) + 0.6, [lindex [dict get $head active] 1] + 0.5)}]
set x_logic [expr {$x_row_start + 2}]
set logic_reach [dict create rd $x_rd xtref/rdb $x_rdb fenf $x_fenf fenl $x_fenl]
set control [logic_row $logic $logic_tracks $stack_nodes $x_logic $y_logic {vcc vss} $logic_reach]

# the even clamps stand left of the odd ones, over the gates that drive them
set risers [dict create xctrl/n3even [lindex [dict get $control span xctrl/n3even] 1] xctrl/n3odd [lindex [dict get $control span xctrl/n3odd] 0]]
set clamp_x [expr {([dict get $risers xctrl/n3even] + [dict get $risers xctrl/n3odd]) / 2 - 14.1}]
set bank [logic_row $clamps {{xctrl/n3even xctrl/n3odd}} {} $clamp_x [dict get $control y_top] {vss vss} $risers 0]

# risers on metal4
proc riser {x y1 y2} {
    wire metal4 $x $y1 $x $y2
}
foreach net {xctrl/n3even xctrl/n3odd} {
    set x [dict get $risers $net]
    set low [dict get $control track $net]
    set high [dict get $bank track $net]
    via via3 $x $low 0
    via via3 $x $high 0
    riser $x $low $high
}
lassign [dict get $control span bn] from to
set x_bn [expr {($from + $to) / 2}]
via via3 $x_bn [dict get $control track bn] 0
via via3 $x_bn $y(bn) 0
riser $x_bn $y(bn) [dict get $control track bn]
lassign [dict get $div G] gx gy
stack via2 via3 $gx $gy
rect metal2 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
riser $x_rd $gy [dict get $control track rd]
via via3 $x_rd [dict get $control track rd] 0
riser $x_rdb [tcl::mathfunc::min {*}$rdb_taps] [dict get $control track xtref/rdb]
via via3 $x_rdb [dict get $control track xtref/rdb] 0
foreach net {fenf fenl} x [list $x_fenf $x_fenl] {
    riser $x $y($net) [dict get $control track $net]
    via via3 $x [dict get $control track $net] 0
}
foreach x [list $x_vss $x_vcc] low [list $y(vss) $y(vccb)] rail [list [dict get $control y_top] [dict get $control y0]] {
    stack via1 via3 $x $rail
    riser $x $low $rail
}
foreach x $x_vcc_risers {
    stack via1 via3 $x [dict get $control y0]
    riser $x [lindex $sheet 1] [dict get $control y0]
}

# ports
foreach net {a b c cs len sl0 sl1 lenb csel cselb rd ms} {
    pin $net [lindex [dict get $control pin $net] 2] {*}[lrange [dict get $control pin $net] 0 1]
}
foreach index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    pin bl$index [lindex [dict get $bank pin bl$index] 2] {*}[lrange [dict get $bank pin bl$index] 0 1]
}
foreach index {0 1 2 3 4 5 6 7} {
    set x [column_x $index]
    pin sn$index metal1 [expr {$x + $at(n4f)}] [expr {[lindex $sheet 0] - 0.15}]
    pin so$index metal1 [expr {$x + $drain_x}] [expr {[lindex $sheet 0] - 0.15}]
}
pin vcc metal4 [expr {$x_stripe_start + 0.5}] 1.5
pin vss metal2 [expr {$x_div + 1}] $y(vss)

select top cell
puts "ameread_core: [dict size $devices] devices, [array size placed] placed, box [box values]"
if {[array size placed] != [dict size $devices]} {
    fail "not placed: [lmap path [dict keys $devices] {if {[info exists placed($path)]} continue; set path}]"
}
gds write $env(CORE_GDS)
quit -noprompt
