# gigso_core layout: twelve arbiters in one row over a shielded START/STOP pair.
# Magic runs it in the output folder (make layout). Every W and L comes from spice/.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [pwd]
source [file join $root layout gigso_parts.tcl]

# widest finger, and the device slots of each row from the cell centre out
set fmax 2.0
set rows {
    p  {{xpa2 xpb2} {xpa1 xpb1} {xfap xfbp}}
    n1 {{xna2 xnb2} {xna1 xnb1} {xna3 xnb3} {xfan xfbn}}
    n2 {{xnt0 xnd0} {xnc0 xne0} {xnt1 xnd1} {xnc1 xne1} {xnt2 xnd2} {xnc2 xne2}}
}

# Channel tracks from the bottom up. A pair shares one height, its side a net
# in the side a half. The first track of c0, c2 and c3 sits on a tap strip.
set channels {
    c0 {vssa {c0 d0} {c1 d1} {c2 d2}}
    c1 {t0 t1 t2 vdda {na nb} vssa {fa fb}}
    c2 {vssa {a b} qa qb en {ya yb}}
    c3 {vdda}
}
set tapped {c0 psubdiff c2 psubdiff c3 nsubdiff}
set stack {c0 n2 c1 n1 c2 p c3}

# schematic
set arbiter [read_subckt $root/spice/gigso_arbiter.spice gigso_arbiter]
set core [read_subckt $root/spice/gigso_core.spice gigso_core]
set core_ports [dict get $core ports]

# Row order. Right-hand graded arbiters are drawn with side b on the left, so
# that once flipped they take STOP from the inner track like their left-hand
# twins. REF2 and the right dummy are flipped copies of REF1 and the left dummy.
set order {xdummy_l xa0 xa1 xa2 xa3 xr1 xr2 xa4 xa5 xa6 xa7 xdummy_r}
set copies {xr2 xr1 xdummy_r xdummy_l}
set flipped {xr2 xa4 xa5 xa6 xa7 xdummy_r}

# devices, generated once each
load gigso_scratch
set devices {}
foreach name $order {
    set inst [dict get $core instances $name]
    dict set cells $name nets [bind [dict get $arbiter ports] [dict get $inst nets]]
    if {[dict exists $copies $name]} continue
    set params [dict merge [dict get $arbiter params] [dict get $inst params]]
    dict set cells $name left [expr {$name in $flipped ? "b" : "a"}]
    foreach {dev info} [dict get $arbiter instances] {
        set w [spice_value [dict get $info params w] $params]
        set l [spice_value [dict get $info params l] $params]
        set key [list [dict get $info model] $w $l]
        if {![dict exists $devices $key]} {dict set devices $key [make_device {*}$key]}
        dict set cells $name dev $dev $key
    }
}
writeall force
dict for {key def} $devices {
    dict set devices $key [dict merge $def [read_device $out/[dict get $def cell].mag]]
}

# heights shared by every cell, so that rails and tap strips abut
set y 0.0
foreach part $stack {
    if {[dict exists $channels $part]} {
        set y [expr {$y + 0.45}]
        set ys {}
        foreach slot [dict get $channels $part] {
            set tap [expr {[llength $ys] == 0 && [dict exists $tapped $part]}]
            if {$tap} {set y [expr {$y + 0.3}]}
            lappend ys [g $y]
            set y [expr {$y + ($tap ? 0.9 : 0.5)}]
        }
        # a lone tap strip is the top of the cell, closed by the n-well margin
        set y [expr {$y - ($tap ? 0.6 : 0.05)}]
        dict set track_y $part $ys
    } else {
        set below 0.0
        set above 0.0
        foreach name [dict keys $cells] {
            if {![dict exists $cells $name dev]} continue
            foreach pair [dict get $rows $part] {
                foreach dev $pair {
                    set d [dict get $devices [dict get $cells $name dev $dev]]
                    set below [expr {max($below, [dict get $d below])}]
                    set above [expr {max($above, [dict get $d above])}]
                }
            }
        }
        dict set row_y $part [g [expr {$y + $below}]]
        dict set row_span $part [list $below $above]
        set y [expr {$y + $below + $above}]
    }
}
set height [g [expr {$y + 0.45}]]
set nwell_y [g [expr {[dict get $row_y p] - [lindex [dict get $row_span p] 0] - 0.3}]]

# arbiter cells
foreach name [dict keys $cells] {
    if {[dict exists $copies $name]} continue
    dict set cells $name pins [draw_arbiter $name]
}

# the row
load gigso_core
set x 0.0
foreach name $order {
    set drawn [expr {[dict exists $copies $name] ? [dict get $copies $name] : $name}]
    set width [dict get $cells $drawn width]
    if {$name in $flipped} {
        getcell gigso_arb_[string range $drawn 1 end] h child 0 0 parent [um [expr {$x + $width}]] 0um
    } else {
        getcell gigso_arb_[string range $drawn 1 end] child 0 0 parent [um $x] 0um
    }
    dict set cells $name at $x
    dict set cells $name drawn $drawn
    set x [expr {$x + $width}]
}
set row_width $x
set centre [expr {$row_width / 2.0}]
rect nwell -0.6 $nwell_y [expr {$row_width + 0.6}] $height

# spine pair: shield, inner track, shield, outer track, shield
set pitch 0.7
set y_shield1 -0.9
set y_inner [expr {$y_shield1 - $pitch}]
set y_shield2 [expr {$y_inner - $pitch}]
set y_outer [expr {$y_shield2 - $pitch}]
set y_shield3 [expr {$y_outer - $pitch}]
set bottom [expr {$y_shield3 - 1.6}]
set x_left -2.8
set x_right [expr {$row_width + 2.8}]

# taps from each arbiter input to its track
set reach {}
foreach name $order {
    set drawn [dict get $cells $name drawn]
    set nets [dict get $cells $name nets]
    foreach pin [dict get $cells $drawn pins] {
        lassign $pin port px dir
        set net [dict get $nets $port]
        set cx [cell_x $name $px]
        if {$dir eq "north"} {
            rect metal3 [expr {$cx - 0.17}] [expr {$height - 0.6}] [expr {$cx + 0.17}] $height
            port_label $net $cx [expr {$height - 0.3}] metal3
            continue
        }
        set inner [expr {$port eq [dict get $cells $drawn left]}]
        set half [expr {$cx < $centre ? "left" : "right"}]
        set track [expr {$inner ? "inner" : "outer"}]
        set want [dict get {left,inner s left,outer p right,inner p right,outer s} $half,$track]
        if {$net ne $want} {error "$name $port is $net but lands on $want"}
        set ty [set y_$track]
        rect metal3 [expr {$cx - 0.17}] [expr {$ty - 0.17}] [expr {$cx + 0.17}] 0
        via2 $cx $ty
        dict lappend reach $half,$track $cx
    }
}

# Crossover at the centre feed: START drops from the inner to the outer track
# on metal3, STOP climbs from the outer to the inner track on metal1, which is
# why the metal1 plane has a hole there.
set jog 0.5
set step 0.8
set xs0 [expr {$centre - $jog}]
set xs1 [expr {$centre + $jog}]
set xp0 [expr {$centre - $jog - $step}]
set xp1 [expr {$centre + $jog + $step}]
spine_track $y_inner [expr {min([tcl::mathfunc::min {*}[dict get $reach left,inner]], $xs0) - 0.35}] [expr {$xs0 + 0.2}]
spine_track $y_outer [expr {$xs1 - 0.2}] [expr {max([tcl::mathfunc::max {*}[dict get $reach right,outer]], $xs1) + 0.35}]
spine_track $y_outer [expr {min([tcl::mathfunc::min {*}[dict get $reach left,outer]], $xp0) - 0.35}] [expr {$xp0 + 0.2}]
spine_track $y_inner [expr {$xp1 - 0.2}] [expr {max([tcl::mathfunc::max {*}[dict get $reach right,inner]], $xp1) + 0.35}]
via2 $xs0 $y_inner
rect metal3 [expr {$xs0 - 0.17}] [expr {$y_outer - 0.17}] [expr {$xs0 + 0.17}] [expr {$y_inner + 0.17}]
rect metal3 [expr {$xs0 - 0.17}] [expr {$y_outer - 0.17}] [expr {$xs1 + 0.17}] [expr {$y_outer + 0.17}]
via2 $xs1 $y_outer
via1 $xp0 $y_outer
rect metal1 [expr {$xp0 - 0.2}] [expr {$y_outer - 0.2}] [expr {$xp0 + 0.2}] [expr {$y_inner + 0.2}]
rect metal1 [expr {$xp0 - 0.2}] [expr {$y_inner - 0.2}] [expr {$xp1 + 0.2}] [expr {$y_inner + 0.2}]
via1 $xp1 $y_inner

# feeds from the bottom edge
rect metal3 [expr {$centre - 0.17}] $bottom [expr {$centre + 0.17}] [expr {$y_outer + 0.17}]
port_label s $centre [expr {$bottom + 0.3}] metal3
set xfeed [expr {$xp1 + 0.7}]
rect metal3 [expr {$xfeed - 0.17}] $bottom [expr {$xfeed + 0.17}] [expr {$y_inner + 0.17}]
via2 $xfeed $y_inner
port_label p $xfeed [expr {$bottom + 0.3}] metal3

# shields and the vssa plane under the pair
set hole [list [expr {$xp0 - 0.6}] [expr {$y_outer - 0.5}] [expr {$xp1 + 0.6}] [expr {$y_inner + 0.5}]]
foreach ys [list $y_shield1 $y_shield2 $y_shield3] {
    rect metal2 $x_left [expr {$ys - 0.2}] $x_right [expr {$ys + 0.2}]
    rect via1 [expr {$x_left + 0.3}] [expr {$ys - 0.13}] [expr {[lindex $hole 0] - 0.3}] [expr {$ys + 0.13}]
    rect via1 [expr {[lindex $hole 2] + 0.3}] [expr {$ys - 0.13}] [expr {$x_right - 0.3}] [expr {$ys + 0.13}]
}
set plane_y0 [expr {$y_shield3 - 0.2}]
set plane_y1 [expr {$y_shield1 + 0.2}]
rect metal1 $x_left $plane_y0 [lindex $hole 0] $plane_y1
rect metal1 [lindex $hole 2] $plane_y0 $x_right $plane_y1
rect metal1 [lindex $hole 0] $plane_y0 [lindex $hole 2] [lindex $hole 1]
rect metal1 [lindex $hole 0] [lindex $hole 3] [lindex $hole 2] $plane_y1

# supply rails run out to straps at both ends, which also take the shields
set straps [list vssa [expr {$x_left + 1.6}] vdda [expr {$x_left + 0.6}] \
                 vssa [expr {$x_right - 1.6}] vdda [expr {$x_right - 0.6}]]
foreach {net xs} $straps {
    rect metal3 [expr {$xs - 0.2}] $bottom [expr {$xs + 0.2}] $height
    if {$net eq "vssa"} {foreach ys [list $y_shield1 $y_shield2 $y_shield3] {via2 $xs $ys}}
}
foreach part {c0 c1 c2 c3} {
    foreach slot [dict get $channels $part] ty [dict get $track_y $part] {
        if {$slot ni {vssa vdda}} continue
        set hw [expr {[dict exists $tapped $part] && $ty == [lindex [dict get $track_y $part] 0] ? 0.2 : 0.14}]
        rect metal2 $x_left [expr {$ty - $hw}] 0 [expr {$ty + $hw}]
        rect metal2 $row_width [expr {$ty - $hw}] $x_right [expr {$ty + $hw}]
        foreach {net xs} $straps {if {$net eq $slot} {via2 $xs $ty}}
    }
}
port_label vssa [expr {$x_left + 1.6}] [expr {$bottom + 0.3}] metal3
port_label vdda [expr {$x_left + 0.6}] [expr {$bottom + 0.3}] metal3

# outputs
cellname delete gigso_scratch
file delete [file join $out gigso_scratch.mag]
save gigso_core
writeall force
gds write [file join $out gigso_core.gds]
puts "gigso_core: [format %.2f [expr {$x_right - $x_left}]] x [format %.2f [expr {$height - $bottom}]] um, arbiter row height [format %.2f $height] um"
quit -noprompt
