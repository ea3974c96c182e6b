# gigso_core layout: twelve arbiters in one row over a shielded START/STOP pair.
# Magic runs it in the output folder (make layout). Every W and L comes from spice/.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [pwd]
source [file join $root layout gigso_parts.tcl]

# widest finger, and the device slots of each row from the cell centre out
set fmax 4.0
set rows {
    p  {{xfap xfbp} {xpa2 xpb2} {xpa1 xpb1}}
    n1 {{xna2 xnb2} {xna1 xnb1} {xfan xfbn}}
    n2 {{xna3 xnb3} {xfaf xfbf}}
    n3 {{xnt0 xnd0} {xnt1 xnd1} {xnt2 xnd2}}
    n4 {{xnc0 xne0} {xnc1 xne1} {xnc2 xne2}}
}

# Channel tracks from the bottom up. A pair shares one height, its side a net
# in the side a half. The pfets sit at the bottom, so that the spine inputs
# reach their track over the shortest metal4.
set channels {
    c0 {vdda}
    c1 {{a b} vssa qa qb {ya yb}}
    c2 {{fa fb} {oa ob} en vdda vssa}
    c3 {{na nb} vdda vssa t0 t1 t2}
    c4 {{c0 d0} {c1 d1} {c2 d2} vssa}
    c5 {vssa}
}
set stack {c0 p c1 n1 c2 n2 c3 n3 c4 n4 c5}

# tap strips: channel, supply track and diffusion
set tapped {c0 vdda nsubdiff c1 vssa psubdiff c3 vssa psubdiff c5 vssa psubdiff}

# devices with the source along the top, each bar facing its net's channel
set turned {xna1 xnb1 xfan xfbn xna3 xnb3 xfaf xfbf xnt0 xnt1 xnt2 xnd0 xnd1 xnd2}

# side of the poly contacts, facing the channel with the gate nets
set gate_side {p top n1 bottom n2 bottom n3 bottom n4 bottom}

# routing order: mutex rows first, then the spine pins, the bank, the rest
set stage {p 0 n1 0 n2 0 n3 2 n4 2}

# Free margin at the outer edge of each half, and the narrowest slot. A slot
# takes three verticals, with room for one from the row below to pass.
set lanes 0.3
set slot_min 3.2

# schematic
set arbiter [read_subckt $root/spice/gigso_arbiter.spice gigso_arbiter]
set core [read_subckt $root/spice/gigso_core.spice gigso_core]
set core_ports [dict get $core ports]

# Row order. The right half is a flipped copy of the left: A4 to A7, REF2 and
# the right dummy take their A input from STOP, so each is drawn as its twin.
set order {xdummy_l xa0 xa1 xa2 xa3 xr1 xr2 xa4 xa5 xa6 xa7 xdummy_r}
set copies {xr2 xr1 xa4 xa3 xa5 xa2 xa6 xa1 xa7 xa0 xdummy_r xdummy_l}
set flipped {xr2 xa4 xa5 xa6 xa7 xdummy_r}

# devices, generated once each
load gigso_scratch
set devices {}
foreach {row pairs} $rows {
    foreach dev [concat {*}$pairs] {dict set row_of $dev $row}
}
foreach name $order {
    set inst [dict get $core instances $name]
    dict set cells $name nets [bind [dict get $arbiter ports] [dict get $inst nets]]
    if {[dict exists $copies $name]} continue
    set params [dict merge [dict get $arbiter params] [dict get $inst params]]
    foreach {dev info} [dict get $arbiter instances] {
        set w [spice_value [dict get $info params w] $params]
        set l [spice_value [dict get $info params l] $params]
        lassign [dict get $info nets] drain gate source
        set split [expr {$drain ni {vdda vssa} || $source ni {vdda vssa}}]
        set key [list [dict get $info model] $w $l [dict get $gate_side [dict get $row_of $dev]] $split]
        if {![dict exists $devices $key]} {dict set devices $key [make_device {*}$key]}
        dict set cells $name dev $dev $key
    }
}
writeall force
dict for {key def} $devices {
    dict set devices $key [dict merge $def [read_device $out/[dict get $def cell].mag [dict get $def copies] [dict get $def nf]]]
}

# heights shared by every cell, so that rails and tap strips abut
set y 0.0
set tap_y {}
foreach part $stack {
    if {[dict exists $channels $part]} {
        set y [expr {$y + 0.45}]
        set ys {}
        foreach slot [dict get $channels $part] {
            set tap 0
            foreach {tp net diff} $tapped {
                if {$tp eq $part && $net eq $slot && ![dict exists $tap_y $part]} {set tap $diff}
            }
            if {$tap ne "0"} {set y [expr {$y + 0.3}]}
            lappend ys [g $y]
            if {$tap ne "0"} {
                dict set tap_y $part,[g $y] $tap
                dict set tap_y $part 1
            }
            set y [expr {$y + ($tap ne "0" ? 0.9 : 0.5)}]
        }
        set y [expr {$y - ($tap ne "0" ? 0.15 : 0.05)}]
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
set height [g $y]
set nwell_top [g [expr {[dict get $row_y p] + [lindex [dict get $row_span p] 1] + 0.3}]]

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

# The feed sits between REF1 and REF2. The graded cells need not match in
# width, so that can be off the middle of the row.
set centre [dict get $cells xr2 at]
rect nwell -0.6 0 [expr {$row_width + 0.6}] $nwell_top

# Spine pair on metal3: shield, inner track, shield, outer track, shield.
# The gap to the shields is wide and nothing is drawn beneath, because the
# wire capacitance of the spines sets the input edge rate of every arbiter.
set gap 2.0
set pitch [expr {0.4 + $gap}]
set y_shield1 -0.5
set y_inner [expr {$y_shield1 - $pitch}]
set y_shield2 [expr {$y_inner - $pitch}]
set y_outer [expr {$y_shield2 - $pitch}]
set y_shield3 [expr {$y_outer - $pitch}]
set bottom [expr {$y_shield3 - 1.2}]
set x_left -2.8
set x_right [expr {$row_width + 2.8}]

# Enable tracks. Neighbours on the same enable are bridged across their common
# edge, so the graded cells on each side share run and the references cal.
set en_y [lindex [dict get $track_y c2] [lsearch [dict get $channels c2] en]]
foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
    set net [dict get $cells $left nets en]
    if {$net in {vdda vssa} || $net ne [dict get $cells $right nets en]} continue
    set edge [dict get $cells $right at]
    rect metal2 [expr {$edge - 0.5}] [expr {$en_y - 0.14}] [expr {$edge + 0.5}] [expr {$en_y + 0.14}]
}

# taps from each arbiter input down to its track, and the output pins
set run_x {}
set reach {}
foreach name $order {
    set drawn [dict get $cells $name drawn]
    set nets [dict get $cells $name nets]
    foreach pin [dict get $cells $drawn pins] {
        lassign $pin port px dir
        set net [dict get $nets $port]
        set cx [cell_x $name $px]
        if {$dir eq "north"} {
            port_label $net $cx [expr {$height - 0.3}] metal4
            if {$net eq "run"} {lappend run_x $cx}
            continue
        }
        set inner [expr {$port eq "a"}]
        set half [expr {$cx < $centre ? "left" : "right"}]
        set track [expr {$inner ? "inner" : "outer"}]
        set want [dict get {left,inner s left,outer p right,inner p right,outer s} $half,$track]
        if {$net ne $want} {error "$name $port is $net but lands on $want"}
        set ty [set y_$track]
        rect metal4 [expr {$cx - 0.2}] [expr {$ty - 0.2}] [expr {$cx + 0.2}] 0
        via3 $cx $ty
        dict lappend reach $half,$track $cx
    }
}

# Crossover at the centre feed: START drops from the inner to the outer track
# on metal3, STOP bridges over it on metal4 at the height of the middle
# shield, which is cut there.
set cross 0.8
set xp0 [expr {$centre - $cross}]
set xp1 [expr {$centre + $cross}]
spine_track $y_inner [expr {[tcl::mathfunc::min {*}[dict get $reach left,inner]] - 0.35}] [expr {$centre + 0.2}]
spine_track $y_outer [expr {$centre - 0.2}] [expr {[tcl::mathfunc::max {*}[dict get $reach right,outer]] + 0.35}]
spine_track $y_outer [expr {[tcl::mathfunc::min {*}[dict get $reach left,outer]] - 0.35}] [expr {$xp0 + 0.25}]
spine_track $y_inner [expr {$xp1 - 0.25}] [expr {[tcl::mathfunc::max {*}[dict get $reach right,inner]] + 0.35}]
rect metal3 [expr {$centre - 0.2}] [expr {$y_outer - 0.2}] [expr {$centre + 0.2}] [expr {$y_inner + 0.2}]
via3 $xp0 $y_outer
rect metal4 [expr {$xp0 - 0.2}] [expr {$y_outer - 0.2}] [expr {$xp0 + 0.2}] [expr {$y_shield2 + 0.2}]
rect metal4 [expr {$xp0 - 0.2}] [expr {$y_shield2 - 0.2}] [expr {$xp1 + 0.2}] [expr {$y_shield2 + 0.2}]
via3 $xp1 $y_inner

# The graded cells left and right of the references join on a metal3 strap
# above the row.
set run_y [expr {$height + 0.8}]
foreach cx $run_x {
    rect metal4 [expr {$cx - 0.2}] [expr {$height - 0.5}] [expr {$cx + 0.2}] [expr {$run_y + 0.2}]
    via3 $cx $run_y
}
rect metal3 [expr {[tcl::mathfunc::min {*}$run_x] - 0.2}] [expr {$run_y - 0.2}] [expr {[tcl::mathfunc::max {*}$run_x] + 0.2}] [expr {$run_y + 0.2}]

# feeds from the bottom edge
rect metal4 [expr {$centre - 0.2}] $bottom [expr {$centre + 0.2}] [expr {$y_outer + 0.2}]
via3 $centre $y_outer
port_label s $centre [expr {$bottom + 0.3}] metal4
rect metal4 [expr {$xp1 - 0.2}] $bottom [expr {$xp1 + 0.2}] [expr {$y_inner + 0.2}]
port_label p $xp1 [expr {$bottom + 0.3}] metal4

# shields
foreach ys [list $y_shield1 $y_shield3] {
    rect metal3 $x_left [expr {$ys - 0.2}] $x_right [expr {$ys + 0.2}]
}
rect metal3 $x_left [expr {$y_shield2 - 0.2}] [expr {$centre - 0.7}] [expr {$y_shield2 + 0.2}]
rect metal3 [expr {$centre + 0.7}] [expr {$y_shield2 - 0.2}] $x_right [expr {$y_shield2 + 0.2}]

# supply rails run out to straps at both ends, which also take the shields
set straps [list vssa [expr {$x_left + 1.6}] vdda [expr {$x_left + 0.6}] \
                 vssa [expr {$x_right - 1.6}] vdda [expr {$x_right - 0.6}]]
foreach {net xs} $straps {
    rect metal4 [expr {$xs - 0.2}] $bottom [expr {$xs + 0.2}] $height
    if {$net eq "vssa"} {foreach ys [list $y_shield1 $y_shield2 $y_shield3] {via3 $xs $ys}}
}
foreach part $stack {
    if {![dict exists $channels $part]} continue
    foreach slot [dict get $channels $part] ty [dict get $track_y $part] {
        if {$slot ni {vssa vdda}} continue
        set hw [expr {[dict exists $tap_y $part,$ty] ? 0.2 : 0.14}]
        rect metal2 $x_left [expr {$ty - $hw}] 0 [expr {$ty + $hw}]
        rect metal2 $row_width [expr {$ty - $hw}] $x_right [expr {$ty + $hw}]
        foreach {net xs} $straps {if {$net eq $slot} {via23 $xs $ty}}
    }
}
port_label vssa [expr {$x_left + 1.6}] [expr {$bottom + 0.3}] metal4
port_label vdda [expr {$x_left + 0.6}] [expr {$bottom + 0.3}] metal4

# outputs
cellname delete gigso_scratch
file delete [file join $out gigso_scratch.mag]
save gigso_core
writeall force
gds write [file join $out gigso_core.gds]
puts "gigso_core: [format %.2f [expr {$x_right - $x_left}]] x [format %.2f [expr {$height - $bottom}]] um, arbiter row height [format %.2f $height] um"
quit -noprompt
