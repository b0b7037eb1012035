set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# netlist: every device with its nets and the parameters the schematic gives
proc read_cells {paths} {
    foreach path $paths {
        set file [open $path]
        set text [string map {"\n+" " "} [read $file]]
        close $file
        foreach line [split $text \n] {
            regsub {\s+[;$].*} $line {} line
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [string tolower [lindex $words 0]] {
                "" - "\\**" - .ends* {}
                .subckt {
                    set cell [lindex $words 1]
                    dict set cells $cell ports [lrange $words 2 end]
                    dict set cells $cell elements {}
                }
                x* {
                    set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
                    set parameters {}
                    foreach pair [lsearch -all -inline $words *=*] {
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
        set mapped [lmap node $nodes {
            set index [lsearch -exact $ports $node]
            expr {$index >= 0 ? [lindex $nets $index] : "$prefix$node"}
        }]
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
flatten $cells ameread_core "" [dict get $cells ameread_core ports]
load ameread_core
units internal

# generated cells, in um
# A bar contact breaks CntB.h1, and the generator's vias on a small device's
# source and drain sit too close to its gate via (M2.b), so sources and
# drains take vias of ours.
proc generate {model parameters gate gate_via} {
    set key [list $model $parameters $gate $gate_via]
    if {[info exists ::generated($key)]} {
        return $::generated($key)
    }
    set labels {D S G}
    if {$model eq "rhigh"} {
        set parameters [dict merge $parameters {bar 0 guard 0 vias 0}]
        set labels {R1 R2}
    } else {
        set top [expr {$gate eq "top"}]
        set parameters [dict merge {nf 1} $parameters [list topc $top botc [expr {!$top}] guard 0 viasrc 0 viadrn 0 viagate $gate_via]]
        if {$gate eq "side"} {
            dict set parameters polycov 10
        }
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
}

# magic's orientations: 90 turns clockwise, h flips left to right
proc orient {orientation point} {
    lassign $point x y
    dict get [list 90 [list $y [expr {-$x}]] h [list [expr {-$x}] $y] 0 $point] $orientation
}

# A form is the side of the gate contact (down, up, or turned to run along
# the left side), then h to swap source and drain, and bare for a gate
# contact without the generator's via.
proc shape {path form} {
    lassign [dict get $::devices $path] model nets parameters
    set side [lindex $form 0]
    set info [generate $model $parameters [dict get {down bottom up top turned side {} {}} $side] [expr {$side eq "turned" || "bare" in $form ? 0 : 100}]]
    set orientation [expr {$side eq "turned" ? 90 : ("h" in $form ? "h" : 0)}]
    lassign [dict get $info box] x1 y1 x2 y2
    lassign [orient $orientation [list $x1 $y1]] xa ya
    lassign [orient $orientation [list $x2 $y2]] xb yb
    set result [dict create cell [dict get $info cell] orientation $orientation \
        box [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]]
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

proc width_of {shape} {
    lassign [dict get $shape box] x1 - x2
    expr {$x2 - $x1}
}

# a device of the schematic, or a dummy, with its origin at x y; returns its
# terminals and outline in place
proc put {path form x y {name ""}} {
    set shape [shape $path $form]
    if {$name eq ""} {
        if {[info exists ::placed($path)]} {
            fail "$path placed twice"
        }
        set ::placed($path) 1
        set name [string map {/ _} $path]
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell [dict get $shape cell] [dict get $shape orientation] child 0 0 parent [u $x] [u $y]
    identify $name
    foreach key {D S G R1 R2} {
        if {[dict exists $shape $key]} {
            lassign [dict get $shape $key] px py
            dict set placed $key [list [expr {$x + $px}] [expr {$y + $py}]]
        }
    }
    lassign [dict get $shape box] x1 y1 x2 y2
    dict set placed box [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    if {[dict exists $shape active]} {
        dict set placed active [lmap value [dict get $shape active] {expr {$y + $value}}]
    }
    return $placed
}

proc net_of {path terminal} {
    lindex [dict get $::devices $path] 1 [dict get {D 0 G 1 S 2} $terminal]
}

# drawing; magic's internal unit is 5 nm
proc u {value} { expr {int(round($value * 200.0))} }

proc rect {layer x1 y1 x2 y2 {action paint}} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    $action $layer
}

proc square {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a wire through the points given, its ends covered
proc wire {layer args} {
    set width 0.2
    if {[llength $args] % 2} {
        set width [lindex $args end]
        set args [lrange $args 0 end-1]
    }
    set half [expr {$width / 2}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# a cut with its pads, long along the wire
proc via {cut x y {vertical 1}} {
    foreach layer [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $cut] {
        set half [expr {$layer eq "metal1" ? 0.105 : 0.1}]
        set long [expr {$layer eq "metal1" ? 0.15 : 0.145}]
        lassign [expr {$vertical ? [list $half $long] : [list $long $half]}] dx dy
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    square $cut $x $y 0.1
}

# stacked cuts; the metals between them take their least area
proc stack {from to x y} {
    set cuts {via1 via2 via3}
    foreach cut [lrange $cuts [lsearch $cuts $from] [lsearch $cuts $to]] {
        via $cut $x $y
        if {$cut ne $from} {
            square [dict get {via2 metal2 via3 metal3} $cut] $x $y
        }
    }
}

# a metal2 island carrying a net from metal1 to its metal3 line
proc island {x y} {
    stack via1 via2 $x $y
    square metal2 $x $y
}

proc tie {kind x y} {
    square [dict get {n nsd p psd} $kind] $x $y 0.25
    square [dict get {n nsc p psc} $kind] $x $y 0.08
    square metal1 $x $y 0.16
}

proc pin {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
    port make
}

# Sensing row, left to right: ties, a dummy, half the fast-only replica
# units, ties, the eight inverters and the four replica units in common
# centroid with ties between their halves, ties, the other half of the
# fast-only units, a dummy, ties, and the decoupling capacitor of pbias
# under the stripe's end. A
# replica unit draws its devices where the inverter draws the same devices
# and adds the pull-ups of its feet under the footers. A fast-only unit is a
# replica unit without N4l, N5l and the pull-up of its low-power foot, whose
# places stay empty.
set row {ties dummy fast ties 0 1 r1 2 3 r2 ties r3 4 5 r4 6 7 ties fast dummy ties cap}
set sense {p2 xp2 p3 xp3 p6 xp6 n4f xn4f n4l xn4l n5f xn5f n5l xn5l}
set replica {p2 xp2r p3 xp3r n4f xn4fr n4l xn4lr n5f xn5fr n5l xn5lr puf xp_puf pul xp_pul}
set forms {p2 {down h bare} p3 {down h} p6 up n4f {up h bare} n4l turned n5f down n5l down puf up pul up}

# The fast-only units are the schematic's replica units without N4l, in
# index order. The first half stands at the left end, the second at the
# right, so their count must be even.
set fast {}
foreach path [lsort -dictionary [dict keys $devices xtref/xp2r*]] {
    set index [string range $path [string length xtref/xp2r] end]
    if {![dict exists $devices xtref/xn4lr$index]} {
        lappend fast r$index
    }
}
if {[llength $fast] % 2} {
    fail "[llength $fast] fast-only replica units, an odd count"
}
set half_count [expr {[llength $fast] / 2}]
set units {}
foreach column $row {
    if {$column eq "fast"} {
        lappend units {*}[lrange $fast 0 $half_count-1]
        set fast [lrange $fast $half_count end]
    } else {
        lappend units $column
    }
}
set row $units

proc kind {column} {
    if {![string match r* $column]} {
        return sense
    }
    expr {[dict exists $::devices [member $column n4l]] ? "replica" : "fast"}
}

proc member {column role} {
    if {[string match r* $column]} {
        return xtref/[dict get $::replica $role][string range $column 1 end]
    }
    return xsense$column/[dict get $::sense $role]
}

proc roles {column} {
    set kind [kind $column]
    set roles [dict keys [set ::[expr {$kind eq "sense" ? "sense" : "replica"}]]]
    if {$kind eq "fast"} {
        set roles [lsearch -all -inline -not -regexp $roles {^(n4l|n5l|pul)$}]
    }
    return $roles
}

# each role takes the wider of its inverter and replica shapes
foreach role [dict keys $forms] {
    set unit($role) {}
    foreach column {0 r1} roles [list $sense $replica] {
        if {![dict exists $roles $role]} continue
        set candidate [shape [member $column $role] [dict get $forms $role]]
        if {$unit($role) eq "" || [width_of $candidate] > [width_of $unit($role)]} {
            set unit($role) $candidate
        }
    }
}
proc half {role} { expr {[width_of $::unit($role)] / 2} }
proc rel {role key {index 0}} { lindex [dict get $::unit($role) $key] $index }

# columns in the unit, from its left edge; a pmos box carries 0.31 um of well
set at(n4f) [expr {0.35 + [half n4f]}]
set at(p2) $at(n4f)
set at(n4l) [expr {$at(n4f) + [half n4f] + 0.4 + [half n4l]}]
set at(p3) [expr {$at(p2) + [half p2] + [half p3] - 0.32}]
set at(p6) [expr {$at(p3) + [half p3] + [half p6] - 0.32}]
set at(n5f) [expr {$at(n4f) + [rel n4f S] + 0.45 - [rel n5f D]}]
set at(n5l) [expr {$at(n4l) + [rel n4l S] + 0.45 - [rel n5l D]}]
set at(puf) $at(n5f)
set at(pul) $at(n5l)
set drain_x [expr {$at(p6) + [rel p6 D]}]
if {$at(n5f) + [half n5f] + 0.3 > $at(n5l) - [half n5l]} {
    fail "the footers overlap"
}
set pitch [expr {0.35 + max($at(p6) + [half p6] - 0.31, $at(n4l) + [half n4l], $at(n5l) + [half n5l], $at(pul) + [half pul] - 0.31)}]

# Heights. The pbias stripe has seven metal3 lines at a 0.5 um pitch:
# vcc, tapl, vcc, tapf, vcc, pbias, vcc from the bottom, between a metal2
# and a metal4 sheet of vcc. The pull-ups stand above it, N4 under it.
set line(tapl) 0.5
set line(tapf) 1.5
set line(pbias) 2.5
lassign {-0.25 3.25} sheet_bottom sheet_top

proc centre {role} {
    expr {([rel $role active 0] + [rel $role active 1]) / 2}
}
set y_p 0
foreach role {p2 p3} {
    set y_p [expr {max($y_p, $sheet_top + 0.35 + [centre $role] - [rel $role box 1])}]
}
set y(bn) 0
foreach role {p2 p3 p6} {
    set base($role) [expr {$y_p - [centre $role]}]
    set y(bn) [expr {max($y(bn), $base($role) + [rel $role box 3] + 0.35)}]
}
set y(rep) [expr {$y(bn) + 1.6}]
set y(enfb) [expr {$y(rep) + 0.8}]
set base(n4f) [expr {$sheet_bottom - 0.3 - [rel n4f box 3]}]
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

proc place_unit {column x} {
    global at base y line
    set kind [kind $column]
    foreach role [roles $column] {
        set t($role) [put [member $column $role] [dict get $::forms $role] [expr {$x + $at($role)}] $base($role)]
        foreach key {D S G} {
            lassign [dict get $t($role) $key] $role.$key.x $role.$key.y
        }
    }
    set cf [expr {$x + $at(n4f)}]
    set drain [expr {$x + $::drain_x}]

    # mid, and the drain line: so of an inverter, pbias of a replica unit
    set y_strap [expr {${p2.D.y} - 0.05}]
    wire metal1 ${p2.D.x} $y_strap ${p3.S.x} $y_strap
    wire metal1 ${p3.D.x} $y_strap $drain $y_strap $drain $y(so) ${n4f.D.x} $y(so)

    # p3's gate to the pbias line
    wire metal2 ${p3.G.x} ${p3.G.y} ${p3.G.x} $line(pbias)
    via via2 ${p3.G.x} $line(pbias)

    # The gate line: sn, or tapf and tapl of a replica unit. A fast-only
    # unit takes only tapf, and enfb from above to P2.
    if {$kind eq "fast"} {
        wire metal1 $cf ${n4f.G.y} $cf $line(tapf)
        island $cf $line(tapf)
        island $drain $line(pbias)
        set jog [expr {$cf - 0.75}]
        set below [expr {${p2.G.y} - 0.45}]
        set riser_y [expr {${p2.G.y} + 0.2}]
        wire metal1 $cf ${p2.G.y} $cf $below $jog $below $jog $riser_y
        via via1 $jog $riser_y
        wire metal2 $jog $riser_y $jog $y(enfb)
        via via2 $jog $y(enfb) 0
    } else {
        wire metal1 $cf ${p2.G.y} $cf ${n4f.G.y}
        if {$kind eq "sense"} {
            via via1 $cf ${n4f.G.y}
            set top ${n4f.G.y}
        } else {
            island $cf $line(tapf)
            island $drain $line(pbias)
            via via2 $cf $line(tapl)
            set top $line(tapl)
        }
        set bar [dict get $t(n4l) G]
        wire metal2 $cf $top $cf [lindex $bar 1] {*}$bar
        via via1 {*}$bar 0
    }

    # the pull-ups' supplies, rep for a replica unit, and bn
    via via1 ${p2.S.x} ${p2.S.y}
    if {$kind eq "sense"} {
        wire metal2 ${p2.S.x} ${p2.S.y} ${p2.S.x} $::sheet_top
        wire metal1 ${p6.S.x} [expr {${p6.S.y} - 0.08}] ${p6.S.x} [expr {${p6.S.y} - 0.4}] 0.26
        via via1 ${p6.S.x} [expr {${p6.S.y} - 0.4}]
        wire metal2 ${p6.S.x} [expr {${p6.S.y} - 0.4}] ${p6.S.x} $::sheet_top
        wire metal2 ${p6.G.x} ${p6.G.y} ${p6.G.x} $y(bn)
        via via2 ${p6.G.x} $y(bn)
    } else {
        wire metal2 ${p2.S.x} ${p2.S.y} ${p2.S.x} $y(rep)
        via via2 ${p2.S.x} $y(rep) 0
    }

    # feet, footers and the feet's pull-ups
    foreach branch {f l} bus {fenf fenl} {
        if {![info exists t(n4$branch)]} continue
        set last [expr {$kind eq "sense" ? "n5$branch" : "pu$branch"}]
        wire metal1 [set n4$branch.S.x] [set n4$branch.S.y] [set n4$branch.S.x] [set $last.D.y]
        foreach role [list n5$branch pu$branch] {
            if {![info exists t($role)]} continue
            wire metal1 [set n4$branch.S.x] [set $role.D.y] [set $role.D.x] [set $role.D.y]
            wire metal2 [set $role.G.x] [set $role.G.y] [set $role.G.x] $y($bus)
            via via2 [set $role.G.x] $y($bus) 0
            set rail [expr {$role eq "n5$branch" ? $y(vss) : $y(pu)}]
            wire metal1 [set $role.S.x] [set $role.S.y] [set $role.S.x] $rail
            if {$role eq "n5$branch"} {
                via via1 [set $role.S.x] $rail
            }
        }
    }
}

# holes in the metal2 sheet around a unit's own metal2
proc unit_holes {column x} {
    global line sheet_bottom sheet_top
    set c3 [expr {$x + $::at(p3)}]
    set cf [expr {$x + $::at(n4f)}]
    set drain [expr {$x + $::drain_x}]
    set holes [list [list [expr {$c3 - 0.34}] [expr {$line(pbias) - 0.385}] [expr {$c3 + 0.34}] $sheet_top]]
    if {[string match r* $column]} {
        lappend holes [list [expr {$cf - 0.44}] $sheet_bottom [expr {$cf + 0.44}] [expr {$line(tapf) + 0.44}]] \
            [list [expr {$drain - 0.44}] [expr {$line(pbias) - 0.44}] [expr {$drain + 0.44}] [expr {$line(pbias) + 0.44}]]
    }
    return $holes
}

# A dummy holds P3 on vcc and N4f and N4l on vss, which LVS drops.
proc place_dummy {name x} {
    global at base y
    set p3 [put xsense0/xp3 [dict get $::forms p3] [expr {$x + $at(p3)}] $base(p3) ${name}_p3]
    set n4f [put xsense0/xn4f [dict get $::forms n4f] [expr {$x + $at(n4f)}] $base(n4f) ${name}_n4f]
    set n4l [put xsense0/xn4l turned [expr {$x + $at(n4l)}] $base(n4l) ${name}_n4l]
    foreach device {p3 n4f n4l} {
        foreach key {D S G} {
            lassign [dict get [set $device] $key] $device.$key.x $device.$key.y
        }
    }
    foreach key {S D} side {-1 1} {
        set strap_y [expr {[set p3.$key.y] - 0.05}]
        set end [expr {[set p3.$key.x] + 0.45 * $side}]
        wire metal1 [set p3.$key.x] $strap_y $end $strap_y
        via via1 $end $strap_y 0
    }
    rect metal2 [expr {min(${p3.S.x}, ${p3.D.x}) - 0.6}] $::sheet_top [expr {max(${p3.S.x}, ${p3.D.x}) + 0.6}] [expr {${p3.S.y} + 0.145}]
    set spine [expr {$x + 0.1}]
    set bar [expr {[lindex [dict get $n4f active] 0] - 0.3}]
    rect metal1 [expr {${n4f.G.x} - 0.1}] [expr {[lindex [dict get $n4f active] 1] - 0.3}] [expr {${n4f.D.x} + 0.1}] [expr {${n4f.G.y} + 0.1}]
    wire metal1 ${n4f.S.x} ${n4f.S.y} ${n4f.S.x} $bar
    wire metal1 ${n4f.D.x} ${n4f.D.y} ${n4f.D.x} $bar $spine $bar $spine $y(vss)
    wire metal1 ${n4l.D.x} $y(so) ${n4f.D.x} $y(so)
    wire metal1 $spine ${n4l.G.y} ${n4l.G.x} ${n4l.G.y}
    wire metal1 ${n4l.S.x} ${n4l.S.y} ${n4l.S.x} $y(vss)
    via via1 ${n4l.S.x} $y(vss)
    via via1 $spine $y(vss)
}

# The decoupling capacitor of pbias stands under the stripe's end in its own
# well, its gate rising to the pbias line and its source, drain and well
# tied up to the vcc sheet.
set cap_shape [shape xtref/xc_pbias {up bare}]
set cap_margin 0.9
proc place_cap {x} {
    global cap_shape line sheet_bottom
    set x [expr {$x + $::cap_margin + [width_of $cap_shape] / 2}]
    lassign [dict get $cap_shape box] - y1 - y2
    set cap [put xtref/xc_pbias {up bare} $x [expr {$sheet_bottom - 0.3 - $y2}]]
    foreach key {D S G} {
        lassign [dict get $cap $key] $key.x $key.y
    }
    wire metal1 ${G.x} ${G.y} ${G.x} $line(pbias)
    island ${G.x} $line(pbias)
    foreach key {D S} {
        via via1 [set $key.x] [set $key.y]
        wire metal2 [set $key.x] [set $key.y] [set $key.x] $sheet_bottom
    }
    lassign [dict get $cap box] x1 y1 x2 y2
    set tie_y [expr {$y1 - 0.3}]
    tie n $x $tie_y
    wire metal1 $x $tie_y ${S.x} $tie_y ${S.x} ${S.y}
    rect nwell $x1 [expr {$tie_y - 0.6}] $x2 $y2
}

# well and substrate ties of every band, with their supplies
set ties_width 1.2
proc place_ties {x} {
    global y base
    set x [expr {$x + $::ties_width / 2}]
    tie n $x $::y_p
    via via1 $x $::y_p
    wire metal2 $x $::y_p $x $::sheet_top
    tie p $x $base(n4l)
    tie p $x [expr {$y(vss) - 0.9}]
    wire metal1 $x $base(n4l) $x [expr {$y(vss) - 0.9}]
    via via1 $x $y(vss)
    tie n $x $y(vccb)
}

# Left end: the divider's foot switch, then the three resistors hanging from
# just under the stripe. tapl joins the heads of r_top and r_mid, tapf their
# feet of r_mid and r_bot and rises to its line between r_mid and r_top.
set divider_top [expr {$sheet_bottom - 0.3}]
set x [expr {0.6 + [width_of [shape xtref/xn_div {up h}]] / 2}]
set div [put xtref/xn_div {up h} $x [expr {$divider_top - [lindex [dict get [shape xtref/xn_div {up h}] box] 3]}]]
set x_div $x
set x [expr {$x + [width_of [shape xtref/xn_div {up h}]] / 2 + 0.6}]
foreach name {r_bot r_mid r_top} {
    set outline [dict get [shape xtref/x$name {}] box]
    set x [expr {$x + [lindex $outline 2]}]
    set r($name) [put xtref/x$name {} $x [expr {$divider_top - [lindex $outline 3]}]]
    foreach key {R1 R2} {
        lassign [dict get $r($name) $key] $name.$key.x $name.$key.y
    }
    set x [expr {$x + [lindex $outline 2] + ($name eq "r_mid" ? 1.4 : 1.0)}]
}
set x_tapf [expr {[lindex [dict get $r(r_mid) box] 2] + 0.7}]
set x_tapl ${r_top.R1.x}
lassign [dict get $div G] x_rd
set holes [list [list [expr {$x_tapl - 0.34}] $sheet_bottom [expr {$x_tapl + 0.34}] [expr {$line(tapl) + 0.385}]] \
    [list [expr {$x_tapf - 0.34}] $sheet_bottom [expr {$x_tapf + 0.34}] [expr {$line(tapf) + 0.385}]]]

set columns {}
foreach column $row {
    lappend columns $column $x
    switch $column {
        ties {set x [expr {$x + $ties_width}]}
        dummy {set x [expr {$x + $pitch}]}
        cap {
            set gate_x [expr {$x + $cap_margin + [width_of $cap_shape] / 2 + [lindex [dict get $cap_shape G] 0]}]
            lappend holes [list [expr {$gate_x - 0.44}] [expr {$line(pbias) - 0.44}] [expr {$gate_x + 0.44}] [expr {$line(pbias) + 0.44}]]
            set x [expr {$x + [width_of $cap_shape] + 2 * $cap_margin}]
        }
        default {
            lappend holes {*}[unit_holes $column $x]
            set x [expr {$x + $pitch}]
        }
    }
}
proc column_x {name} {
    lindex $::columns [expr {[lsearch $::columns $name] + 1}]
}
set units [lsearch -all -inline -not -regexp $row {^(ties|dummy|cap)$}]
set first_unit [lindex $units 0]
set last_unit [lindex $units end]
set last_low_power [lindex [lmap column $units {if {[kind $column] eq "fast"} continue; set column}] end]

# Right end: the replica's head, the pbias preset and the feet's pull-up
# supply, all switched by rdb from the right.
set x_end [expr {$x + 0.09 + [width_of [shape xtref/xp_head {down bare}]] / 2}]
set head [put xtref/xp_head {down bare} $x_end [expr {$sheet_top + 0.35 - [lindex [dict get [shape xtref/xp_head {down bare}] box] 1]}]]
set preset [put xtref/xn_pre {down bare} $x_end [expr {$sheet_bottom - 0.3 - [lindex [dict get [shape xtref/xn_pre {down bare}] box] 3]}]]
set supply [put xtref/xp_pu {up bare} $x_end $base(puf)]
foreach device {head preset supply} {
    foreach key {D S G} {
        lassign [dict get [set $device] $key] $device.$key.x $device.$key.y
    }
}
lappend holes [list [expr {${preset.D.x} - 0.44}] [expr {$line(pbias) - 0.44}] [expr {${preset.D.x} + 0.44}] [expr {$line(pbias) + 0.44}]]
set x_stripe_start [expr {$x_tapf - 0.9}]
set x_stripe_end [expr {$x_end + [width_of [shape xtref/xp_head {down bare}]] / 2}]
set x_rdb [expr {$x_stripe_end + 0.6}]
set x_fenl [expr {$x_rdb + 1.2}]
set x_fenf [expr {$x_fenl + 1.2}]
set x_vss [expr {$x_fenf + 1.2}]
set x_vcc [expr {$x_vss + 1.2}]

# The stripe: pbias from the first inverter to the preset, the taps from
# the divider to the last replica unit, each between vcc lines and closed by
# vcc at its ends, and the sheets tied to the vcc lines at every column.
foreach layer {metal2 metal4} {
    rect $layer $x_stripe_start $sheet_bottom $x_stripe_end $sheet_top
}
foreach hole $holes {
    rect metal2 {*}$hole erase
}
foreach level {0 1 2 3} {
    wire metal3 $x_stripe_start $level $x_stripe_end $level
}
foreach {net from to} [list tapl [expr {$x_tapl - 0.3}] [expr {[column_x $last_low_power] + $at(n4f) + 0.3}] \
                           tapf [expr {$x_tapf - 0.3}] [expr {[column_x $last_unit] + $at(n4f) + 0.3}] \
                           pbias [expr {[column_x $first_unit] + $at(p3) - 0.3}] [expr {${preset.D.x} + 0.3}]] {
    wire metal3 $from $line($net) $to $line($net)
    foreach cap [list [expr {$from - 0.5}] [expr {$to + 0.5}]] {
        rect metal3 [expr {$cap - 0.1}] [expr {$line($net) - 0.5}] [expr {$cap + 0.1}] [expr {$line($net) + 0.5}]
    }
}
foreach x [concat [expr {$x_stripe_start + 0.2}] [expr {$x_stripe_end - 0.2}] [lmap {column x} $columns {expr {$x + 0.1}}]] {
    foreach level {0 1 2 3} {
        via via2 $x $level 0
        via via3 $x $level 0
    }
}

# the divider's wiring
wire metal1 ${r_mid.R1.x} ${r_top.R1.y} $x_tapl ${r_top.R1.y}
via via1 $x_tapl ${r_top.R1.y}
wire metal2 $x_tapl ${r_top.R1.y} $x_tapl $line(tapl)
via via2 $x_tapl $line(tapl)
set level [expr {min(${r_mid.R2.y}, ${r_bot.R2.y}) - 0.4}]
wire metal1 ${r_mid.R2.x} ${r_mid.R2.y} ${r_mid.R2.x} $level
wire metal1 ${r_bot.R2.x} ${r_bot.R2.y} ${r_bot.R2.x} $level $x_tapf $level
via via1 $x_tapf $level
wire metal2 $x_tapf $level $x_tapf $line(tapf)
via via2 $x_tapf $line(tapf)
wire metal1 ${r_bot.R1.x} ${r_bot.R1.y} ${r_bot.R1.x} -1.2 [lindex [dict get $div D] 0] -1.2
lassign [dict get $div S] sx sy
wire metal1 $sx $sy $sx $y(vss)
via via1 $sx $y(vss)
rect metal1 [expr {${r_top.R2.x} - 0.3}] [expr {${r_top.R2.y} - 0.15}] [expr {${r_top.R2.x} + 0.3}] [expr {${r_top.R2.y} + 0.15}]
pin vcg metal1 ${r_top.R2.x} ${r_top.R2.y}

# Shields between neighbouring units: vcc on metal1 down to the stripe,
# vss on metal1 and metal2 from under the stripe to the vss rail. Each
# carries a tie of every band, because a row longer than 40 um breaks the
# latch-up distance of 20 um to the ties columns alone.
set previous ""
foreach {column x} [concat $columns end [expr {$x_end - 0.09 - [width_of [shape xtref/xp_head {down bare}]] / 2}]] {
    set x [expr {$x + 0.05}]
    wire metal1 $x [expr {$y(bn) - 0.3}] $x $sheet_bottom
    via via1 $x [expr {$sheet_bottom + 0.3}]
    foreach layer {metal1 metal2} {
        wire $layer $x [expr {$sheet_bottom - 0.45}] $x $y(vss)
    }
    via via1 $x $y(vss)
    if {"ties" ni [list $column $previous] && $column ne "end"} {
        tie n $x [expr {$y(bn) - 0.05}]
        tie p $x [expr {($y(so) + $y(vss)) / 2 - 1}]
        tie n $x $y(vccb)
    }
    set previous $column
}

foreach {column x} $columns {
    switch $column {
        ties {place_ties $x}
        dummy {place_dummy dummy[expr {$x > $x_end / 2}] $x}
        cap {place_cap $x}
        default {place_unit $column $x}
    }
}

# right end wiring
wire metal1 ${head.D.x} ${head.D.y} ${head.D.x} $y(rep) 0.26
stack via1 via2 ${head.D.x} $y(rep)
via via1 ${head.S.x} ${head.S.y}
wire metal2 ${head.S.x} ${head.S.y} ${head.S.x} $sheet_top
wire metal1 ${preset.D.x} ${preset.D.y} ${preset.D.x} $line(pbias)
island ${preset.D.x} $line(pbias)
foreach device {preset supply} rail [list $y(vss) $y(vccb)] {
    set jog [expr {[set $device.S.x] + 0.45}]
    wire metal1 [set $device.S.x] [set $device.S.y] $jog [set $device.S.y] 0.21
    via via1 $jog [set $device.S.y] 0
    wire metal2 $jog [set $device.S.y] $jog $rail
}
via via1 [expr {${supply.S.x} + 0.45}] $y(vccb)
wire metal1 ${supply.D.x} ${supply.D.y} ${supply.D.x} $y(pu)
foreach device {head preset supply} {
    wire metal1 [set $device.G.x] [set $device.G.y] $x_rdb [set $device.G.y]
    stack via1 via3 $x_rdb [set $device.G.y]
}

# rails, buses and wells along the row
set x_row_start [column_x ties]
rect metal2 [expr {$x_div - 0.6}] [expr {$y(vss) - 0.2}] $x_vss [expr {$y(vss) + 0.2}]
wire metal3 [expr {[column_x $first_unit] + $at(n5f)}] $y(fenf) $x_fenf $y(fenf)
wire metal3 [expr {[column_x 0] + $at(n5f)}] $y(fenl) $x_fenl $y(fenl)
wire metal1 $x_row_start $y(pu) $x_stripe_end $y(pu) 0.3
wire metal1 $x_row_start $y(vccb) $x_vcc $y(vccb) 0.4
wire metal3 [expr {[column_x 0] + $at(p6)}] $y(bn) [expr {[column_x 7] + $at(p6)}] $y(bn)
wire metal3 [expr {[column_x $first_unit] + $at(p2) - 0.4}] $y(rep) ${head.D.x} $y(rep)
wire metal3 [expr {[column_x $first_unit] + $at(p2) - 0.75}] $y(enfb) [expr {[column_x $last_unit] + $at(p2) - 0.75}] $y(enfb)
foreach {x level} [list $x_fenf $y(fenf) $x_fenl $y(fenl) $x_vss $y(vss)] {
    via via3 $x $level 0
}
stack via1 via3 $x_vcc $y(vccb)
stack via2 via3 $x_vss $y(vss)
rect nwell $x_row_start [expr {$sheet_top + 0.05}] $x_stripe_end [expr {$y(bn) + 0.5}]
rect nwell $x_row_start [expr {$y(vccb) - 0.5}] $x_stripe_end [expr {$y(fenl) - 0.1}]

# A logic row: each column is a device of the lower band, gate up, under
# one of the upper band, gate down, and every gate and output meets the
# channel between them. An output steps out of its device before it takes
# its via, clear of the gate's contact. Tracks are listed from the bottom,
# several nets to a track where their spans do not meet; a net of one
# column needs none. A stack node is strapped outside the row.
proc logic_row {columns tracks x0 y0 supplies {reach {}} {lower_ties 1}} {
    set left $x0
    set width {0 0}
    foreach column $columns {
        if {$column eq "ties"} {
            lappend placed [list ties [expr {$left + 0.4}] 0]
            set left [expr {$left + 0.8}]
            continue
        }
        if {$column eq "gap"} {
            set left [expr {$left + 1.71}]
            continue
        }
        set h 0
        foreach path $column form {up down} band {0 1} {
            if {$path eq ""} continue
            set h [expr {max($h, [width_of [shape $path $form]] / 2 - ([string match */xp* $path] ? 0.31 : 0))}]
            lset width $band [expr {max([lindex $width $band], 0.3, [dict get [lindex [dict get $::devices $path] 2] w])}]
        }
        set x [expr {$left + 0.6 + $h}]
        lappend placed [list $column $x $h]
        set left [expr {$x + $h + 0.25}]
    }
    set y_lower [expr {$y0 + 1.27 + [lindex $width 0]}]
    set y_upper [expr {$y_lower + 0.8 + $::track_pitch * max(0, [llength $tracks] - 1)}]
    set y_top [expr {[lindex $width 1] ? $y_upper + 1.27 + [lindex $width 1] : $y_upper}]

    set pins {}
    set strapped {}
    foreach entry $placed {
        lassign $entry column x h
        if {$column eq "ties"} {
            if {$lower_ties} {
                tie [expr {[lindex $supplies 0] eq "vcc" ? "n" : "p"}] $x $y0
            }
            if {[lindex $width 1]} {
                tie [expr {[lindex $supplies 1] eq "vcc" ? "n" : "p"}] $x $y_top
            }
            continue
        }
        foreach path $column form {up down} rail [list $y0 $y_top] supply $supplies strap [list [expr {$y0 + 0.6}] [expr {$y_top - 0.6}]] {
            if {$path eq ""} continue
            set outline [dict get [shape $path $form] box]
            set t [put $path $form $x [expr {$form eq "up" ? $y_lower - [lindex $outline 3] : $y_upper - [lindex $outline 1]}]]
            lappend pins [list [net_of $path G] {*}[dict get $t G]]
            foreach key {D S} side {-1 1} {
                set net [net_of $path $key]
                lassign [dict get $t $key] px py
                set jog [expr {$x + $side * ($h + 0.3)}]
                if {$net eq $supply} {
                    wire metal1 $px $py $px $rail
                } elseif {$net in $supplies} {
                    fail "$path has $net across its band"
                } elseif {$net in $::stack_nodes} {
                    wire metal1 $px $py $px $strap
                    dict lappend strapped $net $px $strap
                } else {
                    wire metal1 $px $py $jog $py 0.21
                    via via1 $jog $py 0
                    lappend pins [list $net $jog $py]
                }
            }
        }
    }
    dict for {net ends} $strapped {
        if {[llength $ends] != 4} {
            fail "stack node $net has [llength $ends] ends"
        }
        wire metal1 {*}$ends
    }

    # pins to their tracks on metal2, tracks on metal3
    set result [dict create y0 $y0 y_top $y_top right $left]
    set track_y {}
    foreach track $tracks index [lsearch -all $tracks *] {
        foreach net $track {
            dict set track_y $net [expr {$y_lower + 0.4 + $::track_pitch * $index}]
        }
    }
    set spans {}
    set segments {}
    foreach net [lsort -unique [lmap pin $pins {lindex $pin 0}]] {
        set own [lsearch -all -inline -index 0 -exact $pins $net]
        set xs [lsort -real -unique [lmap pin $own {lindex $pin 1}]]
        if {![dict exists $track_y $net]} {
            if {[llength $xs] != 1} {
                fail "net $net spans [llength $xs] columns but has no track"
            }
            set ys [lmap pin $own {lindex $pin 2}]
            set low [tcl::mathfunc::min {*}$ys]
            set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.6)}]
            wire metal2 $xs $low $xs $high
            lappend segments [list $net $xs $low $high]
            dict set result pin $net [list metal2 $xs [expr {($low + $high) / 2}]]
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

        # a track of one column keeps the metal3 minimum area
        if {$to - $from < 0.6} {
            set centre [expr {($from + $to) / 2}]
            set from [expr {$centre - 0.3}]
            set to [expr {$centre + 0.3}]
        }
        lappend spans [list $net $ty $from $to]
        wire metal3 $from $ty $to $ty
        dict set result pin $net [list metal3 [expr {($from + $to) / 2}] $ty]
        dict set result span $net [list $from $to $ty]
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

    # rails and the pmos well
    wire metal1 [expr {$::x_rd - 0.6}] $y0 [expr {max($left, $::x_vcc + 0.3)}] $y0 0.4
    if {[lindex $width 1]} {
        wire metal1 [expr {$::x_rd - 0.6}] $y_top [expr {max($left, $::x_vcc + 0.3)}] $y_top 0.4
    }
    if {[lindex $supplies 0] eq "vcc"} {
        rect nwell [expr {$x0 - 0.3}] [expr {$y0 - 0.5}] [expr {$left + 0.3}] [expr {$y_lower - 0.06}]
    }
    if {[lindex $supplies 1] eq "vcc"} {
        rect nwell [expr {$x0 - 0.3}] [expr {$y_upper + 0.06}] [expr {$left + 0.3}] [expr {$y_top + 0.5}]
    }
    return $result
}

# The controller and the trip reference's enables fold into two rows over
# the middle of the sensing row, back to back on their pmos: the lower row
# holds nmos under pmos and the upper row pmos under nmos, so the two share
# the vcc rail and one n-well. Each gate stands next to its loads, bn's
# driver and the even clamp gates in the lower row beside the sensing row,
# and the four-input stacks of the upper row stand over those of the lower
# row, so the inputs they share meet on short risers. A gap is an empty
# column that keeps the stacks in line.
set lower_logic {
    ties
    {xctrl/xnl xctrl/xpl} {xctrl/xnlb xctrl/xplb} {xctrl/xna xctrl/xpa}
    {xctrl/xne1 xctrl/xpe1} {xctrl/xne2 xctrl/xpe2} {xctrl/xnb xctrl/xpb}
    {xctrl/xnd1 xctrl/xpd1} {xctrl/xnd2 xctrl/xpd2} {xctrl/xnd3 xctrl/xpd3} {xctrl/xnd4 xctrl/xpd4}
    {xctrl/xn2a xctrl/xp1a} {xctrl/xnz1 xctrl/xpz1} {xctrl/xnz2 xctrl/xpz2}
    {xctrl/xnc xctrl/xpc} {xctrl/xncb xctrl/xpcb}
    ties
    {xtref/xn_rdb xtref/xp_rdb} {xtref/xn_msb xtref/xp_msb}
    {xtref/xn_enfb1 xtref/xp_enfb1} {xtref/xn_enfb2 xtref/xp_enfb2} {xtref/xn_enf xtref/xp_enf}
    {xtref/xn_enlb1 xtref/xp_enlb1} {xtref/xn_enlb2 xtref/xp_enlb2} {xtref/xn_enl xtref/xp_enl}
    ties
}
set upper_logic {
    ties
    gap gap gap gap
    {xctrl/xpo1 xctrl/xno1} {xctrl/xpo2 xctrl/xno2}
    {xctrl/xpq1 xctrl/xnq1} {xctrl/xpq2 xctrl/xnq2} {xctrl/xpq3 xctrl/xnq3} {xctrl/xpq4 xctrl/xnq4}
    {xctrl/xp1b xctrl/xn2b} {xctrl/xpy1 xctrl/xny1} {xctrl/xpy2 xctrl/xny2}
    {xctrl/xpcs xctrl/xncs}
    ties
}

# Tracks from the bottom. Lines that switch in every read and run side by
# side take tracks that are not adjacent where they can.
set lower_tracks {
    {rd}
    {bn xctrl/n2gate0 xtref/enfb xtref/enlb}
    {lenb xctrl/cbar ms fenf}
    {xctrl/abar xtref/msb fenl}
    {cselb xtref/rdb}
    {xctrl/n3even xctrl/p1gate0}
}
set upper_tracks {
    {xctrl/n3odd xctrl/p1gate1 cselb}
    {xctrl/abar xctrl/cbar}
    {bn xctrl/n2gate1}
    {csel}
}
set track_pitch 0.8
set stack_nodes {
    xctrl/zero1 xctrl/zero2 xctrl/zero3 xctrl/one1 xctrl/one2 xctrl/one3
    xctrl/evenmid xctrl/oddmid xctrl/zeromid xctrl/onemid xtref/enfs xtref/enls
}
set clamps [lmap letter {ties a c e g i k m o ties b d f h j l n p ties} {
    expr {$letter eq "ties" ? "ties" : [list xctrl/xn3$letter ""]}
}]

# Both rows start at one x, which centres the controller's part of the lower
# row over the middle ties of the sensing row.
set middle [expr {[column_x r3] - $ties_width / 2}]
set controller_columns [lrange $lower_logic 0 [lsearch -start 1 $lower_logic ties]]
set controller_width [expr {[llength [lsearch -all -not $controller_columns ties]] * 1.71 + 0.8 * [llength [lsearch -all $controller_columns ties]]}]
set x_logic [expr {$middle - $controller_width / 2}]
set y_logic [expr {max($y(enfb) + 0.6, [lindex [dict get $head active] 1] + 0.5)}]
set reach [dict create rd $x_rd xtref/rdb $x_rdb fenf $x_fenf fenl $x_fenl]
set lower [logic_row $lower_logic $lower_tracks $x_logic $y_logic {vss vcc} $reach]
set upper [logic_row $upper_logic $upper_tracks $x_logic [dict get $lower y_top] {vcc vss} $reach]
set logic_rows [list $lower $upper]

proc row_of {net} {
    foreach row $::logic_rows {
        if {[dict exists $row span $net]} {
            return $row
        }
    }
    fail "net $net has no track"
}
proc track {row net} {
    lindex [dict get $row span $net] 2
}

# Risers on metal4, each kept clear of the others. One that starts on the
# vcc sheet takes no via there.
set risers_drawn {}
proc riser {net x y1 y2 {from_sheet 0}} {
    foreach other $::risers_drawn {
        lassign $other other_net other_x low high
        if {$net ne $other_net && abs($x - $other_x) < 0.45 && min($y1, $y2) < $high + 0.3 && $low < max($y1, $y2) + 0.3} {
            fail "risers of $net and $other_net meet at x $x"
        }
    }
    lappend ::risers_drawn [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    if {!$from_sheet} {
        via via3 $x $y1 0
    }
    via via3 $x $y2 0
    wire metal4 $x $y1 $x $y2
}

# A net of both rows rises between its two tracks at the left end of the
# stretch they share.
dict for {net span} [dict get $upper pin] {
    if {![dict exists $lower pin $net]} continue
    foreach row $logic_rows {
        if {![dict exists $row span $net]} {
            fail "net $net of both rows lacks a track in one"
        }
    }
    lassign [dict get $lower span $net] low_from low_to low_y
    lassign [dict get $upper span $net] high_from high_to high_y
    set from [expr {max($low_from, $high_from)}]
    set to [expr {min($low_to, $high_to)}]
    if {$from > $to} {
        fail "the tracks of $net in the two rows do not overlap"
    }
    riser $net $from $low_y $high_y
}

# The even clamps stand left of the odd ones over the gates that drive
# them. n3even rises from the left end of its track and n3odd from the
# right end of its own, which keeps the two risers apart.
set clamp_risers [dict create \
    xctrl/n3even [lindex [dict get [row_of xctrl/n3even] span xctrl/n3even] 0] \
    xctrl/n3odd [lindex [dict get [row_of xctrl/n3odd] span xctrl/n3odd] 1]]
set bank [logic_row $clamps {{xctrl/n3even xctrl/n3odd}} \
    [expr {([dict get $clamp_risers xctrl/n3even] + [dict get $clamp_risers xctrl/n3odd]) / 2 - 14.1}] \
    [dict get $upper y_top] {vss vss} $clamp_risers 0]
foreach net {xctrl/n3even xctrl/n3odd} {
    riser $net [dict get $clamp_risers $net] [track [row_of $net] $net] [track $bank $net]
}

# bn, rd, rdb, the enables and the divider's gate down to the sensing row
lassign [dict get $lower span bn] from to
riser bn [expr {($from + $to) / 2}] $y(bn) [track $lower bn]
lassign [dict get $div G] gx gy
stack via2 via3 $gx $gy
square metal2 $gx $gy
riser rd $x_rd $gy [track [row_of rd] rd]
riser xtref/rdb $x_rdb ${supply.G.y} [track [row_of xtref/rdb] xtref/rdb]
riser fenf $x_fenf $y(fenf) [track [row_of fenf] fenf]
riser fenl $x_fenl $y(fenl) [track [row_of fenl] fenl]
lassign [dict get [row_of xtref/enfb] span xtref/enfb] from to
riser xtref/enfb [expr {($from + $to) / 2}] $y(enfb) [track [row_of xtref/enfb] xtref/enfb]

# Supplies. vss reaches the lower row's bottom rail and the upper row's top
# rail from the right end, and vcc the shared rail from the right end and
# from the sheet over every ties column of the sensing row.
set vcc_rail [dict get $lower y_top]
set vss_rails [list $y_logic [dict get $upper y_top]]
foreach rail $vss_rails {
    stack via1 via3 $x_vss $rail
}
riser vss $x_vss $y(vss) [dict get $upper y_top]
stack via1 via3 $x_vcc $vcc_rail
riser vcc $x_vcc $y(vccb) $vcc_rail
foreach {column x} $columns {
    if {$column ne "ties"} continue
    set x [expr {$x + $ties_width / 2}]
    stack via1 via3 $x $vcc_rail
    riser vcc $x $sheet_top $vcc_rail 1
}

# ports
foreach net {a b c cs len sl0 sl1 lenb csel cselb rd ms} {
    foreach row $logic_rows {
        if {[dict exists $row pin $net]} {
            pin $net {*}[dict get $row pin $net]
            break
        }
    }
}
foreach index [lsearch -all [lrepeat 16 bl] bl] {
    pin bl$index {*}[dict get $bank pin bl$index]
}
foreach index {0 1 2 3 4 5 6 7} {
    pin sn$index metal1 [expr {[column_x $index] + $at(n4f)}] [expr {$sheet_bottom - 0.15}]
    pin so$index metal1 [expr {[column_x $index] + $drain_x}] [expr {$sheet_bottom - 0.15}]
}
pin vcc metal4 [expr {$x_stripe_start + 0.5}] 1.5
pin vss metal2 [expr {$x_div + 1}] $y(vss)

set missing [lmap path [dict keys $devices] {if {[info exists placed($path)]} continue; set path}]
if {[llength $missing]} {
    fail "not placed: $missing"
}
select top cell
puts "ameread_core: [dict size $devices] devices, box [box values]"
gds write $env(CORE_GDS)
quit -noprompt
