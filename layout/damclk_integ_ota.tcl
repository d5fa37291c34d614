drc off

proc device {name type args} {
    load $name -force
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $args]
    save $name
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width/2.0}]
    rect $layer [expr {min($x1,$x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1,$x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width/2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1,$y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1,$y2) + $half}]
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.16
    pad m2 $x $y 0.19
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.19
    pad m3 $x $y 0.19
    pad via2 $x $y 0.14
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# tap strip along a rectangle of 0.5 um, contacts kept off the corners
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2)/2.0}]
        rect $contact [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
        rect li $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
        rect mcon [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
        rect m1 $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    } else {
        set x [expr {($x1 + $x2)/2.0}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        rect li [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        rect m1 [expr {$x - 0.185}] $y1 [expr {$x + 0.185}] $y2
    }
}

proc ring {diff contact x1 y1 x2 y2} {
    tap $diff $contact $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $diff $contact $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $diff $contact $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap $diff $contact [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# finger geometry of the generator: gates at pitch l + 0.29, centred on the cell
proc gate_x {x nf l k} {
    return [expr {$x + ($k - ($nf - 1)/2.0)*($l + 0.29)}]
}

proc diff_x {x nf l j} {
    return [expr {$x + ($j - $nf/2.0)*($l + 0.29)}]
}

# m1 from the top of a source or drain strip up to its gate pad level
proc cap {x y w g {x2 ""}} {
    if {$x2 eq ""} {set x2 $x}
    rect m1 [expr {min($x,$x2) - 0.115}] [expr {$y + $w/2.0 - 0.1}] \
        [expr {max($x,$x2) + 0.115}] [expr {$y + $w/2.0 + $g + 0.115}]
}

# m1 across the top gate pads of fingers k1 to k2
proc bridge {x y w g nf l k1 k2} {
    set half [expr {$l/2.0 - 0.02}]
    hwire m1 [expr {$y + $w/2.0 + $g}] [expr {[gate_x $x $nf $l $k1] - $half + 0.115}] \
        [expr {[gate_x $x $nf $l $k2] + $half - 0.115}] 0.23
}

# DEVICES
# A cell left in the folder from an earlier run would be read back and drawn over.
file delete -force {*}[glob -nocomplain damclk_integ_ota*.mag]
set pfetPad 0.32   ;# gate pad centre above the pfet diffusion
set nfetPad 0.275  ;# and above the nfet diffusion
device damclk_integ_ota_pair sky130_fd_pr__pfet_01v8 w 10 l 4 nf 4 guard 0
device damclk_integ_ota_pair_dummy sky130_fd_pr__pfet_01v8 w 10 l 4 nf 1 guard 0
device damclk_integ_ota_mirror sky130_fd_pr__pfet_01v8 w 2 l 20 nf 2 guard 0
device damclk_integ_ota_tail sky130_fd_pr__pfet_01v8 w 2 l 4 nf 5 guard 0
device damclk_integ_ota_pbias sky130_fd_pr__pfet_01v8 w 2 l 4 nf 2 guard 0
device damclk_integ_ota_load sky130_fd_pr__nfet_01v8 w 1 l 20 nf 2 guard 0
device damclk_integ_ota_cascode sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0
device damclk_integ_ota_nbias sky130_fd_pr__nfet_01v8 w 1 l 4 nf 3 guard 0 botc 0
device damclk_integ_ota_cbias sky130_fd_pr__nfet_01v8 w 1 l 4 nf 1 guard 0 botc 0
device damclk_integ_ota_csource sky130_fd_pr__nfet_01v8 w 0.42 l 16 nf 1 guard 0 botc 0

load damclk_integ_ota -force

# FLOORPLAN
set yPairA 0.0
set yPairB [expr {$yPairA - 12.0}]
set yMirror [expr {$yPairB - 7.8}]
set yTail [expr {$yMirror - 3.8}]
set yLoad [expr {$yTail - 5.3}]
set loadPitch 2.3
set yCascode [expr {$yLoad - 7*$loadPitch - 4.2}]
set yBias [expr {$yCascode + 1.5}]
set yMCS [expr {$yCascode + 1.79}]
set yVcn [expr {$yCascode + 2.275}]
set edge 21.2
set xTail -6.435
set xPbias 9.5
set xCascode 19.645
set xBias -11.62
set xMCB -2.15
set xMCS 9.03
set xDummy 11.4
set xFa -22.2
set xD3 -22.9
set xFb 22.2
set xD4 22.9

# WELL AND TAPS
rect nwell [expr {-$edge - 0.45}] [expr {$yTail - 2.9}] [expr {$edge + 0.45}] [expr {$yPairA + 6.85}]
ring nsd nsc [expr {-$edge - 0.25}] [expr {$yTail - 2.7}] [expr {$edge + 0.25}] [expr {$yPairA + 6.65}]
tap nsd nsc [expr {-$edge - 0.25}] [expr {$yPairA - 6.25}] [expr {$edge + 0.25}] [expr {$yPairA - 5.75}]
ring psd psc [expr {-$edge - 0.25}] [expr {$yCascode - 3.25}] [expr {$edge + 0.25}] [expr {$yTail - 3.25}]

# INPUT PAIR
# Each row reads 2X 1X 1X 2X: the two halves of a side share their centroid, and the
# rows of sides A and B are stacked on the same axis.
foreach {y trunk_inn trunk_inp} [list $yPairA $xD3 $xD4 $yPairB $xFb $xFa] {
    place damclk_integ_ota_pair 0 $y
    place damclk_integ_ota_pair_dummy -$xDummy $y
    place damclk_integ_ota_pair_dummy $xDummy $y

    # dummies to the VDD ring
    foreach side {-1 1} {
        set inner [expr {$side*($xDummy - 2.145)}]
        cap $inner $y 10 $pfetPad [expr {$side*$edge}]
    }

    # tail in the middle of the fingers
    via1 [diff_x 0 4 4 1] $y
    via1 [diff_x 0 4 4 3] $y
    hwire m2 $y [diff_x 0 4 4 1] [diff_x 0 4 4 3]

    # drains to their trunks
    via1 [diff_x 0 4 4 0] [expr {$y - 2.0}]
    via1 [diff_x 0 4 4 4] [expr {$y - 2.0}]
    via2 $trunk_inn [expr {$y - 2.0}]
    hwire m2 [expr {$y - 2.0}] [diff_x 0 4 4 0] $trunk_inn
    hwire m2 [expr {$y - 2.0}] [diff_x 0 4 4 4] $trunk_inn
    via1 [diff_x 0 4 4 2] [expr {$y + 2.0}]
    via2 $trunk_inp [expr {$y + 2.0}]
    hwire m2 [expr {$y + 2.0}] [diff_x 0 4 4 2] $trunk_inp

    # INP on the top pads of the inner fingers, INN on the bottom pads of the outer ones
    bridge 0 $y 10 $pfetPad 4 4 1 2
    stack [gate_x 0 4 4 1] [expr {$y + 5 + $pfetPad}]
    set ybottom [expr {$y - 5 - $pfetPad}]
    via1 [gate_x 0 4 4 0] $ybottom
    via1 [gate_x 0 4 4 3] $ybottom
    hwire m2 $ybottom [gate_x 0 4 4 0] [gate_x 0 4 4 3]
    via2 [gate_x 0 4 4 2] $ybottom
}
stack [diff_x 0 4 4 1] $yPairA
stack [diff_x 0 4 4 1] $yPairB
vwire m3 [gate_x 0 4 4 1] [expr {$yPairA + 5 + $pfetPad}] [expr {$yPairB + 5 + $pfetPad}]
vwire m3 [gate_x 0 4 4 2] [expr {$yPairA - 5 - $pfetPad}] [expr {$yPairB - 5 - $pfetPad}]

# MIRROR
place damclk_integ_ota_mirror 0 $yMirror
set xMir [diff_x 0 2 20 0]
set xOut [diff_x 0 2 20 2]
bridge 0 $yMirror 2 $pfetPad 2 20 0 1
cap $xMir $yMirror 2 $pfetPad [expr {$xMir + 0.3}]
stack $xMir [expr {$yMirror + 0.55}]
stack $xOut [expr {$yMirror + 0.55}]
via1 0 [expr {$yMirror - 0.55}]
via1 -$edge [expr {$yMirror - 0.55}]
hwire m2 [expr {$yMirror - 0.55}] -$edge 0

# TAIL AND BIAS PFETS
place damclk_integ_ota_tail $xTail $yTail
place damclk_integ_ota_pbias $xPbias $yTail
via1 -$edge [expr {$yTail - 0.55}]
foreach j {0 2 4} {
    via1 [diff_x $xTail 5 4 $j] [expr {$yTail - 0.55}]
}
via1 [diff_x $xPbias 2 4 1] [expr {$yTail - 0.55}]
hwire m2 [expr {$yTail - 0.55}] -$edge [diff_x $xPbias 2 4 1]
foreach j {1 3 5} {
    via1 [diff_x $xTail 5 4 $j] [expr {$yTail + 0.55}]
}
hwire m2 [expr {$yTail + 0.55}] [diff_x $xTail 5 4 1] [diff_x $xTail 5 4 5]
via2 [diff_x $xTail 5 4 3] [expr {$yTail + 0.55}]
vwire m3 [diff_x $xTail 5 4 3] $yPairA [expr {$yTail + 0.55}]

# vtp across every gate, with MPD as its diode
set xVtp -18.055
set yVtp [expr {$yTail + 1 + $pfetPad}]
hwire m1 $yVtp [expr {$xVtp - 0.2}] [expr {[diff_x $xPbias 2 4 2] + 0.1}] 0.23
cap [diff_x $xPbias 2 4 2] $yTail 2 $pfetPad
stack $xVtp $yVtp
set xVcn [diff_x $xPbias 2 4 0]
stack $xVcn $yTail

# LOADS
# Rows from the top: dummy, 3A1, 4B, 3A2, 4A2, 3B, 4A1, dummy. Side A (gate d3) drains on
# the left and side B (gate d4) on the right, so each half mirrors the other.
set xLeft [diff_x 0 2 20 0]
set xRight [diff_x 0 2 20 2]
set k 0
foreach {role drain} {dummy - a fa b d4 a fa b fb a d3 b fb dummy -} {
    set y [expr {$yLoad - $k*$loadPitch}]
    incr k
    place damclk_integ_ota_load 0 $y
    set ygate [expr {$y + 0.5 + $nfetPad}]
    if {$role eq "dummy"} {
        rect m1 [expr {$xLeft - 0.115}] [expr {$y - 0.3}] [expr {$xRight + 0.115}] [expr {$y + 0.5 + $nfetPad + 0.115}]
        hwire m1 $y $xRight $edge 0.6
        hwire m1 $y $xLeft -$edge 0.6
        continue
    }
    set side [expr {$role eq "a" ? -1 : 1}]
    set gate [expr {$role eq "a" ? $xD3 : $xD4}]
    set xDrain [expr {$side*$xRight}]
    bridge 0 $y 1 $nfetPad 2 20 0 1
    hwire m1 $y [expr {-$xDrain}] [expr {-$side*$edge}] 0.6
    via1 [expr {$side*19.6}] $ygate
    via2 $gate $ygate
    hwire m2 $ygate [expr {$side*19.6}] $gate
    if {$drain eq "d3" || $drain eq "d4"} {
        cap $xDrain $y 1 $nfetPad [expr {$xDrain - $side*0.7}]
    } else {
        set trunk [expr {$drain eq "fa" ? $xFa : $xFb}]
        via1 $xDrain $y
        via2 $trunk $y
        hwire m2 $y $xDrain $trunk
    }
}
set yLast [expr {$yLoad - 6*$loadPitch}]
vwire m3 $xD3 [expr {$yPairA - 2.0}] [expr {$yLast + $loadPitch + 0.5 + $nfetPad}]
vwire m3 $xD4 [expr {$yPairA + 2.0}] [expr {$yLast + 0.5 + $nfetPad}]
vwire m3 $xFa [expr {$yPairB + 2.0}] [expr {$yCascode - 1.0}]
vwire m3 $xFb [expr {$yPairB - 2.0}] [expr {$yCascode - 1.0}]

# CASCODES AND NFET BIAS
place damclk_integ_ota_cascode -$xCascode $yCascode
place damclk_integ_ota_cascode $xCascode $yCascode
# Without a bottom gate contact the generator centres the cell rather than the device, which
# then sits 0.155 um low; the placement takes that back.
set shift 0.155
place damclk_integ_ota_nbias $xBias [expr {$yBias + $shift}]
place damclk_integ_ota_cbias $xMCB [expr {$yBias + $shift}]
place damclk_integ_ota_csource $xMCS [expr {$yMCS + $shift}]

# cascodes: drains up to the mirror, sources to the folding nodes
foreach side {-1 1} trunk [list $xFa $xFb] {
    set xSource [expr {$side*($xCascode - 0.645)}]
    set xDrain [expr {$side*($xCascode + 0.645)}]
    stack $xDrain [expr {$yCascode + 1.0}]
    vwire m3 $xDrain [expr {$yMirror + 0.55}] [expr {$yCascode + 1.0}]
    via1 $xSource [expr {$yCascode - 1.0}]
    via2 $trunk [expr {$yCascode - 1.0}]
    hwire m2 [expr {$yCascode - 1.0}] $xSource $trunk
    via1 [expr {$side*$xCascode}] $yVcn
}

# vcn along the top gate pads
via1 $xMCB $yVcn
via1 $xMCS $yVcn
hwire m2 $yVcn -$xCascode $xCascode
via2 $xVcn $yVcn
vwire m3 $xVcn $yTail $yVcn
cap [diff_x $xMCB 1 4 0] $yBias 1 $nfetPad [expr {[diff_x $xMCB 1 4 0] + 0.3}]
rect m1 [expr {[diff_x $xMCB 1 4 1] - 0.115}] [expr {$yCascode + 1.62}] \
    [expr {[diff_x $xMCS 1 16 0] + 0.115}] [expr {$yCascode + 1.96}]

# IB diodes MB1, MB2 and the vtp sink MNT
bridge $xBias $yBias 1 $nfetPad 3 4 0 2
cap [diff_x $xBias 3 4 2] $yBias 1 $nfetPad
stack [diff_x $xBias 3 4 0] $yBias
vwire m3 $xVtp $yVtp $yBias

# sources to the VSS ring
set yRing [expr {$yCascode - 3.0}]
foreach x [list [diff_x $xBias 3 4 1] [diff_x $xBias 3 4 3]] {
    vwire m1 $x $yRing $yBias 0.23
}
vwire m1 [diff_x $xMCS 1 16 1] $yRing $yMCS 0.23

# PORTS
pin VDD m1 0 [expr {$yPairA + 6.4}] 1
pin VSS m1 0 $yRing 2
pin INP m3 [gate_x 0 4 4 1] [expr {$yPairA - 6.0}] 3
pin INN m3 [gate_x 0 4 4 2] [expr {$yPairB - 5 - $pfetPad}] 4
pin OUT m3 $xOut [expr {$yTail - 4.0}] 5
pin IB m1 [gate_x $xBias 3 4 1] $yVcn 6

save damclk_integ_ota
gds write damclk_integ_ota
quit -noprompt
