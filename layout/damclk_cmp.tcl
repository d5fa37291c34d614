drc off

# A later run would load the cells of the last one from this folder and draw over them
foreach old [glob -nocomplain damclk_cmp*.mag] {
    file delete $old
}

# GEOMETRY HELPERS

proc q {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.115}] [expr {$x + 0.15}] [expr {$y + 0.115}]
    square mcon $x $y 0.085
}

proc via1 {x y} {
    square m1 $x $y 0.2
    square m2 $x $y 0.2
    square via1 $x $y 0.13
}

proc via2 {x y {pad 0.25}} {
    square m2 $x $y 0.2
    square m3 $x $y $pad
    square via2 $x $y 0.14
}

proc via3 {x y {pad 0.25}} {
    square m3 $x $y $pad
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# DEVICE CELLS

proc device {name type args} {
    load $name -force
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $args]
    save $name
}

# one cell for each size, drawn when first placed
proc cell {name type args} {
    if {![info exists ::cells($name)]} {
        device $name $type {*}$args
        load damclk_cmp
        set ::cells($name) 1
    }
    return $name
}

# Gate vias are left out and drawn in the top cell, so that only the pad that faces the channel
# carries metal and the far pad leaves room for the source and drain jogs.
proc mos_cell {model w l nf} {
    set name [string map {. p} "damclk_cmp_${model}_${w}_${l}_${nf}"]
    return [cell $name sky130_fd_pr__$model w $w l $l nf $nf guard 0 viagate 0 topc 1 botc 1]
}

set band 11.5  ;# band capacitor side, less the stage1 wiring
device damclk_cmp_cband sky130_fd_pr__cap_mim_m3_1 w $band l $band

load damclk_cmp -force

# CHANNEL
# Every net has one metal 3 track between the rows; P rows drop on metal 2, N rows on metal 4.
# The tracks run from the N row up to the P row in the order of each net's P drops less its N
# drops, which keeps the drops short: every drop crosses the tracks between its row and its own.

set nets {VSS boostn nbias enb sx BOOST deg1 deg2 rdyn BYP IB OUT RDY sn ENI gain pbias INN INP
    bypb mirror stage1 sy tailg boostp tail VDD}
set index 0
foreach net $nets {
    set track($net) [expr {1.0 + 0.8 * $index}]
    incr index
}
set top [expr {1.0 + 0.8 * [llength $nets]}]
set drops {P {} N {}}
set cursor(P) 2.0
set cursor(N) 2.0

proc drop {side net x y} {
    set ty $::track($net)
    set layer [expr {$side eq "P" ? "P" : "N"}]
    set reach [expr {$layer eq "P" ? 0.6 : 0.8}]
    foreach seg [dict get $::drops $layer] {
        lassign $seg sx s0 s1 snet
        if {abs($sx - $x) < $reach && [expr {min($y, $ty) < $s1 && max($y, $ty) > $s0}]} {
            error "drop $net at $x meets $snet at $sx"
        }
    }
    dict lappend ::drops $layer [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
    lappend ::span($net) $x
    switch $side {
        P {
            via1 $x $y
            rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via2 $x $ty 0.2
        }
        N {
            via1 $x $y
            via2 $x $y
            via3 $x $y
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via3 $x $ty 0.2
        }
        M4 {
            rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
            via3 $x $ty 0.2
        }
    }
}

proc tap {diff cont x0 x1 y} {
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    rect m1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.2} {set x [expr {$x + 0.5}]} {
        square mcon $x $y 0.085
    }
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [q $x]um [q $y]um
}

# Rows face the channel: P devices sit above it with their gate pads down, N devices below
# with their gate pads up.
proc row_y {side w} {
    if {$side eq "P"} {
        return [expr {$::top + 1.6 + $w / 2.0 + 0.9}]
    }
    return [expr {-1.6 - $w / 2.0 - 0.9}]
}

proc advance {side width} {
    set x0 $::cursor($side)
    set ::cursor($side) [expr {$x0 + $width + 1.0}]
    return $x0
}

# SINGLE DEVICES
# Short gates leave no room for three drops side by side, so their source and drain jog
# outwards on the far side first.

proc mos1 {side model w l d g s} {
    set pitch [expr {$l + 0.29}]
    set jog [expr {$pitch / 2.0 < 0.8}]
    set half [expr {$jog ? $pitch / 2.0 + 1.0 : $pitch / 2.0 + 0.4}]
    set cx [expr {[advance $side [expr {2 * $half}]] + $half}]
    set cy [row_y $side $w]
    set toward [expr {$side eq "P" ? -1 : 1}]
    set gpc [expr {$side eq "P" ? 0.32 : 0.275}]
    place [mos_cell $model $w $l 1] $cx $cy

    set gy [expr {$cy + $toward * ($w / 2.0 + $gpc)}]
    mcon $cx $gy
    rect m1 [expr {$cx - 0.15}] $gy [expr {$cx + 0.15}] [expr {$gy + $toward * 0.35}]
    drop $side $g $cx [expr {$gy + $toward * 0.35}]

    foreach net [list $s $d] sign {-1 1} {
        set xs [expr {$cx + $sign * $pitch / 2.0}]
        if {$jog} {
            set xd [expr {$cx + $sign * ($pitch / 2.0 + 0.8)}]
            set yf [expr {$cy - $toward * ($w / 2.0 + 0.35)}]
            rect m1 [expr {$xs - 0.115}] $cy [expr {$xs + 0.115}] [expr {$yf - $toward * 0.15}]
            rect m1 $xs [expr {$yf - 0.15}] $xd [expr {$yf + 0.15}]
            drop $side $net $xd $yf
        } else {
            drop $side $net $xs $cy
        }
    }
}

# FINGER ROWS
# strips names the net of each source or drain strip from the left, "-" for none.

proc mosn {side model w l nf gate strips} {
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0}]
    set cx [expr {[advance $side [expr {2 * $half + 1.6}]] + $half + 0.4}]
    set cy [row_y $side $w]
    set toward [expr {$side eq "P" ? -1 : 1}]
    set gpc [expr {$side eq "P" ? 0.32 : 0.275}]
    place [mos_cell $model $w $l $nf] $cx $cy

    set j 0
    foreach net $strips {
        if {$net ne "-"} {
            drop $side $net [expr {$cx + ($j - $nf / 2.0) * $pitch}] $cy
        }
        incr j
    }

    set gy [expr {$cy + $toward * ($w / 2.0 + $gpc)}]
    for {set k 0} {$k < $nf} {incr k} {
        mcon [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}] $gy
    }
    set xg [expr {$cx + $half + 0.8}]
    rect m1 [expr {$cx - $half + $pitch / 2.0 - 0.15}] [expr {$gy - 0.115}] $xg [expr {$gy + 0.115}]
    drop $side $gate $xg $gy
}

proc alternate {nf even odd} {
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$j % 2 ? $odd : $even}]
    }
    return $strips
}

# INPUT PAIR
# Sixteen units of W=10 in pairs that share a drain, A A B B B B A A A A B B B B A A, with a
# dummy finger at each end tied to the tail. A gates meet on metal 2 over the top pads, B gates
# on a metal 1 strap above them.

proc pair {} {
    set w 10
    set l 0.5
    set nf 18
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0}]
    set cx [expr {[advance P [expr {2 * $half + 2.4}]] + $half + 1.2}]
    set cy [row_y P $w]
    place [mos_cell pfet_01v8_lvt $w $l $nf] $cx $cy

    set order {A B B A A B B A}
    set drain {A mirror B stage1}
    set x0 [expr {$cx - $half}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x0 + $j * $pitch}]
        if {$j % 2 || $j == 0 || $j == $nf} {
            set net tail
        } else {
            set net [dict get $drain [lindex $order [expr {$j / 2 - 1}]]]
        }
        drop P $net $xs [expr {$cy - $w / 2.0 + 0.3}]
    }

    set gy [expr {$cy + $w / 2.0 + 0.32}]
    set yb [expr {$gy + 0.9}]
    set xa [expr {$x0 - 1.0}]
    set xb [expr {$x0 + $nf * $pitch + 1.0}]
    set firstb {}
    set lasta {}
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x0 + ($k + 0.5) * $pitch}]
        mcon $xg $gy
        if {$k == 0 || $k == $nf - 1} {
            set xs [expr {$k == 0 ? $x0 : $x0 + $nf * $pitch}]
            rect m1 [expr {$xs - 0.115}] [expr {$gy - 0.6}] [expr {$xs + 0.115}] [expr {$gy + 0.115}]
            rect m1 $xs [expr {$gy - 0.115}] $xg [expr {$gy + 0.115}]
            continue
        }
        if {[lindex $order [expr {($k - 1) / 2}]] eq "A"} {
            via1 $xg [expr {$gy + 0.1}]
            set lasta $xg
        } else {
            rect m1 [expr {$xg - 0.15}] $gy [expr {$xg + 0.15}] $yb
            if {$firstb eq ""} {set firstb $xg}
        }
    }
    rect m2 $xa [expr {$gy - 0.05}] $lasta [expr {$gy + 0.25}]
    drop P INP $xa [expr {$gy + 0.1}]
    rect m1 [expr {$firstb - 0.15}] [expr {$yb - 0.15}] $xb [expr {$yb + 0.15}]
    drop P INN $xb $yb
}

# P ROW

mosn P pfet_01v8 10 20 8 tailg [alternate 8 VDD VDD]
mosn P pfet_01v8 1 8 16 tailg [alternate 16 VDD tail]
pair
mos1 P pfet_01v8 0.42 4 gain stage1 VDD
mos1 P pfet_01v8 0.84 1 sy gain VDD
mos1 P pfet_01v8 0.84 1 sn gain sy
mos1 P pfet_01v8 0.42 0.5 VSS sn sy
mos1 P pfet_01v8 1 8 pbias pbias VDD
mos1 P pfet_01v8 0.42 0.15 pbias ENI VDD
mos1 P pfet_01v8 0.42 0.15 bypb BYP VDD
mos1 P pfet_01v8 0.42 0.15 tailg bypb pbias
mos1 P pfet_01v8 0.42 4 tailg ENI VDD
mos1 P pfet_01v8 0.42 0.15 enb ENI VDD
mos1 P pfet_01v8 1 8 rdyn tailg VDD
mosn P pfet_01v8 1 8 16 pbias [alternate 16 VDD boostp]

# N ROW

mosn N nfet_01v8 0.42 16 16 VDD [concat pbias [lrepeat 15 -] tailg]
set x0 $cursor(N)
mosn N nfet_01v8_lvt 16 2 1 mirror {deg1 mirror}
mosn N nfet_01v8_lvt 16 2 1 mirror {deg2 stage1}

# The loads reach 17 um below the tap along the channel, so they get one of their own beneath
tap psd psc $x0 [expr {$cursor(N) - 1.0}] [expr {[row_y N 16] - 9.1}]

# Degeneration resistors side by side, each bottom end jogged out to its own VSS drop
foreach {net length} {deg1 40 deg2 40} {
    set resistor [cell damclk_cmp_rdeg_$length sky130_fd_pr__res_high_po_0p35 l $length guard 0]
    set rx [expr {[advance N 2.0] + 0.7}]
    set ry [expr {-1.6 - $length/2.0 - 2.3}]
    set end [expr {$length/2.0 + 1.0}]
    place $resistor $rx $ry
    drop N $net $rx [expr {$ry + $end}]
    rect m1 [expr {$rx - 0.125}] [expr {$ry - $end - 0.15}] [expr {$rx + 1.0}] [expr {$ry - $end + 0.15}]
    drop N VSS [expr {$rx + 1.0}] [expr {$ry - $end}]
}

# Band capacitor: top plate to stage1, bottom plate through its metal 4 strip to VSS
set half [expr {$band/2.0}]
set x0 [advance N [expr {$band + 1.86}]]
set y0 [expr {-1.6 - $band - 0.4}]
place damclk_cmp_cband [expr {$x0 + $half + 0.93}] [expr {$y0 + $half + 0.2}]
drop M4 stage1 [expr {$x0 + $half + 0.2}] [expr {$y0 + $band - 0.2}]
drop M4 VSS [expr {$x0 + $band + 1.6}] [expr {$y0 + $band}]

mos1 N nfet_01v8 8 0.5 gain stage1 VSS
mos1 N nfet_01v8 0.42 0.15 stage1 enb VSS
mos1 N nfet_01v8 0.42 1 sx gain VSS
mos1 N nfet_01v8 0.42 1 sn gain sx
mos1 N nfet_01v8 0.42 0.5 VDD sn sx

# STANDARD CELLS
# tap, and2, tap, buf, tap; the middle tap keeps the and2 output and the buffer input drops apart

set xa [expr {[advance N 6.7] + 0.7}]
set ys [expr {-2.1 - 2.96}]
foreach {cell dx} {tapvpwrvgnd_1 -0.46 and2_1 0 tapvpwrvgnd_1 2.3 buf_1 2.76 tapvpwrvgnd_1 4.14} {
    place sky130_fd_sc_hd__$cell [expr {$xa + $dx}] $ys
}
foreach {net dx dy} {sn 0.23 1.5 ENI 1.165 1.2 OUT 2.09 1.2 rdyn 3.035 1.17 RDY 3.965 1.2} {
    mcon [expr {$xa + $dx}] [expr {$ys + $dy}]
    drop N $net [expr {$xa + $dx}] [expr {$ys + $dy}]
}
rect m1 [expr {$xa + 4.6}] [expr {$ys + 2.48}] [expr {$xa + 5.2}] [expr {$ys + 2.96}]
drop N VDD [expr {$xa + 4.9}] [expr {$ys + 2.72}]
rect m1 [expr {$xa + 4.6}] [expr {$ys - 0.24}] [expr {$xa + 6.0}] [expr {$ys + 0.24}]
drop N VSS [expr {$xa + 5.8}] $ys

mos1 N nfet_01v8 1 0.15 IB ENI nbias
mos1 N nfet_01v8 1 4 nbias nbias VSS
mos1 N nfet_01v8 1 4 pbias nbias VSS
mos1 N nfet_01v8 0.42 0.15 pbias BYP tailg
mos1 N nfet_01v8 1 0.15 pbias BOOST boostp
mos1 N nfet_01v8 1 0.15 pbias BOOST boostn
mos1 N nfet_01v8 0.42 0.15 enb ENI VSS
mos1 N nfet_01v8 0.42 0.15 bypb BYP VSS
mos1 N nfet_01v8 0.42 0.15 nbias enb VSS
mos1 N nfet_01v8 1 8 rdyn nbias VSS
mos1 N nfet_01v8 0.42 0.15 rdyn enb VSS
mosn N nfet_01v8 1 4 16 nbias [alternate 16 VSS boostn]

# TAPS AND WELL

set right [expr {max($cursor(P), $cursor(N)) + 1.0}]
foreach {side y diff cont} [list P [expr {$top + 0.9}] nsd nsc N -0.9 psd psc] {
    tap $diff $cont 0.5 $right $y
    set net [expr {$side eq "P" ? "VDD" : "VSS"}]
    drop $side $net 1.0 $y
    drop $side $net [expr {$right - 0.5}] $y
}
rect nwell 0 [expr {$top + 0.4}] [expr {$right + 0.5}] [expr {$top + 15.0}]

# TRACKS AND PORTS

# A port sits at the left end of its own track, because a track run out to the block's edge
# added about 60 fF to each port net, OUT's among them.
set ports {VDD VSS INP INN IB ENI BYP BOOST OUT RDY}
foreach net $nets {
    if {![info exists span($net)]} continue
    set x0 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
    set x1 [expr {max([tcl::mathfunc::max {*}$span($net)] + 0.2, $x0 + 1.0)}]
    rect m3 $x0 [expr {$track($net) - 0.2}] $x1 [expr {$track($net) + 0.2}]
    set start($net) $x0
}

foreach net $ports {
    set x0 $start($net)
    rect m3 $x0 [expr {$track($net) - 0.2}] [expr {$x0 + 1.0}] [expr {$track($net) + 0.2}]
    label $net c m3
    port make
}

select top cell
puts "damclk_cmp size [box width] x [box height] (internal units)"
save damclk_cmp
gds write damclk_cmp
quit -noprompt
