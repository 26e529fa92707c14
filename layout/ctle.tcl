# sizes in um
set pair_w 3.5
set pair_l 0.15
set pair_units 8
set pair_pitch 2.2

set tail_w 2.0
set tail_l 0.5
set tail_nf 4
set tail_units 31
set mirror_nf 2
set tail_rows 6
set tail_pitch 3.4
# strip in the middle of each tail row, from the top row down
set tail_middle {A B mirror dummy B A}

set load_w 1.41
set load_l 2.84
set load_stripes 4
set degen_w 1.41
set degen_l 2.6

set cal_nw 0.5
set cal_pw 1.0
set pass_nw 4.0
set pass_nf 2
set pass_pw 8.0
set pass_pf 2
set park_nw 1.0
set park_pw 1.0

# bank units as capacitor side and switches {width fingers gate}, where every
# switch also gets a pull-down on each bank node, driven by the same gate
set bank {
    {13.05 {{8 2 code[0]} {8 2 code[1]} {8 2 code[2]}}}
    {9.65  {{4 1 code[0]}}}
    {11.85 {{8 2 code[1]}}}
    {17.5  {{32 8 code[2]}}}
}
set switch_l 0.15
set pulldown_w 0.42
set pulldown_l 0.5

# source trims: resistor length, switch width and fingers, code bit whose
# complement closes the switch
set trims {
    {4.85 4 1 1}
    {2.5  4 1 2}
}
set trim_w 0.35
set code_pw 1.0
set code_nw 0.5

# contact coverage of the diffusion strips in percent, kept low so that the
# tail and pass switch strips couple little to their neighbours
set tail_cover 5
set pass_cover 30

# length of the input stubs that run beside the gate wires of the other side
set neutral_length 4.0

# floorplan: half width of the switch column between the capacitor columns,
# code lines of bits 0 to 2, source links beside the tails
set gap 5.5
set code_x {2.2 0 -2.2}
set link_inner 20.3
set link_outer 22.8
set ibias_x 24.3
set vdd_x 26.6
set edge 27.6

set output build/layout/ctle.gds

drc off
units internal
snap internal

proc u {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal first, cut last, so that the contact survives
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.34
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.34
    square via3 $x $y 0.32
}

proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} { via2 $x $y }
    if {$top >= 4} { via3 $x $y }
}

# li strip up to m1 or m2, for devices drawn without strip metal
proc mcon {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square mcon $x $y 0.17
}

proc contact {x y} {
    mcon $x $y
    via1 $x $y
}

proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    set horizontal [expr {abs($x2 - $x1) >= abs($y2 - $y1)}]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    rect $diff $xa $ya $xb $yb
    rect li $xa $ya $xb $yb
    if {$horizontal} {
        set yc [expr {($ya + $yb) / 2}]
        rect $cont [expr {$xa + 0.12}] [expr {$yc - 0.085}] [expr {$xb - 0.12}] [expr {$yc + 0.085}]
        if {!$metal} return
        rect m1 $xa [expr {$yc - 0.2}] $xb [expr {$yc + 0.2}]
        rect mcon [expr {$xa + 0.12}] [expr {$yc - 0.085}] [expr {$xb - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($xa + $xb) / 2}]
        rect $cont [expr {$xc - 0.085}] [expr {$ya + 0.12}] [expr {$xc + 0.085}] [expr {$yb - 0.12}]
        if {!$metal} return
        rect m1 [expr {$xc - 0.2}] $ya [expr {$xc + 0.2}] $yb
        rect mcon [expr {$xc - 0.085}] [expr {$ya + 0.12}] [expr {$xc + 0.085}] [expr {$yb - 0.12}]
    }
}

# tap ring 0.5 wide, centred on the outline. The bottom side can be li only,
# so that gate wires in m1 cross it.
proc ring {kind x1 y1 x2 y2 {bottom_metal 1}} {
    tap $kind [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}] $bottom_metal
    tap $kind [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    tap $kind [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    tap $kind [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# kit generators, measured after drawing
proc measure {cell layer} {
    load $cell -silent
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set bbox [select bbox]
    select clear
    return [lmap v $bbox {expr {$v / 200.0}}]
}

proc device {type name params} {
    global geometry
    set p [dict merge [sky130::${type}_defaults] $params]
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw $p
    set geometry($name) [dict create m1 [measure $name m1]]
    return $name
}

proc mos {type name w l nf {extra {}}} {
    global geometry
    device sky130_fd_pr__$type $name [dict merge [list w $w l $l nf $nf guard 0] $extra]
    lassign [measure $name li] x1 - x2 -
    lassign [dict get $geometry($name) m1] - y1 - y2
    set diff [expr {[string match p* $type] ? "pdiff" : "ndiff"}]
    lassign [measure $name $diff] - d1 - d2
    lassign [measure $name ${diff}c] - c1 - c2
    dict set geometry($name) pitch [expr {$nf > 0 ? ($x2 - $x1 - 0.17) / $nf : 0}]
    dict set geometry($name) first [expr {$x1 + 0.085}]
    dict set geometry($name) nf $nf
    dict set geometry($name) top [expr {$y2 - 0.115}]
    dict set geometry($name) bottom [expr {$y1 + 0.115}]
    dict set geometry($name) centre [expr {($d1 + $d2) / 2}]
    dict set geometry($name) diff [list $d1 $d2]
    dict set geometry($name) contacts [list [expr {$c1 - 0.08}] [expr {$c2 + 0.08}]]
    dict set geometry($name) interleaved [expr {$nf > 1 && $l < 0.26}]
    return $name
}

set top_cell ctle

proc place {cell x y {orient 0}} {
    global top_cell
    load $top_cell -silent
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
}

# strip k of a device placed at x
proc strip {cell x k} {
    global geometry
    return [expr {$x + [dict get $geometry($cell) first] + $k * [dict get $geometry($cell) pitch]}]
}

# m1 bars over the gate contacts. The generator puts the contacts of short
# multi-finger gates alternately at the top and the bottom, so those devices
# get a bar at each end, joined on the left.
proc gates {cell x y} {
    global geometry
    set g $geometry($cell)
    set xl [expr {[strip $cell $x 0] - 0.115}]
    set xr [expr {[strip $cell $x [dict get $g nf]] + 0.115}]
    set yt [expr {$y + [dict get $g top]}]
    set yb [expr {$y + [dict get $g bottom]}]
    set xs [expr {$xl - 0.45}]
    hwire m1 $yt [expr {$xs - 0.13}] $xr 0.23
    if {[dict get $g interleaved]} {
        hwire m1 $yb [expr {$xs - 0.13}] $xr 0.23
        vwire m1 $xs [expr {$yb - 0.115}] [expr {$yt + 0.115}] 0.26
    } else {
        hwire m1 $yb $xl $xr 0.23
    }
    return [list $xs $yt [expr {$xr + 0.45}] $yb]
}

proc label_net {name x y layer {size 0.3}} {
    square $layer $x $y $size
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# device cells
set strip_metal {viasrc 0 viadrn 0}
mos nfet_01v8_lvt pair_unit $pair_w $pair_l 2 $strip_metal
mos nfet_01v8_lvt pair_dummy $pair_w $pair_l 1 {topc 0}
set tail_strips [expr {$tail_units * $tail_nf / 2}]
set row_strips [expr {($tail_strips * 2 + $mirror_nf / 2 + $tail_rows - 1) / $tail_rows}]
set block [expr {($row_strips - 1) / 2}]
set row_nf [expr {2 * $row_strips + 4}]
mos nfet_01v8 tail_row $tail_w $tail_l $row_nf \
    [list topc 1 botc 0 diffcov $tail_cover viasrc 0 viadrn 0]
device sky130_fd_pr__res_high_po_1p41 load_array \
    [list w $load_w l $load_l nx [expr {2 * $load_stripes}] guard 0]
device sky130_fd_pr__res_high_po_1p41 degen [list w $degen_w l $degen_l nx 1 guard 0]
set pass_metal [list diffcov $pass_cover viasrc 0 viadrn 0]
mos pfet_01v8 pass_p [expr {$pass_pw / $pass_pf}] 0.15 $pass_pf $pass_metal
mos nfet_01v8 pass_n [expr {$pass_nw / $pass_nf}] 0.15 $pass_nf $pass_metal
mos pfet_01v8 park_p $park_pw 0.15 1
mos nfet_01v8 park_n $park_nw 0.15 1
mos pfet_01v8 inverter_p $cal_pw 0.15 1
mos nfet_01v8 inverter_n $cal_nw 0.15 1

mos pfet_01v8 code_p $code_pw 0.15 1
mos nfet_01v8 code_n $code_nw 0.15 1
mos nfet_01v8 pulldown $pulldown_w $pulldown_l 1
foreach entry $trims {
    lassign $entry length width fingers bit
    device sky130_fd_pr__res_high_po_0p35 trim_res$bit [list w $trim_w l $length nx 1 guard 0]
    mos nfet_01v8 trim_switch$bit [expr {double($width) / $fingers}] 0.15 $fingers {topc 0}
}

set unit 0
foreach entry $bank {
    lassign $entry side switches
    device sky130_fd_pr__cap_mim_m3_1 bank_cap$unit [list w $side l $side]
    set index 0
    foreach switch $switches {
        lassign $switch width fingers gate
        mos nfet_01v8 bank_switch${unit}_$index [expr {double($width) / $fingers}] $switch_l $fingers \
            $strip_metal
        incr index
    }
    incr unit
}
load $top_cell -silent

# input pair, ABBA by two-finger units with the source in the middle and a
# dummy at each end. The lines over the pair keep each source next to the
# output that moves with it.
set half [expr {$pair_units / 2}]
set pattern [string repeat ABBA $half]
set pair_count [expr {[string length $pattern] + 2}]
set pair_x0 [expr {-($pair_count - 1) * $pair_pitch / 2.0}]
set level(source_n) 1.3
set level(out_n) 0.45
set level(out_p) -0.45
set level(source_p) -1.3
set pair_tap -2.9
for {set i 0} {$i < $pair_count} {incr i} {
    set x [expr {$pair_x0 + $i * $pair_pitch}]
    if {$i == 0 || $i == $pair_count - 1} {
        place pair_dummy $x 0
        lassign [dict get $geometry(pair_dummy) m1] x1 y1 x2 y2
        rect m1 [expr {$x + $x1}] $pair_tap [expr {$x + $x2}] [expr {$y1 + 0.6}]
        continue
    }
    if {[string index $pattern [expr {$i - 1}]] eq "A"} {
        lassign {out_n source_p gate_p} drain source gate
    } else {
        lassign {out_p source_n gate_n} drain source gate
    }
    place pair_unit $x 0
    lassign [gates pair_unit $x 0] gx gy
    lappend pair_gates($gate) [list $gx $gy]
    contact [strip pair_unit $x 1] $level($source)
    foreach k {0 2} {
        contact [strip pair_unit $x $k] $level($drain)
        via2 [strip pair_unit $x $k] $level($drain)
    }
}
set pair_end [expr {-$pair_x0 + 0.6}]
tap p [expr {-$pair_end}] [expr {$pair_tap - 0.25}] $pair_end [expr {$pair_tap + 0.25}]
hwire m1 $pair_tap -$edge $edge 0.4

set out_x [expr {$pair_end + 0.2}]
hwire m2 $level(source_p) -$link_inner $link_outer
hwire m2 $level(source_n) -$link_outer $link_inner
hwire m3 $level(out_n) -$out_x $pair_end
hwire m3 $level(out_p) -$pair_end $out_x
set pair_top [dict get $geometry(pair_unit) top]
set gate_y(gate_p) [expr {$pair_top + 0.8}]
set gate_y(gate_n) [expr {$pair_top + 1.6}]
set gate_x(gate_p) [expr {-$edge + 1.9}]
set gate_x(gate_n) [expr {$edge - 1.9}]
foreach gate {gate_p gate_n} {
    foreach point $pair_gates($gate) {
        lassign $point gx gy
        via1 $gx $gy
        vwire m2 $gx $gy $gate_y($gate) 0.26
        via2 $gx $gate_y($gate)
    }
    hwire m3 $gate_y($gate) [expr {min($gate_x($gate) - 0.2, -$pair_end)}] \
        [expr {max($gate_x($gate) + 0.2, $pair_end)}] 0.4
}

# tails under the pair, in rows that hold one side on the left and the other
# on the right, swapped from row to row
set counts(A) 0
set counts(B) 0
set counts(mirror) 0
set tail_y0 -4.6
set g $geometry(tail_row)
lassign [dict get $g contacts] li_low
set row_half [expr {[strip tail_row 0 $row_nf] + 0.2}]
set link_x(left,A) -$link_inner
set link_x(left,B) -$link_outer
set link_x(right,B) $link_inner
set link_x(right,A) $link_outer
for {set r 0} {$r < $tail_rows} {incr r} {
    set y [expr {$tail_y0 - $r * $tail_pitch}]
    set bus [expr {$y + [dict get $g centre]}]
    set gate_bar [expr {$y + [dict get $g top]}]
    set tap_y [expr {$y + [lindex [dict get $g diff] 0] - 0.52}]
    place tail_row 0 $y
    tap p -$row_half [expr {$tap_y - 0.25}] $row_half [expr {$tap_y + 0.25}]
    hwire m1 $tap_y -$edge $edge 0.4
    set block_side(left) [expr {$r % 2 ? "B" : "A"}]
    set block_side(right) [expr {$r % 2 ? "A" : "B"}]
    set middle [lindex $tail_middle $r]
    set edge_strip(left) -1e9
    set edge_strip(right) 1e9
    for {set k 0} {$k <= $row_nf} {incr k} {
        set sx [strip tail_row 0 $k]
        set j [expr {($k - 3) / 2}]
        if {$k % 2 == 0 || $k < 3 || $k > $row_nf - 3} {
            set kind VSS
        } elseif {$j < $block} {
            set kind $block_side(left)
        } elseif {$j > $block} {
            set kind $block_side(right)
        } else {
            set kind $middle
        }
        switch $kind {
            VSS - dummy {
                rect li [expr {$sx - 0.085}] $tap_y [expr {$sx + 0.085}] [expr {$y + $li_low + 0.05}]
            }
            mirror {
                incr counts(mirror)
                mcon $sx $bus
                vwire m1 $sx $bus $gate_bar 0.23
            }
            default {
                incr counts($kind)
                mcon $sx $bus
                stack $sx $bus [expr {$r % 2 ? 1 : 3}]
                if {$kind eq $block_side(left)} {
                    set edge_strip(left) [expr {max($edge_strip(left), $sx)}]
                } else {
                    set edge_strip(right) [expr {min($edge_strip(right), $sx)}]
                }
            }
        }
    }

    # gate bar in m1 over the working fingers, m2 over the dummies, whose
    # gates go to VSS through their middle strip
    set dummies [list 1 [expr {$row_nf - 1}]]
    if {$middle eq "dummy"} {
        lappend dummies [expr {3 + 2 * $block}]
    }
    set pitch [dict get $g pitch]
    set ends [list [expr {-$ibias_x + 0.3}]]
    foreach k $dummies {
        set left [expr {[strip tail_row 0 $k] - $pitch / 2}]
        set right [expr {[strip tail_row 0 $k] + $pitch / 2}]
        hwire m1 $gate_bar [expr {$left - 0.23}] [expr {$right + 0.23}] 0.23
        mcon [strip tail_row 0 $k] $bus
        vwire m1 [strip tail_row 0 $k] $bus $gate_bar 0.23
        lappend ends [expr {$left - $pitch}] [expr {$right + $pitch}]
    }
    lappend ends [expr {$ibias_x - 0.3}]
    set ends [lsort -real $ends]
    foreach {from to} $ends {
        hwire m1 $gate_bar [expr {$from - 0.23}] [expr {$to + 0.23}] 0.23
    }
    for {set i 1} {$i < [llength $ends] - 1} {incr i 2} {
        set from [lindex $ends $i]
        set to [lindex $ends [expr {$i + 1}]]
        via1 $from $gate_bar
        via1 $to $gate_bar
        hwire m2 $gate_bar $from $to 0.3
    }
    via1 -$ibias_x $gate_bar
    via1 $ibias_x $gate_bar
    hwire m1 $gate_bar -$ibias_x [expr {-$ibias_x + 0.3}] 0.23
    hwire m1 $gate_bar [expr {$ibias_x - 0.3}] $ibias_x 0.23

    # buses of neighbouring rows belong to opposite sources, so they take
    # different metals. The odd rows cross the inner links to the outer ones.
    if {$r % 2} {
        hwire m2 $bus $link_x(left,$block_side(left)) $edge_strip(left)
        hwire m2 $bus $edge_strip(right) $link_x(right,$block_side(right))
        via2 $link_x(left,$block_side(left)) $bus
        via2 $link_x(right,$block_side(right)) $bus
    } else {
        hwire m3 $bus $link_x(left,$block_side(left)) $edge_strip(left)
        hwire m3 $bus $edge_strip(right) $link_x(right,$block_side(right))
    }
    set last(left,$block_side(left)) $bus
    set last(right,$block_side(right)) $bus
}
if {$counts(A) != $tail_strips || $counts(B) != $tail_strips || $counts(mirror) != $mirror_nf / 2} {
    error "tail rows hold $counts(A) and $counts(B) strips and $counts(mirror) mirror strips"
}
set tail_bottom [expr {$tap_y - 0.25}]
foreach x [list -$ibias_x $ibias_x] {
    vwire m2 $x [expr {$tail_y0 + [dict get $g top]}] [expr {$tail_y0 - ($tail_rows - 1) * $tail_pitch + [dict get $g top]}] 0.3
}
vwire m3 -$link_outer $level(source_n) $last(left,B) 0.4
vwire m3 $link_outer $level(source_p) $last(right,A) 0.4
via2 -$link_outer $level(source_n)
via2 $link_outer $level(source_p)
via2 -$link_inner $level(source_p)
via2 $link_inner $level(source_n)

# loads, interleaved ABBA by stripe, VDD heads on top
lassign [dict get $geometry(load_array) m1] lx1 ly1 lx2 ly2
set load_y [expr {$gate_y(gate_n) + 0.7 - $ly1}]
place load_array 0 $load_y
set load_bottom [expr {$load_y + $ly1}]
set load_top [expr {$load_y + $ly2}]
set load_level(out_n) [expr {$load_bottom + 0.55}]
set load_level(out_p) [expr {$load_bottom + 1.5}]
set stripe_pitch [expr {($lx2 - $lx1 - ($load_w - 0.1)) / (2 * $load_stripes - 1)}]
set load_pattern [string repeat ABBA [expr {$load_stripes / 2}]]
for {set k 0} {$k < 2 * $load_stripes} {incr k} {
    set x [expr {$lx1 + ($load_w - 0.1) / 2 + $k * $stripe_pitch}]
    set net [expr {[string index $load_pattern $k] eq "A" ? "out_n" : "out_p"}]
    via1 $x $load_level($net)
}
rect m1 $lx1 [expr {$load_top - 2.1}] $lx2 $load_top
hwire m1 [expr {$load_top - 1.0}] -$vdd_x $vdd_x 0.6
hwire m2 $load_level(out_n) -$out_x $lx2
hwire m2 $load_level(out_p) $lx1 $out_x
foreach {net x} [list out_n -$out_x out_p $out_x] {
    via3 $x $level($net)
    vwire m4 $x $level($net) $load_level($net) 0.4
    via2 $x $load_level($net)
    via3 $x $load_level($net)
}

# calibration switches in one row with the pfets in a well in the middle.
# Inputs leave upwards and gate wires downwards, so the two never run side
# by side.
set cal_base [expr {$load_top + 0.8}]
set cal_half 11.0
tap p -$cal_half [expr {$cal_base - 0.25}] $cal_half [expr {$cal_base + 0.25}]
hwire m1 $cal_base -$edge $edge 0.4
set inverter_y [expr {$cal_base + 1.3}]
set track(cal) [expr {$inverter_y + 1.6}]
set track(cal_b) [expr {$track(cal) + 0.7}]
set gate_bar [expr {$track(cal_b) + 0.8}]
set well_bottom [expr {$gate_bar + 0.8}]
set cal_y [expr {$well_bottom + 2.95}]
set well_top [expr {$cal_y + 2.95}]
set in_y [expr {$well_top + 0.8}]
set vcm_y [expr {$in_y + 0.8}]
set top [expr {$vcm_y + 1.6}]
set well_x 5.4

# column: cell, centre, gate net, strip nets from left to right
set columns {
    park_n -9.6 cal {gate vcm}
    pass_n -7.4 cal_b {in gate in}
    pass_p -3.7 cal {in gate in}
    park_p -1.7 cal_b {vcm gate}
    inverter_p 0 cal {VDD cal_b}
    park_p 1.7 cal_b {gate vcm}
    pass_p 3.7 cal {in gate in}
    pass_n 7.4 cal_b {in gate in}
    park_n 9.6 cal {vcm gate}
}
set vcm_x {}
set supply_x {}
foreach {cell centre gate nets} $columns {
    set g $geometry($cell)
    set nf [dict get $g nf]
    set x [expr {$centre - [dict get $g first] - $nf * [dict get $g pitch] / 2}]
    set side [expr {$centre < 0 ? "p" : "n"}]
    place $cell $x $cal_y
    lassign [gates $cell $x $cal_y] xs - - yb
    set stub [expr {[dict get $g interleaved] ? $xs : $centre}]
    vwire m1 $stub $yb $track($gate) 0.26
    stack $stub $track($gate) 3
    lassign [dict get $g contacts] low high
    set k 0
    foreach net $nets {
        set sx [strip $cell $x $k]
        set upper [expr {$cal_y + $high - 0.2}]
        set lower [expr {$cal_y + $low + 0.2}]
        set metal [expr {[string match pass* $cell] ? "contact" : "via1"}]
        switch $net {
            in {
                $metal $sx $upper
                vwire m2 $sx $upper $in_y 0.26
                lappend in_x($side) $sx
            }
            gate {
                $metal $sx $lower
                vwire m2 $sx $gate_bar $lower 0.26
                lappend gate_x_cal($side) $sx
            }
            vcm {
                via1 $sx $upper
                vwire m2 $sx $upper $vcm_y 0.26
                via2 $sx $vcm_y
                lappend vcm_x $sx
            }
            VDD {
                via1 $sx $upper
                vwire m2 $sx $upper $well_top 0.26
                via1 $sx $well_top
            }
            cal_b {
                via1 $sx $lower
                vwire m2 $sx $track(cal_b) $lower 0.26
                via2 $sx $track(cal_b)
            }
        }
        incr k
    }
}
foreach side {p n} {
    set xs [lsort -real $in_x($side)]
    set in_port($side) [expr {$side eq "p" ? [lindex $xs 0] : [lindex $xs end]}]
    vwire m2 $in_port($side) $in_y [expr {$top - 0.6}] 0.26
    hwire m2 $in_y [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}]
    set xs [lsort -real $gate_x_cal($side)]
    hwire m2 $gate_bar [expr {[lindex $xs 0] - 0.13}] [expr {[lindex $xs end] + 0.13}]
}
set vcm_x [lsort -real $vcm_x]
hwire m3 $vcm_y [expr {[lindex $vcm_x 0] - 0.2}] [expr {[lindex $vcm_x end] + 0.2}] 0.4
foreach name {cal cal_b} {
    hwire m3 $track($name) -$cal_half $cal_half 0.4
}
ring n -$well_x $well_bottom $well_x $well_top 0
rect nwell [expr {-$well_x - 0.43}] [expr {$well_bottom - 0.43}] [expr {$well_x + 0.43}] [expr {$well_top + 0.43}]
foreach x [list -$well_x $well_x] {
    stack $x $cal_y 3
    set outer [expr {$x < 0 ? -$vdd_x : $vdd_x}]
    hwire m3 $cal_y $x $outer 0.6
    via2 $outer $cal_y
}

# inverter nfet below the tracks, drain up to cal_b, source down to the tap
set g $geometry(inverter_n)
set x [expr {-[dict get $g first] - [dict get $g pitch] / 2}]
place inverter_n $x $inverter_y
lassign [gates inverter_n $x $inverter_y] - yt
vwire m1 0 $yt $track(cal) 0.26
stack 0 $track(cal) 3
set s0 [strip inverter_n $x 0]
set s1 [strip inverter_n $x 1]
via1 $s1 [expr {$inverter_y + 0.1}]
hwire m2 [expr {$inverter_y + 0.1}] $s1 0.8 0.26
vwire m2 0.8 [expr {$inverter_y + 0.1}] $track(cal_b) 0.26
via2 0.8 $track(cal_b)
via1 $s0 [expr {$inverter_y - 0.1}]
vwire m2 $s0 $cal_base [expr {$inverter_y - 0.1}] 0.26
via1 $s0 $cal_base

# gate wires down the sides to the tracks over the pair
foreach side {p n} sign {-1 1} {
    set xs [lsort -real $gate_x_cal($side)]
    set outer [expr {$sign < 0 ? [lindex $xs 0] : [lindex $xs end]}]
    via2 $outer $gate_bar
    hwire m3 $gate_bar $outer [expr {$gate_x(gate_$side) + $sign * 0.2}] 0.4
    vwire m3 $gate_x(gate_$side) [expr {$gate_y(gate_$side) - 0.2}] [expr {$gate_bar + 0.2}] 0.4
}

# the off pass switches still couple each input to its gate in cal mode. A
# stub of the other input runs beside each gate wire for neutral_length, so
# that the two couplings cancel for a differential input.
foreach side {p n} sign {-1 1} {
    set turn [expr {-$sign * ($cal_half + 1.0)}]
    if {$sign < 0} {
        set y [expr {$vcm_y + 0.7}]
        via2 $in_port($side) $y
        hwire m3 $y [expr {$in_port($side) - 0.2}] [expr {$turn + 0.2}] 0.4
        via3 $turn $y
    } else {
        set y [expr {$vcm_y - 0.5}]
        stack $in_port($side) $in_y 4
        vwire m4 $in_port($side) $in_y [expr {$y + 0.2}] 0.4
        hwire m4 $y [expr {$in_port($side) + 0.2}] [expr {$turn - 0.2}] 0.4
    }
    set low [expr {$gate_bar + 0.8}]
    vwire m4 $turn [expr {$low - 0.2}] [expr {$y + 0.2}] 0.4
    via3 $turn $low
    hwire m3 $low $turn [expr {$turn - $sign * $neutral_length}] 0.3
}

# bank, p capacitors in a column on the left and n capacitors on the right,
# with each unit's switches and pull-downs between its two capacitors
set bank_top [expr {$tail_bottom - 1.5}]
set cursor $bank_top
set vss_x [expr {$gap - 0.9}]
set spine_x [expr {$gap + 1.0}]
set pulldown_first [dict get $geometry(pulldown) first]
set pulldown_pitch [dict get $geometry(pulldown) pitch]
set pulldown_half [expr {[dict get $geometry(pulldown) top] + 0.115}]
for {set i 0} {$i < 3} {incr i} {
    set code_reach($i) -1e9
}
for {set unit [expr {[llength $bank] - 1}]} {$unit >= 0} {incr unit -1} {
    lassign [lindex $bank $unit] side switches
    set lift 0.6
    set reach 0
    foreach switch $switches {
        lassign $switch width fingers gate
        set lift [expr {min($lift, double($width) / $fingers / 2 - 0.17)}]
        set reach [expr {max($reach, double($width) / $fingers / 2 + 0.39)}]
    }
    set stack_half [expr {$reach + 0.45 + 2 * $pulldown_half + 0.55}]
    set height [expr {max($side + 0.4, 2 * $stack_half + 0.6)}]
    set y [expr {$cursor - $height / 2}]
    set cap_x [expr {$gap + $side / 2 + 0.93}]
    place bank_cap$unit -$cap_x $y h
    place bank_cap$unit $cap_x $y
    if {$unit == [llength $bank] - 1} {
        set plate_top [expr {$y + $side / 2 + 0.2}]
        set spine_top [expr {$plate_top - 1.0}]
        foreach x [list -$link_inner $link_inner] net {source_p source_n} {
            vwire m3 $x $level($net) [expr {$plate_top + 1.6}] 0.4
            via3 $x [expr {$plate_top + 1.6}]
            vwire m4 $x [expr {$plate_top + 1.6}] [expr {$plate_top - 1.0}] 0.6
        }
    }

    # every tap is tied to the column's VSS lines in m1, because a pull-down
    # source fed only through the substrate counts as open in LVS
    set pulldown_y [expr {$reach + 0.45 + $pulldown_half}]
    foreach side_y [list $stack_half -$stack_half] {
        set ty [expr {$y + $side_y}]
        tap p [expr {-$gap + 0.3}] [expr {$ty - 0.25}] [expr {$gap - 0.3}] [expr {$ty + 0.25}]
    }
    set p_left [expr {-$gap + 0.4}]
    set n_right [expr {$gap - 0.4}]
    set p_end $p_left
    set n_end $n_right
    set index 0
    foreach switch $switches {
        lassign $switch width fingers gate
        set cell bank_switch${unit}_$index
        regexp {\[([0-9]+)\]} $gate -> bit
        set code [lindex $code_x $bit]
        set g $geometry($cell)
        set x [expr {$code + 0.565 - [dict get $g first]}]
        place $cell $x $y
        lassign [gates $cell $x $y] gx gy
        stack $gx $gy 3
        set code_reach($bit) [expr {max($code_reach($bit), $gy)}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [strip $cell $x $k]
            if {$k % 2} {
                contact $sx [expr {$y - $lift}]
                set n_end [expr {min($n_end, $sx - 0.16)}]
            } else {
                contact $sx [expr {$y + $lift}]
                set p_end [expr {max($p_end, $sx + 0.16)}]
            }
        }

        # pull-downs: above on the first strip, below on the second
        set s0 [strip $cell $x 0]
        set s1 [strip $cell $x 1]
        set upper [expr {$y + $pulldown_y}]
        set lower [expr {$y - $pulldown_y}]
        set ux [expr {$s0 - $pulldown_first}]
        set lx [expr {$s1 - $pulldown_pitch - $pulldown_first}]
        place pulldown $ux $upper
        place pulldown $lx $lower
        foreach {px py} [list $ux $upper $lx $lower] {
            lassign [gates pulldown $px $py] gx gy
            stack $gx $gy 3
            set code_reach($bit) [expr {max($code_reach($bit), $gy)}]
        }
        via1 $s0 $upper
        vwire m2 $s0 [expr {$y + $lift}] $upper 0.26
        via1 [expr {$s0 + $pulldown_pitch}] $upper
        vwire m2 [expr {$s0 + $pulldown_pitch}] $upper [expr {$y + $stack_half}] 0.26
        via1 [expr {$s0 + $pulldown_pitch}] [expr {$y + $stack_half}]
        via1 $s1 $lower
        vwire m2 $s1 $lower [expr {$y - $lift}] 0.26
        via1 [expr {$s1 - $pulldown_pitch}] $lower
        vwire m2 [expr {$s1 - $pulldown_pitch}] [expr {$y - $stack_half}] $lower 0.26
        via1 [expr {$s1 - $pulldown_pitch}] [expr {$y - $stack_half}]
        incr index
    }
    hwire m2 [expr {$y + $lift}] $p_left $p_end
    hwire m2 [expr {$y - $lift}] $n_end $n_right
    via2 $p_left [expr {$y + $lift}]
    via2 $n_right [expr {$y - $lift}]
    hwire m3 [expr {$y + $lift}] -$gap $p_left 0.4
    hwire m3 [expr {$y - $lift}] $n_right $gap 0.4
    label_net bank${unit}_p [expr {$p_left + 0.6}] [expr {$y + $lift}] m2
    label_net bank${unit}_n [expr {$n_right - 0.6}] [expr {$y - $lift}] m2

    set cursor [expr {$cursor - $height - 1.5}]
}
set bank_bottom [expr {$cursor + 1.5}]
foreach x [list -$vss_x $vss_x] {
    vwire m1 $x [expr {$tail_bottom + 0.25}] [expr {$bank_bottom + 0.25}] 0.4
}

# source resistor and trims across the foot of the capacitor columns
set rs_y [expr {$bank_bottom - 1.5}]
place degen 0 $rs_y 90
set head [expr {[lindex [dict get $geometry(degen) m1] 3] - 0.35}]
foreach sign {-1 1} {
    stack [expr {$sign * $head}] $rs_y 4
    hwire m4 $rs_y [expr {$sign * $head}] [expr {$sign * $spine_x}] 0.6
}
set row_y [expr {$rs_y - 3.8}]
set switch_gate {}
foreach entry $trims {
    lassign $entry length width fingers bit
    set half_length [lindex [dict get $geometry(trim_res$bit) m1] 3]
    set centre [expr {1.0 + $half_length}]
    set outer [expr {2 * $half_length - 0.05}]
    foreach sign {-1 1} {
        place trim_res$bit [expr {$sign * $centre}] $row_y 90
        stack [expr {$sign * $outer}] $row_y 4
        hwire m4 $row_y [expr {$sign * $outer}] [expr {$sign * $spine_x}] 0.6
    }
    set cell trim_switch$bit
    set g $geometry($cell)
    set x [expr {-[dict get $g first] - [dict get $g pitch] / 2}]
    place $cell $x $row_y
    hwire m1 $row_y -1.0 [strip $cell $x 0] 0.23
    hwire m1 $row_y [strip $cell $x 1] 1.0 0.23
    lappend switch_gate $bit [expr {$row_y + [dict get $g bottom]}]
    set spine_bottom $row_y
    set row_y [expr {$row_y - 5.4}]
}
foreach sign {-1 1} {
    vwire m4 [expr {$sign * $spine_x}] [expr {$spine_bottom - 0.5}] $spine_top 1.0
}

# inverters of the trim code bits, nfets under the trims, pfets in a well below
set foot_tap [expr {$row_y + 1.9}]
tap p -4.0 [expr {$foot_tap - 0.25}] 4.0 [expr {$foot_tap + 0.25}]
hwire m1 $foot_tap -$edge $edge 0.4
set code_ny [expr {$foot_tap - 1.6}]
set code_py [expr {$code_ny - 3.2}]
set ring_left 1e9
set ring_right -1e9
foreach {bit gate_pad} $switch_gate {
    set code [lindex $code_x $bit]
    set px [expr {$code + 0.565 - [dict get $geometry(code_p) first]}]
    set nx [expr {$code + 0.565 - [dict get $geometry(code_n) first]}]
    place code_p $px $code_py
    place code_n $nx $code_ny
    foreach {cell cx cy} [list code_p $px $code_py code_n $nx $code_ny] {
        lassign [gates $cell $cx $cy] gx gy
        stack $gx $gy 3
    }
    set s0 [strip code_n $nx 0]
    set s1 [strip code_n $nx 1]
    hwire m1 $gate_pad 0 $s0 0.23
    via1 $s0 $gate_pad
    vwire m2 $s0 [expr {$code_py + 0.2}] $gate_pad 0.26
    via1 $s0 [expr {$code_ny + 0.1}]
    via1 $s0 [expr {$code_py + 0.2}]
    via1 $s1 [expr {$code_ny + 0.1}]
    vwire m2 $s1 [expr {$code_ny + 0.1}] $foot_tap 0.26
    via1 $s1 $foot_tap
    set ring_left [expr {min($ring_left, $code - 0.7)}]
    set ring_right [expr {max($ring_right, $s1 + 0.7)}]
    lappend supply_x $s1
}
set well_low [expr {$code_py - 1.5}]
set well_high [expr {$code_py + 1.5}]
ring n $ring_left $well_low $ring_right $well_high
rect nwell [expr {$ring_left - 0.43}] [expr {$well_low - 0.43}] [expr {$ring_right + 0.43}] [expr {$well_high + 0.43}]
foreach x $supply_x {
    via1 $x [expr {$code_py - 0.2}]
    vwire m2 $x $well_low [expr {$code_py - 0.2}] 0.26
    via1 $x $well_low
}
hwire m2 $well_low -$vdd_x $vdd_x 0.4
foreach x [list -$vdd_x $vdd_x] {
    vwire m2 $x $well_low $cal_y 0.4
    via1 $x [expr {$load_top - 1.0}]
}
set bottom [expr {$well_low - 1.2}]
for {set i 0} {$i < 3} {incr i} {
    vwire m3 [lindex $code_x $i] [expr {$bottom + 0.3}] [expr {$code_reach($i) + 0.2}] 0.4
}

# outer ring and ports
ring p -$edge $bottom $edge $top
label_net source_p -$spine_x [expr {$spine_top - 1.0}] m4
label_net source_n $spine_x [expr {$spine_top - 1.0}] m4
label_net gate_p $gate_x(gate_p) [expr {$gate_y(gate_p) + 2.0}] m3
label_net gate_n $gate_x(gate_n) [expr {$gate_y(gate_n) + 2.0}] m3
set ports {
    in_p bidirectional signal m2 {$in_port(p)} {$top - 0.9}
    in_n bidirectional signal m2 {$in_port(n)} {$top - 0.9}
    vcm bidirectional signal m3 0 {$vcm_y}
    cal input signal m3 {-$cal_half + 0.3} {$track(cal)}
    code[2] input signal m3 {[lindex $code_x 2]} {$bottom + 0.6}
    code[1] input signal m3 {[lindex $code_x 1]} {$bottom + 0.6}
    code[0] input signal m3 {[lindex $code_x 0]} {$bottom + 0.6}
    out_p output signal m2 {$out_x - 0.5} {$load_level(out_p)}
    out_n output signal m2 {-$out_x + 0.5} {$load_level(out_n)}
    ibias input signal m2 {-$ibias_x} {$tail_y0}
    VDD bidirectional power m2 {-$vdd_x} {$cal_base}
    VSS bidirectional ground m1 {-$edge} {$tail_y0}
}
set index 0
foreach {name class use layer x y} $ports {
    incr index
    set x [expr $x]
    set y [expr $y]
    label_net $name $x $y $layer
    port make $index
    port class $class
    port use $use
}

load $top_cell
select top cell
gds write $output
quit -noprompt
