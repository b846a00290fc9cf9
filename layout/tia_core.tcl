# run from the project root by make layout

proc um {v} {return [format %.3fum [expr {round($v / 0.005) * 0.005}]]}
proc at {x1 y1 x2 y2} {box values [um $x1] [um $y1] [um $x2] [um $y2]}
proc rect {layer x1 y1 x2 y2} {at $x1 $y1 $x2 $y2; paint $layer}

# manhattan wire through a list of points
proc wire {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
            [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# via stack between two metals at a point (1 = m1 ... 4 = m4)
proc via {x y from to} {
    array set size {1 0.26 2 0.28 3 0.32}
    set x [expr {round($x / 0.005) * 0.005}]
    set y [expr {round($y / 0.005) * 0.005}]
    if {$from < 3 && $to > 3} {rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
    for {set i $from} {$i < $to} {incr i} {
        set h [expr {$size($i) / 2.0}]
        at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        sky130::via${i}_draw
    }
}

proc pin {name layer x y} {
    at $x $y $x $y
    label $name c $layer
    port make
}

# one generator call in its own cell
proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
}

proc place {cell x y {orient ""}} {
    load tia_core -silent
    at $x $y $x $y
    if {$orient eq ""} {getcell $cell child 0 0} else {getcell $cell $orient child 0 0}
}

# mos in a guard ring, placed with its ring bottom at ybot and its left edge at xl
# gates are contacted on top only; the ring's bottom side carries m1 for the rail
proc mos {name kind w l nf xl ybot {cell ""}} {
    global mos
    # offsets as the generator draws them: contact pitch l + 0.29, ring 0.57 outside the end columns
    set p [string equal [string index $kind 0] p]
    set gpc [expr {$p ? 0.32 : 0.275}]
    set dx [expr {$l + 0.29}]
    set hx [expr {($nf * $dx + 1.14) / 2.0}]
    set hy [expr {($w + $gpc + 0.985) / 2.0}]
    if {$cell eq ""} {set cell tia_core_$name}
    if {[lsearch [cellname list allcells] $cell] < 0} {
        device $cell $kind [list w $w l $l nf $nf topc 1 botc 0 guard 1 viagb 100]
    }
    place $cell [expr {$xl + $hx}] [expr {$ybot + $hy}]
    set cy [expr {$ybot + $hy - ($gpc + 0.035) / 2.0}]
    set mos($name) [list [expr {$xl + $hx}] $cy $w $dx $nf [expr {$cy + $w / 2.0 + $gpc}] $ybot]
    return [expr {$xl + 2 * $hx + 0.6}]
}
proc col {name k} {
    lassign $::mos($name) cx cy w dx nf
    return [expr {$cx + ($k - $nf / 2.0) * $dx}]
}
proc cy {name {dy 0}} {return [expr {[lindex $::mos($name) 1] + $dy}]}
proc gy {name} {return [lindex $::mos($name) 5]}

# gate bar over the poly contacts of every finger
proc gate {name} {
    lassign $::mos($name) cx cy w dx nf gy
    rect m1 [expr {[col $name 0] + 0.165}] [expr {$gy - 0.115}] [expr {[col $name $nf] - 0.165}] [expr {$gy + 0.115}]
}
# source columns down to the ring rail, drain columns up to the gate bar
proc down {name ks} {
    lassign $::mos($name) cx cy w dx nf gy ybot
    foreach k $ks {set x [col $name $k]; rect m1 [expr {$x - 0.115}] $ybot [expr {$x + 0.115}] [expr {$cy - $w / 2.0}]}
}
proc diode {name k} {
    lassign $::mos($name) cx cy w dx nf gy
    set x [col $name $k]
    rect m1 [expr {$x - 0.115}] [expr {$cy + $w / 2.0 - 0.1}] [expr {$x + 0.115}] $gy
    rect m1 [expr {$x - 0.3}] [expr {$gy - 0.115}] [expr {$x + 0.3}] [expr {$gy + 0.115}]
}
# columns onto an m2 track at cy + dy, the track reaching out to the points in extra
proc track {name ks dy {extra {}}} {
    set y [cy $name $dy]
    set xs $extra
    foreach k $ks {set x [col $name $k]; via $x $y 1 2; lappend xs $x}
    wire m2 0.3 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
    return $y
}

load tia_core -silent

# feedback resistor: six strips, the outer two dummies, ring bottom on y = 0
device tia_core_rf res_high_po_2p85 {l 217.9 nx 6 guard 1 viagb 100 viagt 100}
lassign [lmap v [property FIXED_BBOX] {magic::i2u $v}] rx1 ry1 rx2 ry2
set xr [expr {-$rx1}]
set yr [expr {-$ry1}]
place tia_core_rf $xr $yr
proc strip {i} {return [expr {$::xr + ($i - 2.5) * 3.33}]}
set ypt [expr {$yr + 217.9 / 2 + 0.9975}]
set ypb [expr {$yr - 217.9 / 2 - 0.9975}]
set xl [expr {$xr + $rx2 + 1.0}]
set xt [expr {$xl + 1.2}]

# transistor rows: bias mirror, input pair, pmos loads and second stage
set y1 0.0
set y2 5.86
set y3 19.62

set x [mos mb3 nfet_01v8 4 1 1 $xt $y1]
set x [mos mt nfet_01v8 4 1 4 $x $y1]
set xn1 [mos m7 nfet_01v8 4 1 16 $x $y1]

set x $xt
foreach unit {dl a1 b1 b2 a2 dr} {set x [mos $unit nfet_01v8_lvt 10 2 2 $x $y2 tia_core_pair]}
set xn2 $x

set x [mos mb1 pfet_01v8_lvt 8 2 2 $xt $y3]
set x [mos mb2 pfet_01v8_lvt 8.5 2 1 $x $y3]
set x [mos m34 pfet_01v8_lvt 2 4 8 $x $y3]
set xp [mos m6 pfet_01v8_lvt 4 1 8 $x $y3]
rect nwell $xt [expr {$y3 - 0.3}] [expr {$xp - 0.6}] [expr {$y3 + 9.8}]

# capacitors: cc above the transistors, cf above cc with its bottom-plate strip on the left
# a generator column is w + 1.86 wide with units at a pitch of l + 1.6, each 0.73 left of the centre
device tia_core_cc cap_mim_m3_1 {w 29.3 l 29.3 ny 3}
device tia_core_cf cap_mim_m3_1 {w 22.2 l 22.2 ny 4}
set xcc [expr {$xl + 2.0 + 29.3 / 2 + 0.93}]
set ycc [expr {32.0 + 3 * 30.9 / 2}]
place tia_core_cc $xcc $ycc
set xcf [expr {$xl + 1.0 + 22.2 / 2 + 0.93}]
set ycf [expr {$ycc + 3 * 30.9 / 2 + 2.3 + 4 * 23.8 / 2}]
place tia_core_cf $xcf $ycf h

# miller zero resistor beside cc
device tia_core_rz res_high_po_1p41 {l 7.5 guard 0}
set xrz [expr {$xcc + 29.3 / 2 + 0.93 + 3.0}]
set yrz [expr {32.0 + 6.0}]
place tia_core_rz $xrz $yrz

# net verticals on m3
set xib [expr {$xt + 2.0}]
set xnb [expr {$xt + 4.3}]
set xtail [expr {$xt + 5.8}]
set xd1 [expr {$xt + 16.5}]
set xvmid [col b1 2]
set xo1 [expr {$xt + 20.5}]
set xout [expr {$xt + 30.5}]
set xo1r [expr {$xrz - 1.5}]

# rails
wire m1 0.23 [list $xr $y1 $xn1 $y1]
wire m1 0.23 [list $xt $y2 $xn2 $y2]
wire m1 0.23 [list $xt $y3 $xp $y3]

# bias mirror row
rect m1 [expr {[col mb3 0] + 0.165}] [expr {[gy mt] - 0.115}] [expr {[col m7 16] - 0.165}] [expr {[gy mt] + 0.115}]
diode mb3 0
down mb3 1
down mt {0 2 4}
down m7 {0 2 4 6 8 10 12 14 16}
set ytail1 [track mt {1 3} -1.0 $xtail]
set yout1 [track m7 {1 3 5 7 9 11 13 15} 1.0 $xout]

# input pair, dummies at both ends tied to the rail
foreach unit {dl dr} {
    rect m1 [expr {[col $unit 0] - 0.115}] $y2 [expr {[col $unit 2] + 0.115}] [expr {[gy $unit] + 0.115}]
}
foreach unit {a1 b1 b2 a2} {gate $unit}
rect m1 [expr {[col b1 2] - 0.3}] [expr {[gy b1] - 0.115}] [expr {[col b2 0] + 0.3}] [expr {[gy b1] + 0.115}]
set ytail2 [track a1 {0 2} 0 $xtail]
track b1 {0 2} 0; track b2 {0 2} 0; track a2 {0 2} 0 [col a1 2]
set yd1 [track a1 1 2.5 [col a2 1]]
via [col a2 1] $yd1 1 2
set yo1 [track b1 1 -2.5 [col b2 1]]
via [col b2 1] $yo1 1 2
set yin [expr {$y2 + 12.06}]
foreach unit {a1 a2} {
    via [col $unit 1] [gy $unit] 1 2
    wire m2 0.3 [list [col $unit 1] [gy $unit] [col $unit 1] $yin]
}
wire m2 0.3 [list $xl $yin [col a2 1] $yin]

# pmos row
gate mb1; gate mb2
set xj [expr {[col mb1 2] + 0.57}]
wire m1 0.23 [list [expr {[col mb1 2] - 0.3}] [gy mb1] $xj [gy mb1] $xj [gy mb2] [expr {[col mb2 0] + 0.3}] [gy mb2]]
diode mb1 1
down mb1 {0 2}
down mb2 1
set ynb [track mb2 0 -1.0 $xnb]
gate m34
diode m34 1
down m34 {0 2 4 6 8}
set yd1p [track m34 {1 7} 0.5 $xd1]
set yo1p [track m34 {3 5} -0.5 [list $xo1 $xo1r [expr {[col m6 0] - 0.4}]]]
gate m6
down m6 {0 2 4 6 8}
set youtp [track m6 {1 3 5 7} 1.0 $xout]
set xg6 [expr {[col m6 0] - 0.4}]
rect m1 $xg6 [expr {[gy m6] - 0.115}] [expr {[col m6 0] + 0.2}] [expr {[gy m6] + 0.115}]

# verticals between the rows
via $xnb [gy mt] 1 2
via $xvmid [gy b1] 1 2
via $xib [gy mb1] 1 2
via $xg6 [gy m6] 1 2
foreach {xv ya yb} [list $xnb [gy mt] $ynb  $xtail $ytail1 $ytail2  $xd1 $yd1 $yd1p  $xo1 $yo1 $yo1p \
        $xg6 [gy m6] $yo1p  $xib [gy mb1] -1.5  $xvmid [gy b1] -1.5] {
    foreach y [list $ya $yb] {if {$y > 0} {via $xv $y 2 3}}
    wire m3 0.4 [list $xv $ya $xv $yb]
}

# second stage output up to the bottom plates of cc
set ycc0 [expr {$ycc - 3 * 30.9 / 2}]
via $xout $yout1 2 3
via $xout $youtp 2 3
wire m3 0.4 [list $xout $yout1 $xout [expr {$ycc0 + 1.5}]]

# miller zero: o1 to the top end of rz, the bottom end up to the top plates of cc
set yrt [expr {$yrz + 7.5 / 2 + 0.9975}]
set yrb [expr {$yrz - 7.5 / 2 - 0.9975}]
via $xo1r $yo1p 2 3
wire m3 0.4 [list $xo1r $yo1p $xo1r $yrt $xrz $yrt]
via $xrz $yrt 1 3
via $xrz $yrb 1 4
set ygap [expr {$ycc0 - 1.0}]
wire m4 0.5 [list $xrz $yrb $xrz $ygap [expr {$xcc - 0.73}] $ygap [expr {$xcc - 0.73}] [expr {$ycc0 + 1.5}]]

# feedback resistor: serpentine links, dummies to the ring, in and fb at the top
via [strip 4] $ypb 1 2
via [strip 3] $ypb 1 2
via [strip 3] $ypt 1 2
via [strip 2] $ypt 1 2
via [strip 2] $ypb 1 2
via [strip 1] $ypb 1 2
wire m2 0.5 [list [strip 4] $ypb [strip 3] $ypb]
wire m2 0.5 [list [strip 3] $ypt [strip 2] $ypt]
wire m2 0.5 [list [strip 2] $ypb [strip 1] $ypb]
foreach i {0 5} {
    set x [strip $i]
    rect m1 [expr {$x - 0.6}] [expr {$yr + $ry1}] [expr {$x + 0.6}] $ypb
    rect m1 [expr {$x - 0.6}] $ypt [expr {$x + 0.6}] [expr {$yr + $ry2}]
}
via [strip 4] $ypt 1 3
via [strip 1] $ypt 1 4
wire m4 0.5 [list [strip 1] $ypt [expr {$xl + 1.3}] $ypt]

# input node: pair gates, rf and the top plates of cf
set ycf0 [expr {$ycf - 4 * 23.8 / 2}]
set ygapf [expr {($ycc0 + 3 * 30.9 + $ycf0) / 2}]
set xcfc [expr {$xcf + 0.73}]
via $xl $yin 2 3
wire m3 0.4 [list $xl $yin $xl $ypt [strip 4] $ypt]
wire m3 0.5 [list $xl $ygapf $xcfc $ygapf]
via $xcfc $ygapf 3 4
wire m4 0.5 [list $xcfc $ygapf $xcfc [expr {$ycf0 + 2.0}]]

# ports
pin in m3 $xl [expr {$yin + 20}]
pin fb m4 [expr {$xl - 2.0}] $ypt
pin out m3 $xout [expr {$youtp + 3}]
pin vmid m3 $xvmid -1.0
pin ib m3 $xib -1.0
pin vdd m1 [expr {$xt + 1.0}] $y3
pin vss m1 [expr {$xt + 1.0}] $y1

gds write build/gds/tia_core.gds
quit -noprompt
