# Schematic reader, device generator wrapper and the arbiter cell for gigso_core.tcl

# painting, in um on the 5 nm grid
proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc um {v} {return "[format %.3f [g $v]]um"}
proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
proc via1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc via2 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}
proc via3 {x y} {rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

# metal2 to metal4 on a metal3 pad
proc via23 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    via2 $x $y
    via3 $x $y
}
proc port_label {net x y layer} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# schematic
proc read_subckt {path name} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set inside 0
    set result [dict create ports {} params {} instances {}]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set result params $key $value
                } else {
                    dict lappend result ports $word
                }
            }
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            break
        } elseif {$inside && [string index [lindex $words 0] 0] eq "x"} {
            set first [lsearch -glob $words *=*]
            if {$first < 0} {set first [llength $words]}
            set params {}
            foreach word [lrange $words $first end] {
                regexp {^([^=]+)=(.*)$} $word -> key value
                dict set params $key $value
            }
            dict set result instances [lindex $words 0] [dict create \
                nets [lrange $words 1 $first-2] model [lindex $words $first-1] params $params]
        }
    }
    if {!$inside} {error "no subcircuit $name in $path"}
    return $result
}

proc bind {ports nets} {
    set map {}
    foreach port $ports net $nets {dict set map $port $net}
    return $map
}

proc spice_value {text params} {
    set e [string trim $text "{}' "]
    dict for {key value} $params {set P($key) $value}
    regsub -all {(^|[^0-9.A-Za-z_])([A-Za-z_][A-Za-z0-9_]*)} $e {\1$P(\2)} e
    return [g [expr $e]]
}

# Fingers: as few as keep each under fmax, with a finger width on the grid.
# Split fingers stay 0.9 um or wider, which two bars over the diffusion need.
# A width with no such split gets fewer, wider fingers and a taller row.
proc fingers {w} {
    set units [expr {round($w * 200)}]
    set least [expr {max(1, int(ceil($w / $::fmax - 1e-9)))}]
    for {set n $least} {$n <= 4 * $least} {incr n} {
        if {$units % $n == 0 && ($n == 1 || $units / $n >= 180)} {return $n}
    }
    for {set n [expr {$least - 1}]} {$n > 1} {incr n -1} {
        if {$units % $n == 0} {return $n}
    }
    return 1
}

# Islands: a device with a signal net on its diffusion is split into islands
# of one or two fingers, each with its own diffusion. Merging fingers, the
# extraction keeps one of them in hash order and multiplies its junction areas
# by the finger count. On shared diffusion an edge finger carries twice the
# drain area of an inner one, so that pick set the junction load of each node
# and left the two sides of a reference arbiter unequal by a few fF. Every
# finger of an island is alike, so the merged netlist is right whichever is kept.
proc islands {w nf} {
    if {$nf <= 2} {return [list 1 $nf]}
    set units [expr {round($w * 200)}]
    for {set n [expr {$nf + $nf % 2}]} {$n <= 2 * $nf} {incr n 2} {
        if {$units % $n == 0 && $units / $n >= 180} {return [list [expr {$n / 2}] 2]}
    }
    return [list $nf 1]
}

# Poly contacts on one side only, the side facing the gate's channel. A
# finger too narrow for two bars has its column lengthened downwards
# (read_device), so its contact stays on top.
proc make_device {model w l side split} {
    set nf [fingers $w]
    set copies 1
    set per $nf
    if {$split} {lassign [islands $w $nf] copies per}
    set fw [expr {$w / ($copies * $per)}]
    if {$fw < 0.9} {set side top}
    set top [expr {$side eq "top"}]
    set name [string map {. p sky130_fd_pr__ gigso_} [format "%s_w%.3f_l%.2f_nf%d_%s" $model $fw $l $per [string index $side 0]]]
    set result [dict create cell $name model $model nf $per copies $copies]
    if {$name in $::generated} {return $result}
    lappend ::generated $name

    box 0 0 0 0
    set inst dev[incr ::device_count]
    magic::gencell sky130::$model $inst w [format %.3f $fw] l $l nf $per guard 0 topc $top botc [expr {!$top}]

    # The generator names a cell by a short hash of its parameters, and two
    # sizes can share one, the second drawing over the first. Each cell is
    # renamed at once, so that the next hash finds its name free.
    cellname rename [instance list celldef $inst] $name
    return $result
}
set generated {}

# Geometry of a generated device, in its own coordinates: contact columns,
# poly contact pads, and the gate buses and strap that the wiring adds.
proc read_device {path {copies 1} {per 1}} {
    set f [open $path]
    set layer ""
    set shapes {}
    set unit 0.01
    foreach line [split [read $f] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {set unit [expr {0.01 * $num / $den}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $unit}}]
        }
    }
    close $f

    # islands side by side, a diffusion spacing apart
    set pitch 0.0
    if {$copies > 1} {
        set diff [bounds [concat {*}[lmap {layer list} $shapes {expr {[regexp {diff|mos} $layer] ? $list : {}}}]]]
        set pitch [expr {ceil(([lindex $diff 2] - [lindex $diff 0] + 0.27) * 200) / 200.0}]
        set copied {}
        dict for {layer list} $shapes {
            for {set i 0} {$i < $copies} {incr i} {
                set dx [expr {($i - ($copies - 1) / 2.0) * $pitch}]
                foreach r $list {
                    lassign $r x0 y0 x1 y1
                    dict lappend copied $layer [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
                }
            }
        }
        set shapes $copied
    }
    set all {}
    set gates {}
    dict for {layer list} $shapes {
        lappend all {*}$list
        if {[regexp {^[np]mos} $layer]} {lappend gates {*}$list}
    }
    set box [bounds $all]
    set diff [bounds $gates]
    set yc [expr {([lindex $diff 1] + [lindex $diff 3]) / 2.0}]
    set metal [concat [dict get $shapes metal1] [dict_get $shapes viali]]

    set cols {}
    foreach c [concat [dict_get $shapes ndiffc] [dict_get $shapes pdiffc]] {
        lassign $c x0 y0 x1 y1
        set hits {}
        foreach m $metal {
            if {[lindex $m 0] <= $x1 && [lindex $m 2] >= $x0 && [lindex $m 1] > [lindex $diff 1] - 0.1 && [lindex $m 3] < [lindex $diff 3] + 0.1} {lappend hits $m}
        }
        lassign [bounds $hits] mx0 my0 mx1 my1
        dict set cols [format %.3f [expr {($x0 + $x1) / 2.0}]] [list $my0 $my1 [expr {($mx1 - $mx0) / 2.0}]]
    }
    # A column too short for two bars is lengthened downwards; only single
    # fingers are that short, and they have no poly contact below. Columns
    # count from the left edge of their island, even ones for the drain.
    set columns {}
    set i 0
    foreach cx [lsort -real [dict keys $cols]] {
        lassign [dict get $cols $cx] y0 y1 hw
        lappend columns [list $cx [expr {min($y0, $y1 - 0.9)}] $y1 $hw [expr {$i % ($per + 1) % 2}]]
        incr i
    }
    set low [expr {min([lindex $box 1], [lindex $columns 0 1])}]
    set box [lreplace $box 1 1 $low]

    set top {}
    set bottom {}
    foreach c [dict_get $shapes polycont] {
        lassign $c x0 y0 x1 y1
        set hits {}
        foreach m $metal {
            if {[lindex $m 0] <= $x1 && [lindex $m 2] >= $x0 && [lindex $m 1] <= $y1 && [lindex $m 3] >= $y0} {lappend hits $m}
        }
        if {$y0 > $yc} {lappend top [bounds $hits]} else {lappend bottom [bounds $hits]}
    }
    set buses {}
    foreach pads [list $top $bottom] which {top bottom} {
        if {[llength $pads] == 0} continue
        lassign [bounds $pads] x0 y0 x1 y1
        if {$x1 - $x0 < 1.0} {
            set xm [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$xm - 0.5}]
            set x1 [expr {$xm + 0.5}]
        }
        if {$which eq "top"} {set y1 [expr {$y0 + 0.3}]} else {set y0 [expr {$y1 - 0.3}]}
        dict set buses $which [list $x0 $y0 $x1 $y1]
    }
    set strap {}
    if {[dict size $buses] == 2} {
        set xs [expr {[lindex $columns end 0] + 0.27}]
        set strap [list $xs [lindex [dict get $buses bottom] 1] [expr {$xs + 0.2}] [lindex [dict get $buses top] 3]]
        foreach which {top bottom} {dict set buses $which [lreplace [dict get $buses $which] 2 2 [expr {$xs + 0.2}]]}
    }
    set ext [bounds [concat [list $box] [dict values $buses] [expr {$strap eq "" ? {} : [list $strap]}]]]
    lassign $ext x0 y0 x1 y1
    set offsets {}
    for {set i 0} {$i < $copies} {incr i} {lappend offsets [expr {($i - ($copies - 1) / 2.0) * $pitch}]}
    return [dict create columns $columns buses $buses strap $strap yc $yc offsets $offsets \
        x0 [expr {$x0 - 0.1}] x1 [expr {$x1 + 0.1}] below [expr {$yc - $y0}] above [expr {$y1 - $yc}]]
}

proc bounds {rects} {
    set b {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set b [list [expr {min([lindex $b 0], $x0)}] [expr {min([lindex $b 1], $y0)}] \
                    [expr {max([lindex $b 2], $x1)}] [expr {max([lindex $b 3], $y1)}]]
    }
    return $b
}
proc dict_get {d key} {expr {[dict exists $d $key] ? [dict get $d $key] : {}}}


# grid positions within lo..hi, nearest to want first
proc candidates {lo hi want} {
    set xs {}
    for {set x [expr {ceil($lo * 20) / 20.0}]} {$x <= $hi + 1e-9} {set x [expr {$x + 0.05}]} {
        lappend xs [list [expr {abs($x - $want)}] $x]
    }
    return [lmap pair [lsort -real -index 0 $xs] {lindex $pair 1}]
}

# Free x for a metal3 vertical over y0..y1, nearest to want within lo..hi.
# It may overlap a shape of its own net, never come near one without touching.
# Two verticals of one net that overlap in part keep their via2 cuts at least
# 0.4 um apart in y, because the cuts would otherwise sit closer than via2.2.
proc find_x {net lo hi want y0 y1 {vias {}}} {
    foreach x [candidates $lo $hi $want] {
        set clear 1
        foreach r $::occupied {
            lassign $r rx0 ry0 rx1 ry1 rnet rvias
            if {$rnet eq $net && $x - 0.17 < $rx1 && $x + 0.17 > $rx0 && $y0 < $ry1 && $y1 > $ry0} {
                set dx [expr {abs($x - ($rx0 + $rx1) / 2.0)}]
                if {$dx > 0.001 && $dx < 0.4} {
                    foreach v $vias {
                        foreach rv $rvias {if {abs($v - $rv) < 0.4} {set clear 0}}
                    }
                }
                if {$clear} continue
                break
            }
            if {$x - 0.17 < $rx1 + 0.3 && $x + 0.17 > $rx0 - 0.3 && $y0 < $ry1 + 0.3 && $y1 > $ry0 - 0.3} {
                set clear 0
                break
            }
        }
        if {$clear} {return [g $x]}
    }
    return ""
}

# free x for a metal4 pin over y0..y1 with its via pad at ty, nearest to want
proc find_pin_x {net lo hi want ty y0 y1} {
    foreach x [candidates $lo $hi $want] {
        set clear 1
        foreach r $::occupied {
            lassign $r rx0 ry0 rx1 ry1 rnet
            if {$rnet eq $net && $x - 0.17 < $rx1 && $x + 0.17 > $rx0 && $ty - 0.36 < $ry1 && $ty + 0.36 > $ry0} continue
            if {$x - 0.17 < $rx1 + 0.3 && $x + 0.17 > $rx0 - 0.3 && $ty - 0.36 < $ry1 + 0.3 && $ty + 0.36 > $ry0 - 0.3} {
                set clear 0
                break
            }
        }
        foreach r $::occupied4 {
            lassign $r rx0 ry0 rx1 ry1
            if {!$clear} break
            if {$x - 0.2 < $rx1 + 0.3 && $x + 0.2 > $rx0 - 0.3 && $y0 < $ry1 + 0.3 && $y1 > $ry0 - 0.3} {set clear 0}
        }
        if {$clear} {return [g $x]}
    }
    return ""
}

proc net_of {local nets} {
    if {![dict exists $nets $local]} {return $local}
    return [expr {[dict get $nets $local] in {vdda vssa} ? [dict get $nets $local] : $local}]
}

# Buses, strap and source/drain bars of one placed device. Returns its
# terminals: net and the places (y, x range) a vertical may land on.
proc wire_device {d ox oy sign sx0 sx1 netlist {inner_drain 0}} {
    lassign $netlist dnet gnet snet
    set gate {}
    dict for {which b} [dict get $d buses] {
        lassign $b x0 y0 x1 y1
        # A bus below the device spans the slot, so that its vertical can
        # dodge those that rise from the row below.
        set bx0 [expr {min($ox + $sign * $x0, $ox + $sign * $x1)}]
        set bx1 [expr {max($ox + $sign * $x0, $ox + $sign * $x1)}]
        if {$which eq "bottom"} {
            set bx0 [expr {min($bx0, $sx0 + 0.15)}]
            set bx1 [expr {max($bx1, $sx1 - 0.15)}]
        }
        rect metal1 $bx0 [expr {$oy + $y0}] $bx1 [expr {$oy + $y1}]
        lappend gate [list [expr {$oy + ($y0 + $y1) / 2.0}] [expr {$bx0 + 0.16}] [expr {$bx1 - 0.16}]]
    }
    if {[dict get $d strap] ne ""} {
        lassign [dict get $d strap] x0 y0 x1 y1
        rect metal1 [expr {$ox + $sign * $x0}] [expr {$oy + $y0}] [expr {$ox + $sign * $x1}] [expr {$oy + $y1}]
    }
    set terms [list [list $gnet gate $gate]]

    set columns [dict get $d columns]
    # drains along the top of the diffusion, sources along the bottom
    lassign [lindex $columns 0] cx cy0 cy1
    set yd [expr {$oy + $cy1 - 0.2}]
    set ys [expr {$oy + $cy0 + 0.2}]
    foreach col $columns {
        lassign $col cx y0 y1 hw odd
        set x [expr {$ox + $sign * $cx}]
        set y [expr {$odd != $inner_drain ? $ys : $yd}]
        rect metal1 [expr {$x - $hw}] [expr {$oy + $y0}] [expr {$x + $hw}] [expr {$oy + $y1}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        via1 $x $y
    }
    foreach y [list $yd $ys] net [list $dnet $snet] {
        rect metal2 [expr {$sx0 + 0.1}] [expr {$y - 0.14}] [expr {$sx1 - 0.1}] [expr {$y + 0.14}]
        lappend terms [list $net bar [list [list $y [expr {$sx0 + 0.3}] [expr {$sx1 - 0.3}]]]]
    }
    return $terms
}

# One arbiter: rows of devices with track channels between them, metal3
# verticals from the devices to the tracks, and its pins on metal4.
# The half on the left holds side a; the other half is its mirror image.
proc draw_arbiter {name} {
    global cells rows devices channels track_y row_y tap_y height nwell_top core_ports arbiter stage lanes
    set info [dict get $cells $name]
    set nets [dict get $info nets]
    load gigso_arb_[string range $name 1 end]

    # slot widths, the same in both halves
    set half 0.0
    foreach {row pairs} $rows {
        set sum 0.0
        foreach pair $pairs {
            set sw $::slot_min
            foreach dev $pair {
                set d [dict get $devices [dict get $info dev $dev]]
                set sw [expr {max($sw, [dict get $d x1] - [dict get $d x0] + 0.6)}]
            }
            dict set slot_width $row $pair [g $sw]
            set sum [expr {$sum + [g $sw]}]
        }
        set half [expr {max($half, $sum)}]
    }
    set half [g [expr {$half + 0.15 + $lanes}]]
    set width [expr {2 * $half}]
    dict set cells $name width $width
    set span [list [list 0.45 [expr {$half - 0.45}]] [list [expr {$half + 0.45}] [expr {$width - 0.45}]]]

    # devices, left half first; jobs are the verticals still to be placed
    set jobs {}
    foreach {row pairs} $rows {
        set ry [dict get $row_y $row]
        set used 0.15
        foreach pair $pairs {
            set sw [dict get $slot_width $row $pair]
            foreach dev $pair {
                set side [expr {$dev eq [lindex $pair 0] ? "a" : "b"}]
                set d [dict get $devices [dict get $info dev $dev]]
                set flip [expr {$side ne "a"}]
                set sx0 [expr {$flip ? $half + $used : $half - $used - $sw}]
                set sx1 [expr {$sx0 + $sw}]
                set mid [expr {([dict get $d x0] + [dict get $d x1]) / 2.0}]
                set oy [g [expr {$ry - [dict get $d yc]}]]
                if {$flip} {
                    set ox [g [expr {($sx0 + $sx1) / 2.0 + $mid}]]
                    foreach dx [dict get $d offsets] {
                        getcell [dict get $d cell] h child 0 0 parent [um [expr {$ox - $dx}]] [um $oy]
                    }
                } else {
                    set ox [g [expr {($sx0 + $sx1) / 2.0 - $mid}]]
                    foreach dx [dict get $d offsets] {
                        getcell [dict get $d cell] child 0 0 parent [um [expr {$ox + $dx}]] [um $oy]
                    }
                }
                set local [lrange [dict get $arbiter instances $dev nets] 0 2]
                if {$dev in $::turned} {set local [lreverse $local]}

                # The middle column of a two-finger island has half the
                # junction of the edges, so it takes the net nearer the mutex.
                set inner_drain 0
                if {[dict get $d nf] == 2 && [dict get $d copies] > 1} {
                    set inner_drain [expr {[sensitivity [lindex $local 0]] > [sensitivity [lindex $local 2]]}]
                }
                foreach term [wire_device $d $ox $oy [expr {$flip ? -1 : 1}] $sx0 $sx1 [lmap n $local {net_of $n $nets}] $inner_drain] {
                    lassign $term net kind options
                    set room 0
                    foreach option $options {set room [expr {max($room, [lindex $option 2] - [lindex $option 1])}]}
                    lappend jobs [list [dict get $stage $row] $room $net $kind $options]
                }
            }
            set used [expr {$used + $sw}]
        }
    }

    # Tracks each net may use: height and x range. A pair's first net runs in
    # the left half.
    set tracks {}
    foreach {part slots} $channels {
        foreach slot $slots ty [dict get $track_y $part] {
            foreach net $slot range [list [lindex $span 0] [lindex $span 1]] {
                if {[llength $slot] == 1} {set range [list 0.45 [expr {$width - 0.45}]]}
                dict lappend tracks $net [list $ty {*}$range]
            }
        }
    }
    set track_of [list apply {{tracks net} {dict get $tracks $net}} $tracks]

    # Cell pins on metal4: spine inputs leave at the bottom before the bank is
    # wired, the rest at the top once their tracks are known.
    foreach port {a b ya yb en t0 t1 t2} {
        set net [dict get $nets $port]
        if {$net in {vdda vssa} || !($net in $core_ports)} continue
        lappend jobs [list [expr {$port in {a b} ? 1 : 3}] 1e9 $port pin {}]
    }

    # A metal3 vertical for every job, the least room first. Staged, the mutex
    # rows and the spine taps come before the bank, so that a graded arbiter
    # and its twin place them alike; a cell too tight for that is done unstaged.
    foreach staged {1 0} {
        set ::occupied {}
        set ::occupied4 {}
        set verticals {}
        set points {}
        set pins {}
        set x ""
        set ordered [lsort -real -index 1 $jobs]
        if {$staged} {set ordered [lsort -integer -index 0 $ordered]}
        foreach job $ordered {
            lassign $job order room net kind options
            set tries {}
            if {$kind eq "pin"} {
                lassign [lindex [{*}$track_of $net] 0] ty lo hi
                if {$net in {a b}} {
                    set want [expr {($lo + $hi) / 2.0}]
                    set y0 0
                    set y1 [expr {$ty + 0.2}]
                } else {
                    set want [expr {($lo + $hi) / 2.0}]
                    if {[dict exists $points "$ty $net"]} {
                        set xs [dict get $points "$ty $net"]
                        set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
                    }
                    set y0 [expr {$ty - 0.2}]
                    set y1 $height
                }
                lappend tries [list $ty $ty $lo $hi $want $y0 $y1]
            } else {
                set near {}
                foreach option $options {
                    lassign $option ya olo ohi
                    foreach track [{*}$track_of $net] {
                        lassign $track ty tlo thi
                        set lo [expr {max($olo, $tlo)}]
                        set hi [expr {min($ohi, $thi)}]
                        set y0 [expr {min($ya, $ty) - 0.17}]
                        set y1 [expr {max($ya, $ty) + 0.17}]
                        if {$y1 - $y0 < 0.75} {
                            if {$ty > $ya} {set y1 [expr {$y0 + 0.75}]} else {set y0 [expr {$y1 - 0.75}]}
                        }
                        lappend near [list [expr {abs($ty - $ya)}] [list $ya $ty $lo $hi [expr {($lo + $hi) / 2.0}] $y0 $y1]]
                    }
                }
                foreach item [lsort -real -index 0 $near] {lappend tries [lindex $item 1]}
            }
            set x ""
            foreach try $tries {
                lassign $try ya ty lo hi want y0 y1
                if {$kind eq "pin"} {
                    set x [find_pin_x $net $lo $hi $want $ty $y0 $y1]
                } else {
                    set x [find_x $net $lo $hi $want $y0 $y1 [list $ya $ty]]
                }
                if {$x ne ""} break
            }
            if {$x eq ""} {
                if {$staged} break
                error "$name: no room for a vertical of $net"
            }
            if {$kind eq "pin"} {
                lappend ::occupied [list [expr {$x - 0.17}] [expr {$ty - 0.36}] [expr {$x + 0.17}] [expr {$ty + 0.36}] $net]
                lappend ::occupied4 [list [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1]
            } else {
                lappend ::occupied [list [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1 $net [list $ya $ty]]
            }
            dict lappend points "$ty $net" $x
            if {$kind eq "pin"} {
                lappend pins [list $net $x [expr {$net in {a b} ? "south" : "north"}] $ty $y0 $y1]
            } else {
                lappend verticals [list $x $y0 $y1 $ya $ty $kind]
            }
        }
        if {$x ne ""} break
    }
    puts "$name: [expr {$staged ? "staged" : "unstaged"}], [format %.2f $width] um wide"

    foreach pin $pins {
        lassign $pin net x dir ty y0 y1
        rect metal4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
        via23 $x $ty
    }

    # metal3 verticals with their vias
    foreach v $verticals {
        lassign $v x y0 y1 ya ty kind
        rect metal3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1
        via2 $x $ty
        if {$kind eq "gate"} {
            via1 $x $ya
            rect metal2 [expr {$x - 0.23}] [expr {$ya - 0.15}] [expr {$x + 0.23}] [expr {$ya + 0.15}]
        }
        via2 $x $ya
    }

    # tracks, supply rails and tap strips
    foreach {part slots} $channels {
        foreach slot $slots ty [dict get $track_y $part] {
            if {$slot in {vssa vdda}} {
                set rail [dict exists $tap_y $part,$ty]
                set hw [expr {$rail ? 0.2 : 0.14}]
                rect metal2 0 [expr {$ty - $hw}] $width [expr {$ty + $hw}]
                foreach x [dict_get $points "$ty $slot"] {via2 $x $ty}
                if {$rail} {
                    set diff [dict get $tap_y $part,$ty]
                    rect $diff 0 [expr {$ty - 0.25}] $width [expr {$ty + 0.25}]
                    rect ${diff}cont 0.35 [expr {$ty - 0.085}] [expr {$width - 0.35}] [expr {$ty + 0.085}]
                    rect locali 0 [expr {$ty - 0.085}] $width [expr {$ty + 0.085}]
                    rect viali 0.35 [expr {$ty - 0.085}] [expr {$width - 0.35}] [expr {$ty + 0.085}]
                    rect metal1 0 [expr {$ty - 0.2}] $width [expr {$ty + 0.2}]
                    rect via1 0.35 [expr {$ty - 0.13}] [expr {$width - 0.35}] [expr {$ty + 0.13}]
                }
            }
        }
    }
    dict for {key xs} $points {
        lassign $key ty net
        if {$net in {vssa vdda}} continue
        if {$net eq "en"} {
            # stops short of the cell edges; gigso_core.tcl bridges neighbours on the same enable
            rect metal2 0.3 [expr {$ty - 0.14}] [expr {$width - 0.3}] [expr {$ty + 0.14}]
        } else {
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {$ty - 0.14}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] [expr {$ty + 0.14}]
        }
        foreach x $xs {via2 $x $ty}
    }
    rect nwell 0 0 $width $nwell_top
    return [lmap pin $pins {lrange $pin 0 2}]
}

proc sensitivity {net} {
    foreach {rank nets} {3 {qa qb} 2 {na nb} 0 {vdda vssa}} {
        if {$net in $nets} {return $rank}
    }
    return 1
}

proc cell_x {name x} {
    set at [dict get $::cells $name at]
    if {$name in $::flipped} {return [expr {$at + [dict get $::cells [dict get $::cells $name drawn] width] - $x}]}
    return [expr {$at + $x}]
}

proc spine_track {y x0 x1} {rect metal3 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]}
