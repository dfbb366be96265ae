# ------------------------------------------------------------------
# jb_otacm.tcl  Layout of jb_otacm: one OTA (jb_ota) with its common-mode loop (jb_cmfb)
# ------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jb_otacm.tcl
# Writes build/layout/jb_otacm.gds (never committed). Every device comes from the kit's own generators
# (magic::gencell sky130::*); this script only places them, draws the taps and rings, and wires them.
#
# Floorplan (y up; the A half left of x = 0, the B half mirrored on the right):
#   R1  NMOS bias and tails              C1  their channel (m2 lines)
#   R2  first pair M1A/M1B, common centroid, two rows
#   R3  second pair M2A/M2B interdigitated, error pair ME1/ME2 at its ends
#   R4  NMOS mirrors MN3/MDN, each side mirrored about x = 0
#   R5  PMOS mirrors MP2/MUP, MEP1/MEP2 at the ends
#   R6  first-stage loads ML1A/ML1B
#   R7  feedforward tail MT3 and its diode MB3
#   R8  feedforward pair M3A/M3B, common centroid, in its own n-well (node nw)
# Vertical m3 trunks run in a channel at each side (A nets left, B nets right, at mirrored tracks),
# horizontal m2 lines in the channels between rows, m4 to the MIMs and resistors at the sides.
# Layers: m1 devices and rings, m2 rails and channel lines, m3 drops and trunks, m4 long crossings.

# ------------------------------------------------------------------
# shorthands for this block (units um; Magic's grid is 5 nm)
# ------------------------------------------------------------------
proc r5 {v} { return [expr {round($v*200.0)/200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box [r5 $x0]um [r5 $y0]um [r5 $x1]um [r5 $y1]um
    paint $layer
}
# via1 with its m1 and m2 enclosures (0.085 on the long sides)
proc v1 {x y {h 0.26}} {
    rect m1 [expr {$x-0.13}] [expr {$y-$h/2-0.03}] [expr {$x+0.13}] [expr {$y+$h/2+0.03}]
    rect m2 [expr {$x-0.16}] [expr {$y-$h/2}] [expr {$x+0.16}] [expr {$y+$h/2}]
    rect via1 [expr {$x-0.13}] [expr {$y-$h/2}] [expr {$x+0.13}] [expr {$y+$h/2}]
}
proc v2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.2}] [expr {$x+0.14}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# m2 line (horizontal), m3 line (vertical), m4 line (horizontal)
proc hl {y x0 x1 {w 0.4}} { rect m2 [expr {min($x0,$x1)-0.2}] [expr {$y-$w/2}] [expr {max($x0,$x1)+0.2}] [expr {$y+$w/2}] }
proc vl {x y0 y1 {w 0.4}} { rect m3 [expr {$x-$w/2}] [expr {min($y0,$y1)-0.2}] [expr {$x+$w/2}] [expr {max($y0,$y1)+0.2}] }
proc h4 {y x0 x1 {w 0.4}} { rect m4 [expr {min($x0,$x1)-0.2}] [expr {$y-$w/2}] [expr {max($x0,$x1)+0.2}] [expr {$y+$w/2}] }
# a drop: m3 from a terminal's m2 at (x, y0) to a channel line at (x, y1)
proc drop {x y0 y1} { v2 $x $y0; vl $x $y0 $y1; v2 $x $y1 }

# A kit device with its diffusion centred at (cx, cy). Fingers are vertical; stripe k (k = 0..nf) is a
# source/drain m1 stripe, even k one side (called S here), odd k the other (D).
proc dev {name model w l nf cx cy {opts {}}} {
    global D
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 {*}$opts
    set def [instance list celldef $name]
    select cell $name
    delete
    set pf [string match *pfet* $model]
    # the generator centres the diffusion on the cell's origin unless one row of gate contacts is left out
    set o [expr {$pf ? 0.18 : ($l > 0.3 ? 0.155 : 0.0)}]
    set dy 0.0
    if {[dict exists $opts botc]} { set dy [expr {-$o}] }
    if {[dict exists $opts topc]} { set dy $o }
    box 0 0 0 0
    getcell $def child 0 0 parent [r5 $cx]um [r5 [expr {$cy-$dy}]]um
    identify $name
    select clear
    set D($name) [dict create cx $cx cy $cy w $w l $l nf $nf p [expr {$l+0.29}] pf $pf]
}
proc dv {name key} { global D; return [dict get $D($name) $key] }
proc sx {name k} { expr {[dv $name cx] + ($k - [dv $name nf]/2.0)*[dv $name p]} }
proc gx {name k} { expr {[dv $name cx] + ($k - ([dv $name nf]-1)/2.0)*[dv $name p]} }
proc ytop {name} { expr {[dv $name cy] + [dv $name w]/2.0} }
proc ybot {name} { expr {[dv $name cy] - [dv $name w]/2.0} }
proc xl {name} { expr {[sx $name 0] - 0.145} }
proc xr {name} { expr {[sx $name [dv $name nf]] + 0.145} }
# y of the gate contact row on side t (top) or b (bottom)
proc pady {name side} {
    set o [expr {[dv $name w]/2.0 + ([dv $name pf] ? 0.32 : 0.275)}]
    if {$side eq "t"} { return [expr {[dv $name cy] + $o}] }
    return [expr {[dv $name cy] - $o}]
}
# via1 on the stripes of one parity (0: S, 1: D) at height y
proc sdvia {name parity y {h 0.26}} {
    for {set k $parity} {$k <= [dv $name nf]} {incr k 2} { v1 [sx $name $k] $y $h }
}
# m1 bar over a gate contact row, optionally stretched to x0 / x1
proc gbar {name side {x0 {}} {x1 {}}} {
    set y [pady $name $side]
    set a [expr {[sx $name 0] + 0.1}]
    set b [expr {[sx $name [dv $name nf]] - 0.1}]
    if {$x0 ne {}} { set a [expr {min($a, $x0)}] }
    if {$x1 ne {}} { set b [expr {max($b, $x1)}] }
    rect m1 $a [expr {$y-0.115}] $b [expr {$y+0.115}]
}
# via1 + via2 on a gate bar at x, pushed away from the diffusion; returns its y
proc gvia {name side x} {
    set s [expr {$side eq "t" ? 1 : -1}]
    set y [expr {[pady $name $side] + 0.045*$s}]
    v1 $x $y
    return $y
}
# source stripes carried in m1 down (NMOS) or up (PMOS) to a ring's m1 edge at y
proc srcto {name y} {
    for {set k 0} {$k <= [dv $name nf]} {incr k 2} {
        set x [sx $name $k]
        if {$y < [dv $name cy]} {
            rect m1 [expr {$x-0.115}] $y [expr {$x+0.115}] [expr {[ybot $name]+0.2}]
        } else {
            rect m1 [expr {$x-0.115}] [expr {[ytop $name]-0.2}] [expr {$x+0.115}] $y
        }
    }
}
# tap rings (outer edges x0 y0 x1 y1, 0.6 wide): p+ to the substrate, n+ to an n-well
proc ring {kind x0 y0 x1 y1} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    set t 0.6
    foreach {a b c2 e} [list $x0 $y0 $x1 [expr {$y0+$t}]  $x0 [expr {$y1-$t}] $x1 $y1 \
                            $x0 $y0 [expr {$x0+$t}] $y1  [expr {$x1-$t}] $y0 $x1 $y1] {
        rect $d $a $b $c2 $e
        rect li $a $b $c2 $e
        rect m1 $a $b $c2 $e
    }
    foreach {a b c2 e} [list $x0 $y0 $x1 [expr {$y0+$t}]  $x0 [expr {$y1-$t}] $x1 $y1 \
                            $x0 $y0 [expr {$x0+$t}] $y1  [expr {$x1-$t}] $y0 $x1 $y1] {
        rect $c [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c2-0.15}] [expr {$e-0.15}]
        rect mcon [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c2-0.15}] [expr {$e-0.15}]
    }
}
proc pin {name layer x y} {
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------
load jb_otacm -silent
snap internal
drc off
box 0 0 0 0

# ------------------------------------------------------------------
# R1: NMOS bias and tails. Diffusions bottom-aligned so every source runs straight down in m1 to the
# ring; gate contacts on top only. Diodes share their gate bar with the tail they set (MB1-MT1,
# MB2-MT2). MCMA and MCMB at the two ends, mirrored, since they drive oxp and oxn.
# ------------------------------------------------------------------
set YB1 1.3
set devs1 {
    MCMA 2 3  MB1 10 1  MT1 10 18  MLS 2 1  MW 2.5 1  MB2 10 1  MT2 10 27  MCMB 2 3
}
set wsum 0.0
foreach {n w nf} $devs1 { set wsum [expr {$wsum + $nf*0.79 + 0.29 + 0.8}] }
set x [expr {-($wsum-0.8)/2.0}]
foreach {n w nf} $devs1 {
    set wd [expr {$nf*0.79+0.29}]
    dev $n sky130_fd_pr__nfet_01v8 $w 0.5 $nf [expr {$x+$wd/2.0}] [expr {$YB1+$w/2.0}] {botc 0}
    set x [expr {$x+$wd+0.8}]
    srcto $n 0.5
}
set R1L [expr {[xl MCMA]-1.3}]
set R1R [expr {[xr MCMB]+1.3}]
ring p $R1L 0 $R1R 0.6
ring p $R1L 0 [expr {$R1L+0.6}] 12.9
ring p [expr {$R1R-0.6}] 0 $R1R 12.9
ring p $R1L 12.3 $R1R 12.9

# channel C1 lines, bottom to top
set C1 [dict create cmc 13.5 oxp 14.3 oxn 15.1 ib1 15.9 ib2 16.7 xm 17.5 nw 18.3 t2 19.1 t1 19.9]

# MCMA / MCMB: drains to oxp / oxn, gates (cmc) through a via beside the device, outboard
foreach {n side net} {MCMA l oxp MCMB r oxn} {
    sdvia $n 1 [dv $n cy]
    hl [dv $n cy] [sx $n 1] [sx $n 3] 0.32
    drop [sx $n 2] [dv $n cy] [dict get $C1 $net]
    if {$side eq "l"} { set gxv [expr {[sx $n 0]-0.35}]; gbar $n t [expr {$gxv-0.13}] } \
    else { set gxv [expr {[sx $n 3]+0.35}]; gbar $n t {} [expr {$gxv+0.13}] }
    drop $gxv [gvia $n t $gxv] [dict get $C1 cmc]
}
# diodes: drain stripe up into the gate bar; bar shared with the tail
foreach {d t} {MB1 MT1 MB2 MT2} {
    rect m1 [expr {[sx $d 1]-0.115}] [expr {[ytop $d]-0.1}] [expr {[sx $d 1]+0.115}] [pady $d t]
    gbar $d t {} [expr {[sx $t [dv $t nf]]-0.1}]
}
# tails: drains on a rail at mid-height, one drop into C1 per five stripes
foreach {n net} {MT1 t1 MT2 t2} {
    set y [dv $n cy]
    sdvia $n 1 $y 1.0
    hl $y [sx $n 1] [sx $n [expr {[dv $n nf] - 1 + [dv $n nf]%2}]] 1.2
    for {set k 3} {$k < [dv $n nf]} {incr k 6} { drop [sx $n $k] $y [dict get $C1 $net] }
}
# the bias gate drops sit in the gap between each diode and its tail
set gib1 [expr {([xr MB1]+[xl MT1])/2.0}]
drop $gib1 [gvia MB1 t $gib1] [dict get $C1 ib1]
set gib2 [expr {([xr MB2]+[xl MT2])/2.0}]
drop $gib2 [gvia MB2 t $gib2] [dict get $C1 ib2]
# MLS (xm) and MW (nw): single fingers, gate via outboard on the left
foreach {n net} {MLS xm MW nw} {
    v1 [sx $n 1] [dv $n cy]
    drop [sx $n 1] [dv $n cy] [dict get $C1 $net]
    set gxv [expr {[sx $n 0]-0.35}]
    gbar $n t [expr {$gxv-0.13}]
    drop $gxv [gvia $n t $gxv] [dict get $C1 ib1]
}

# side channels: trunk i of the A half at x = TL(i), of the B half at the mirrored TR(i)
proc TL {i} { expr {-28.0 - 0.8*$i} }
proc TR {i} { expr {28.0 + 0.8*$i} }
# track of each trunk: matched nets take mirrored tracks
set TKL [dict create inp 0 x1a 1 d2a 2 d3a 3 oxp 4 xm 5 nw 6 t3 7 vdd 8]
set TKR [dict create inn 0 x1b 1 d2b 2 d3b 3 oxn 4 t2 5 cmc 6 xm 7 vss 8]
proc xL {net} { global TKL; TL [dict get $TKL $net] }
proc xR {net} { global TKR; TR [dict get $TKR $net] }

# ------------------------------------------------------------------
# R2: first pair M1A/M1B, W 64 = 8 units of 8 um (2 fingers), in common centroid: row a D A B B A D,
# row b D B A A B D, so both devices share one centroid at (0, middle of the rows); dummies at the ends
# keep the outer units' surroundings equal to the inner ones'. A gates contact on the side away from
# the B gates so inp and inn get lines of their own: inn between the rows, inp below and above.
# ------------------------------------------------------------------
set cya 25.9
set cyb [expr {$cya + 9.38}]
set M1units {}
foreach {row cy pat} [list a $cya {D A B B A D} b $cyb {D B A A B D}] {
    for {set i 0} {$i < 6} {incr i} {
        set t [lindex $pat $i]
        set n M1${t}_$row$i
        dev $n sky130_fd_pr__nfet_01v8_lvt 8 0.5 2 [expr {($i-2.5)*2.67}] $cy
        lappend M1units $n $t $row
    }
}
set R2L -8.91
set R2R 8.91
ring p $R2L 20.5 $R2R 21.1
ring p $R2L 20.5 [expr {$R2L+0.6}] 40.66
ring p [expr {$R2R-0.6}] 20.5 $R2R 40.66
ring p $R2L 40.06 $R2R 40.66
foreach {n t row} $M1units {
    set cy [dv $n cy]
    if {$t eq "D"} {
        # dummy: drain, gate and source shorted in m1 to the ring beside it
        # (row b's dummy reaches down into row a's, so no narrow m1 notch is left between them)
        set a [expr {[xl $n] < 0 ? $R2L+0.3 : [xl $n]}]
        set b [expr {[xl $n] < 0 ? [xr $n] : $R2R-0.3}]
        rect m1 $a [expr {$row eq "b" ? $cya : [pady $n b]-0.115}] $b [expr {[pady $n t]+0.115}]
        continue
    }
    sdvia $n 0 $cy 1.0
    if {$t eq "A"} { sdvia $n 1 [expr {$cy+2.4}] 0.6 } else { sdvia $n 1 [expr {$cy-2.4}] 0.6 }
    # gate side: A below in row a and above in row b; B the other way
    set side [expr {($t eq "A") == ($row eq "a") ? "b" : "t"}]
    gbar $n $side
    gvia $n $side [dv $n cx]
}
foreach cy [list $cya $cyb] {
    hl $cy -6.41 6.41 1.2
    hl [expr {$cy+2.4}] [xL x1a] 6.41 0.8
    hl [expr {$cy-2.4}] -6.41 [xR x1b] 0.8
}
# gate lines: inp below row a and above row b, inn between the rows
set yinp1 [expr {$cya-4.32}]
set yinp2 [expr {$cyb+4.32}]
hl $yinp1 [xL inp] 4.0 0.4
hl $yinp2 [xL inp] 4.0 0.4
rect m2 -4.2 [expr {$cya+4.19}] [expr {[xR inn]+0.2}] [expr {$cyb-4.19}]
# t1: row b to row a, row a down to C1
foreach x {-4.005 4.005} { drop $x $cyb $cya }
foreach x {-1.335 1.335} { drop $x $cya [dict get $C1 t1] }

# trunk taps: each rail or line that reaches a trunk records its height; the trunks are drawn last
proc tap {side net y {via 1}} { global TAPS; dict lappend TAPS $side:$net [list $y $via] }
set TAPS [dict create]
proc toL {net y {w 0.4} {x 0.0}} { hl $y [xL $net] $x $w; tap L $net $y }
proc toR {net y {w 0.4} {x 0.0}} { hl $y $x [xR $net] $w; tap R $net $y }
tap L x1a [expr {$cya+2.4}]; tap L x1a [expr {$cyb+2.4}]
tap R x1b [expr {$cya-2.4}]; tap R x1b [expr {$cyb-2.4}]
tap L inp $yinp1; tap L inp $yinp2; tap R inn [expr {($cya+$cyb)/2.0}]
foreach {net y} [list oxp [dict get $C1 oxp] xm [dict get $C1 xm] nw [dict get $C1 nw]] { toL $net $y }
foreach {net y} [list oxn [dict get $C1 oxn] t2 [dict get $C1 t2]] { toR $net $y }
toR cmc [dict get $C1 cmc] 0.4 [expr {[sx MCMA 0]-0.35}]
# lines that stay in C1: t1 between the tails and the pair, the bias gates out to their pins
hl [dict get $C1 t1] [sx MT1 3] 1.335
hl [dict get $C1 ib1] [expr {$R1L-0.5}] [expr {[sx MW 0]-0.35}]
hl [dict get $C1 ib2] $gib2 [expr {$R1R+0.5}]

# ------------------------------------------------------------------
# R3: second pair M2A/M2B, 6 fingers of 4 um each as three 2-finger units, interdigitated A B A B A B
# (the pattern maps onto itself when mirrored about x = 0 with A and B exchanged), a dummy at each end.
# M2A's gate is x1b and M2B's is x1a: A gates contact below, B gates above.
# ------------------------------------------------------------------
set cy3 43.44
set pat {D A B A B A B D}
for {set i 0} {$i < 8} {incr i} {
    set t [lindex $pat $i]
    set n M2${t}_$i
    dev $n sky130_fd_pr__nfet_01v8_lvt 4 0.35 2 [expr {($i-3.5)*2.37}] $cy3
    if {$t eq "D"} {
        set a [expr {$i == 0 ? -9.78 : [xl $n]}]
        set b [expr {$i == 0 ? [xr $n] : 9.78}]
        rect m1 $a [expr {[pady $n b]-0.115}] $b [expr {[pady $n t]+0.115}]
        continue
    }
    sdvia $n 0 $cy3 0.6
    # both contact rows get a bar: a lone contact pad is under m1's minimum area
    gbar $n b; gbar $n t
    if {$t eq "A"} { sdvia $n 1 [expr {$cy3+1.3}]; gvia $n b [dv $n cx] } \
    else           { sdvia $n 1 [expr {$cy3-1.3}]; gvia $n t [dv $n cx] }
}
ring p -10.38 40.06 10.38 40.66
ring p -10.38 40.06 -9.78 46.82
ring p 9.78 40.06 10.38 46.82
ring p -10.38 46.22 10.38 46.82
toR t2 $cy3 0.8 -6.5
toL d2a [expr {$cy3+1.3}] 0.4 6.5
toR d2b [expr {$cy3-1.3}] 0.4 -6.5
toR x1b [expr {$cy3-2.32}] 0.4 -6.5
toL x1a [expr {$cy3+2.32}] 0.4 6.5

# ------------------------------------------------------------------
# R4: NMOS mirrors. Each side: diode MN3 (2 units of 2 x 4 um) between two groups of three output units
# of MDN (2 x 3.835 um: 46 um in 12 fingers), so diode and output share a centroid; the B side is the
# mirror image of the A side about x = 0; a dummy at each end. L = 0.25: the kit staggers the gate
# contacts, so every unit has a bar above and below, both on the diode's drain line.
# ------------------------------------------------------------------
set cy4 49.6
set half {D O O O M M O O O}
for {set i 0} {$i < 18} {incr i} {
    set t [lindex $half [expr {$i < 9 ? $i : 17-$i}]]
    set s [expr {$i < 9 ? "A" : "B"}]
    set n MN${t}${s}_$i
    set w [expr {$t eq "M" ? 4 : 3.835}]
    dev $n sky130_fd_pr__nfet_01v8_lvt $w 0.25 2 [expr {($i-8.5)*2.17}] $cy4
    if {$t eq "D"} {
        set a [expr {$i == 0 ? -19.83 : [xl $n]}]
        set b [expr {$i == 0 ? [xr $n] : 19.83}]
        rect m1 $a [expr {[pady $n b]-0.115}] $b [expr {[pady $n t]+0.115}]
        continue
    }
    sdvia $n 0 $cy4 0.5
    if {$t eq "M"} { sdvia $n 1 [expr {$cy4+1.25}] } else { sdvia $n 1 [expr {$cy4-1.25}] }
    gbar $n t; gvia $n t [dv $n cx]
    gbar $n b; gvia $n b [dv $n cx]
}
ring p -20.43 46.22 20.43 46.82
ring p -20.43 46.22 -19.83 52.98
ring p 19.83 46.22 20.43 52.98
ring p -20.43 52.38 20.43 52.98
# sources: one rail across both halves, down to the ring at each end
hl $cy4 -19.53 19.53 0.7
foreach x {-19.53 19.53} { v1 $x $cy4 0.5 }
set ytg [expr {$cy4+2.0+0.275+0.045-0.04}]
set ybg [expr {$cy4-2.0-0.275-0.045+0.04}]
toL d3a [expr {$cy4+1.25}] 0.4 -0.8
toR d3b [expr {$cy4+1.25}] 0.4 0.8
toL oxp [expr {$cy4-1.25}] 0.4 -0.8
toR oxn [expr {$cy4-1.25}] 0.4 0.8
toL d3a $ytg 0.5 -0.8
toR d3b $ytg 0.5 0.8
toL d3a $ybg 0.5 -0.8
toR d3b $ybg 0.5 0.8

# ------------------------------------------------------------------
# R5: PMOS mirrors. Each side: diode MP2 (2 units of 2 x 4 um) between two groups of three output units
# of MUP (12 x 4 um), mirrored about x = 0, a dummy at each end. Gate contacts below only, so the
# sources run straight up in m1 to the n-tap ring.
# ------------------------------------------------------------------
set cy5 57.83
for {set i 0} {$i < 18} {incr i} {
    set t [lindex $half [expr {$i < 9 ? $i : 17-$i}]]
    set s [expr {$i < 9 ? "A" : "B"}]
    set n MP${t}${s}_$i
    dev $n sky130_fd_pr__pfet_01v8_lvt 4 0.35 2 [expr {($i-8.5)*2.37}] $cy5 {topc 0}
    if {$t eq "D"} {
        set a [expr {$i == 0 ? -21.63 : [xl $n]}]
        set b [expr {$i == 0 ? [xr $n] : 21.63}]
        rect m1 $a [expr {[pady $n b]-0.115}] $b 60.43
        continue
    }
    srcto $n 60.43
    if {$t eq "M"} { sdvia $n 1 [expr {$cy5+0.9}] } else { sdvia $n 1 [expr {$cy5-0.9}] }
    gbar $n b; gvia $n b [dv $n cx]
}
ring n -22.23 54.4 22.23 55.0
ring n -22.23 54.4 -21.63 61.03
ring n 21.63 54.4 22.23 61.03
ring n -22.23 60.43 22.23 61.03
set ygp [expr {$cy5-2.365}]
toL d2a $ygp 0.4 -0.8
toR d2b $ygp 0.4 0.8
toL d2a [expr {$cy5+0.9}] 0.4 -0.8
toR d2b [expr {$cy5+0.9}] 0.4 0.8
toL oxp [expr {$cy5-0.9}] 0.4 -0.8
toR oxn [expr {$cy5-0.9}] 0.4 0.8

# ------------------------------------------------------------------
# R6: first-stage loads ML1A/ML1B, 16 fingers of 5 um each as two 8-finger units, A B B A about x = 0.
# ------------------------------------------------------------------
set cy6 64.36
set pat {A B B A}
for {set i 0} {$i < 4} {incr i} {
    set t [lindex $pat $i]
    set n ML1${t}_$i
    dev $n sky130_fd_pr__pfet_01v8_lvt 5 1 8 [expr {($i-1.5)*11.41}] $cy6 {topc 0}
    srcto $n 67.46
    if {$t eq "A"} { sdvia $n 1 [expr {$cy6+1.0}] 0.4 } else { sdvia $n 1 [expr {$cy6-1.0}] 0.4 }
    gbar $n b
    foreach k {1 4 7} { gvia $n b [gx $n $k] }
}
ring n -23.72 60.43 23.72 61.03
ring n -23.72 60.43 -23.12 68.06
ring n 23.12 60.43 23.72 68.06
ring n -23.72 67.46 23.72 68.06
toL x1a [expr {$cy6+1.0}] 0.6 22.0
toR x1b [expr {$cy6-1.0}] 0.6 -22.0
toL xm [expr {$cy6-2.865}] 0.4 22.0

# ------------------------------------------------------------------
# R7: feedforward tail MT3 (44 x 10 um) as two 22-finger halves facing each other across their common
# gate line ib3; the lower half's sources run down, the upper half's up, each to its n-tap ring.
# Diode MB3 beside the lower half shares its gate bar.
# ------------------------------------------------------------------
set cy7a 73.66
set cy7b 85.11
dev MT3a sky130_fd_pr__pfet_01v8_lvt 10 1 22 -1.835 $cy7a {botc 0}
dev MB3 sky130_fd_pr__pfet_01v8_lvt 10 1 2 14.735 $cy7a {botc 0}
dev MT3b sky130_fd_pr__pfet_01v8_lvt 10 1 22 -1.835 $cy7b {topc 0}
srcto MT3a 68.06
srcto MB3 68.06
srcto MT3b 90.71
rect m1 [expr {[sx MB3 1]-0.115}] [expr {[ybot MB3]+0.1}] [expr {[sx MB3 1]+0.115}] [ytop MB3]
rect m1 [expr {[sx MB3 1]-0.115}] [expr {[ytop MB3]-0.1}] [expr {[sx MB3 1]+0.115}] [pady MB3 t]
gbar MT3a t {} [expr {[sx MB3 2]-0.1}]
gbar MT3b b
foreach n {MT3a MT3b} {
    sdvia $n 1 [dv $n cy] 1.0
    hl [dv $n cy] [sx $n 1] [sx $n 21] 1.2
}
set yib3a [gvia MT3a t 12.9]
foreach k {2 8 14 20} { gvia MT3a t [gx MT3a $k] }
foreach k {2 8 14 20} { set yib3b [gvia MT3b b [gx MT3b $k]] }
rect m2 -14.0 [expr {$yib3a-0.16}] 30.0 [expr {$yib3b+0.16}]
foreach x {-12.16 -3.16 5.84} { drop $x $cy7a $cy7b }
ring n -17.47 67.46 17.47 68.06
ring n -17.47 67.46 -16.87 91.31
ring n 16.87 67.46 17.47 91.31
ring n -17.47 90.71 17.47 91.31
rect nwell -23.9 54.22 23.9 68.24
rect nwell -17.65 54.22 17.65 91.49

# ------------------------------------------------------------------
# R8: feedforward pair M3A/M3B, 32 fingers of 5 um each as eight 4-finger units per device, in common
# centroid: row a D A B B A A B B A D, row b D B A A B B A A B D; in an n-well of its own (node nw,
# biased below t3 by RW and MW) with its own n-tap ring.
# ------------------------------------------------------------------
set cy8a 96.93
set cy8b 103.4
foreach {row cy pat} [list a $cy8a {D A B B A A B B A D} b $cy8b {D B A A B B A A B D}] {
    for {set i 0} {$i < 10} {incr i} {
        set t [lindex $pat $i]
        set n M3${t}_$row$i
        dev $n sky130_fd_pr__pfet_01v8_lvt 5 0.35 4 [expr {($i-4.5)*3.65}] $cy
        gbar $n b; gbar $n t
        if {$t eq "D"} {
            set a [expr {$i == 0 ? -18.85 : [xl $n]}]
            set b [expr {$i == 0 ? [xr $n] : 18.85}]
            rect m1 $a [expr {$row eq "b" ? $cy8a : [pady $n b]-0.115}] $b [expr {[pady $n t]+0.115}]
            continue
        }
        sdvia $n 0 $cy 0.6
        if {$t eq "A"} { sdvia $n 1 [expr {$cy+1.7}] } else { sdvia $n 1 [expr {$cy-1.7}] }
        set side [expr {($t eq "A") == ($row eq "a") ? "b" : "t"}]
        gvia $n $side [dv $n cx]
    }
    hl $cy -16.2 16.2 0.8
    toL d3a [expr {$cy+1.7}] 0.4 16.2
    toR d3b [expr {$cy-1.7}] 0.4 -16.2
}
toL inp [expr {$cy8a-2.865}] 0.4 16.2
toL inp [expr {$cy8b+2.865}] 0.4 16.2
rect m2 -16.2 [expr {$cy8a+2.705}] [expr {[xR inn]+0.2}] [expr {$cy8b-2.705}]
tap R inn [expr {($cy8a+$cy8b)/2.0}]
foreach x {-1.825 1.825} { drop $x $cy7b $cy8a }
foreach x {-5.475 5.475} { drop $x $cy8a $cy8b }
ring n -19.15 93.0 19.15 93.6
ring n -19.15 93.0 -18.55 107.33
ring n 18.55 93.0 19.15 107.33
ring n -19.15 106.73 19.15 107.33
rect nwell -19.33 92.82 19.33 107.51
# the well's tap ring to the nw trunk
v1 -18.85 93.3
toL nw 93.3 0.4 -18.85
toR xm [expr {$cy6-2.865}] 0.4 -22.0
toL t3 $cy7a 0.6 [sx MT3a 1]

# ------------------------------------------------------------------
# resistors and MIMs: the kit's generators. A resistor of L = 4 x l is four bars in series, joined
# by m1 at alternate ends, so both its terminals come out at the bottom.
# ------------------------------------------------------------------
proc res {name x0 y0 l} {
    global D
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx 4 guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box [r5 $x0]um [r5 $y0]um [r5 $x0]um [r5 $y0]um
    getcell $def
    identify $name
    select clear
    # bars at x0 + 0.175 + 0.83 k, heads 2.16 long at each end
    set yt [expr {$y0 + $l + 4.16}]
    foreach {k y} [list 0 [expr {$yt-1.05}] 1 [expr {$y0+1.05}] 2 [expr {$yt-1.05}]] {
        set xa [expr {$x0+0.175+0.83*$k}]
        rect m1 $xa [expr {$y-0.5}] [expr {$xa+0.83}] [expr {$y+0.5}]
    }
    set D($name) [dict create x0 $x0 y0 $y0 l $l]
}
# terminal k (0 or 3) of a resistor: the centre of its bottom head
proc rx {name k} { global D; expr {[dict get $D($name) x0] + 0.175 + 0.83*$k} }
proc ry {name} { global D; expr {[dict get $D($name) y0] + 1.05} }

proc mim {name w x0 y0 {flip 0}} {
    box [r5 $x0]um [r5 $y0]um [r5 $x0]um [r5 $y0]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    if {$flip} { select cell $name; sideways; select cell $name; box [r5 $x0]um [r5 $y0]um [r5 $x0]um [r5 $y0]um; move to [r5 $x0]um [r5 $y0]um }
    select clear
}

# RL1A, RL1B (L 80 = 4 x 20): matched, each at the same height on its side, mirrored
res RL1A -40.0 62.0 20
res RL1B 37.16 62.0 20
# RW (L 64 = 4 x 16) on the left beside the nw and t3 trunks
res RW -40.0 88.0 16
foreach {r k0 k3 side n0 n3 dy} {RL1A 0 3 L x1a xm 0.4  RW 0 3 L nw t3 0.4} {
    v1 [rx $r $k0] [expr {[ry $r]-$dy}]; toL $n0 [expr {[ry $r]-$dy}] 0.4 [rx $r $k0]
    v1 [rx $r $k3] [expr {[ry $r]+$dy}]; toL $n3 [expr {[ry $r]+$dy}] 0.4 [rx $r $k3]
}
v1 [rx RL1B 3] [expr {[ry RL1B]-0.4}]; toR x1b [expr {[ry RL1B]-0.4}] 0.4 [rx RL1B 3]
v1 [rx RL1B 0] [expr {[ry RL1B]+0.4}]; toR xm [expr {[ry RL1B]+0.4}] 0.4 [rx RL1B 0]

# CFFA / CFFB (18 x 18): top plate x1a / x1b, bottom plate xm; bottom-plate contact strip toward the
# trunks (CFFB mirrored), top plate reached in m4 over the strip's end
mim CFFA 18 -56.2 40.0
mim CFFB 18 36.34 40.0 1
foreach {side x1 xs xt} {L x1a -36.6 -45.0  R x1b 36.6 45.0} {
    # bottom plate strip (m4) to the xm trunk
    if {$side eq "L"} { set xx [xL xm] } else { set xx [xR xm] }
    h4 49.2 $xs $xx; v3 $xx 49.2; tap $side xm 49.2 0
    # top plate: m4 up past the strip, then to the trunk
    rect m4 [expr {$xt-0.2}] 57.0 [expr {$xt+0.2}] 59.7
    if {$side eq "L"} { set xx [xL $x1] } else { set xx [xR $x1] }
    h4 59.5 $xt $xx; v3 $xx 59.5; tap $side $x1 59.5 0
}

# C01A / C01B (12 x 12) beside the first pair, mirrored; C01A's bottom plate (x1b) leaves upward over
# the row, C01B's (x1a) downward, so neither crosses the other's top plate
mim C01A 12 -25.4 24.4
mim C01B 12 11.54 24.4 1
h4 30.6 [xL x1a] -20.0; v3 [xL x1a] 30.6; tap L x1a 30.6 0
h4 30.6 20.0 [xR x1b]; v3 [xR x1b] 30.6; tap R x1b 30.6 0
rect m4 -11.85 30.0 -11.45 38.2
h4 38.0 -11.65 [xR x1b]; v3 [xR x1b] 38.0; tap R x1b 38.0 0
rect m4 11.45 22.4 11.85 31.0
h4 22.6 11.65 [xL x1a]; v3 [xL x1a] 22.6; tap L x1a 22.6 0

# ------------------------------------------------------------------
# the common-mode loop (jb_cmfb), above the feedforward pair
# R9: MBC (diode) and MTC share a gate bar; the error pair ME1 (gate sm) / ME2 (gate vcm) side by side
# ------------------------------------------------------------------
dev MBC sky130_fd_pr__nfet_01v8 10 0.5 1 -7.46 115.8 {botc 0}
dev MTC sky130_fd_pr__nfet_01v8 10 0.5 2 -5.185 115.8 {botc 0}
dev ME1 sky130_fd_pr__nfet_01v8_lvt 4 1 2 -0.815 112.8
dev ME2 sky130_fd_pr__nfet_01v8_lvt 4 1 2 2.855 112.8
srcto MBC 110.1
srcto MTC 110.1
rect m1 [expr {[sx MBC 1]-0.115}] [expr {[ytop MBC]-0.1}] [expr {[sx MBC 1]+0.115}] [pady MBC t]
gbar MBC t {} [expr {[sx MTC 2]-0.1}]
set yibc [gvia MBC t -6.52]
# tail current te: MTC's drain to the pair's sources
foreach n {ME1 ME2} { sdvia $n 0 112.8 0.6 }
v1 [sx MTC 1] 112.8 0.6
hl 112.8 [sx MTC 1] [sx ME2 2]
# e1: ME1's drain up to the PMOS mirror's gate; cmc: ME2's drain up to MEP2's and on to CCMC
v1 [sx ME1 1] 113.9
hl 113.9 [sx ME1 1] 1.02
v1 [sx ME2 1] 111.7
gbar ME1 t [expr {[sx ME1 0]-0.48}]
set ysm [gvia ME1 t [expr {[sx ME1 0]-0.35}]]
gbar ME2 t {} [expr {[sx ME2 2]+0.48}]
set yvcm [gvia ME2 t [expr {[sx ME2 2]+0.35}]]
ring p -9.3 109.5 5.8 110.1
ring p -9.3 109.5 -8.7 122.2
ring p 5.2 109.5 5.8 122.2
ring p -9.3 121.6 5.8 122.2

# R10: MEP1 (diode) and MEP2 share a gate bar (e1); sources up to their n-tap ring
dev MEP1 sky130_fd_pr__pfet_01v8_lvt 2 1 2 -0.815 125.5 {topc 0}
dev MEP2 sky130_fd_pr__pfet_01v8_lvt 2 1 2 2.855 125.5 {topc 0}
srcto MEP1 127.1
srcto MEP2 127.1
rect m1 [expr {[sx MEP1 1]-0.115}] [pady MEP1 b] [expr {[sx MEP1 1]+0.115}] [expr {[ybot MEP1]+0.1}]
gbar MEP1 b {} [expr {[sx MEP2 2]-0.1}]
set ye1 [gvia MEP1 b 1.02]
drop 1.02 113.9 $ye1
v1 [sx MEP2 1] 125.5
ring n -3.55 123.0 5.59 123.6
ring n -3.55 123.0 -2.95 127.7
ring n 4.99 123.0 5.59 127.7
ring n -3.55 127.1 5.59 127.7
rect nwell -3.73 122.82 5.77 127.88
# cmc: ME2's drain, MEP2's drain, the C1 line (trunk), CCMC's top plates
v2 [sx ME2 1] 111.7
vl [sx ME2 1] 111.7 128.5
v2 [sx ME2 1] 125.5
v2 [sx ME2 1] 117.5
toR cmc 117.5 0.4 [sx ME2 1]
v3 [sx ME2 1] 128.5
rect m4 [expr {[sx ME2 1]-0.2}] 128.3 [expr {[sx ME2 1]+0.2}] 131.8

# RSA, RSB (L 64 = 4 x 16) side by side: sm where they meet, senp and senn at the outer bars;
# CSA (mirrored) and CSB beside them, top plates on senp / senn, bottom plates on sm
# (a MIM keeps 1.34 um from unrelated m3: the senp and senn via stacks set the spacing)
res RSA 12.0 108.0 16
res RSB 15.6 108.0 16
rect m1 [expr {[rx RSA 3]-0.125}] 108.3 [expr {[rx RSB 0]+0.125}] 109.3
set xsm [expr {([rx RSA 3]+[rx RSB 0])/2.0}]
v1 $xsm 108.8; v2 $xsm 108.8
mim CSA 5 3.6 108.0 1
mim CSB 5 20.0 108.0
rect m3 10.3 108.6 20.2 109.0
hl 108.8 $xsm [expr {[sx ME1 0]-0.35}]
drop [expr {[sx ME1 0]-0.35}] 108.8 $ysm
foreach {r k x1} [list RSA 0 9.5 RSB 3 21.0] {
    v1 [rx $r $k] 110.0; v2 [rx $r $k] 110.0; v3 [rx $r $k] 110.0
    h4 110.0 [rx $r $k] $x1
}

# CCMC: 2.6 pF as four 18 x 18 units in a row, bottom plates abutting (vss through a p-tap bar below),
# top plates joined in m4 above the row
set ptb 129.3
foreach {a b c e} [list -39.5 $ptb 39.5 [expr {$ptb+0.6}]] {
    rect psd $a $b $c $e; rect li $a $b $c $e; rect m1 $a $b $c $e
    rect psc [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c-0.15}] [expr {$e-0.15}]
    rect mcon [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c-0.15}] [expr {$e-0.15}]
}
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {-39.72 + 19.86*$i}]
    mim CCMC_$i 18 $x0 131.0
    rect m4 [expr {$x0+9.0}] 148.0 [expr {$x0+9.4}] 150.2
    rect m3 [expr {$x0+6.0}] 129.9 [expr {$x0+7.0}] 131.2
    v2 [expr {$x0+6.5}] 130.3
    rect m2 [expr {$x0+6.3}] 129.4 [expr {$x0+6.7}] 130.4
    v1 [expr {$x0+6.5}] 129.6
}
h4 150.0 -30.52 29.06

# ------------------------------------------------------------------
# supplies: the NMOS rings joined in m1 across C1; vss and vdd trunks outside the signal trunks
# ------------------------------------------------------------------
rect m1 [expr {$R2L}] 12.9 [expr {$R2L+0.6}] 20.5
rect m1 [expr {$R2R-0.6}] 12.9 $R2R 20.5
v1 [expr {$R1R-0.3}] 0.3; toR vss 0.3 0.4 [expr {$R1R-0.3}]
v1 5.5 121.9; toR vss 121.9 0.4 5.5
v1 39.2 129.6; toR vss 129.6 0.4 39.2
v1 -21.93 54.7; toL vdd 54.7 0.4 -21.93
v1 -3.25 123.3; toL vdd 123.3 0.4 -3.25

# ------------------------------------------------------------------
# trunks
# ------------------------------------------------------------------
dict for {key ys} $TAPS {
    lassign [split $key :] side net
    set x [expr {$side eq "L" ? [xL $net] : [xR $net]}]
    set lo 1e9; set hi -1e9
    foreach yv $ys {
        lassign $yv y via
        set lo [expr {min($lo,$y)}]; set hi [expr {max($hi,$y)}]
        if {$via} { v2 $x $y }
    }
    vl $x $lo $hi
    set TOP($key) [list $x $hi]
}

# ------------------------------------------------------------------
# pins, labelled on metal in the top cell
# ------------------------------------------------------------------
foreach {net key} {inp L:inp inn R:inn oxp L:oxp oxn R:oxn} {
    lassign $TOP($key) x y
    vl $x $y [expr {$y+1.0}]
    pin $net m3 $x [expr {$y+0.9}]
}
pin ib1 m2 [expr {$R1L-0.5}] [dict get $C1 ib1]
pin ib2 m2 [expr {$R1R+0.5}] [dict get $C1 ib2]
pin ib3 m2 29.8 [expr {($yib3a+$yib3b)/2.0}]
rect m2 -6.66 $yibc -6.38 [expr {$yibc+0.9}]
pin ibc m2 -6.52 [expr {$yibc+0.7}]
set x [expr {[sx ME2 2]+0.35}]
rect m2 [expr {$x-0.14}] $yvcm [expr {$x+0.14}] [expr {$yvcm+0.9}]
pin vcm m2 $x [expr {$yvcm+0.7}]
foreach {net r k} {senp RSA 0 senn RSB 3} {
    rect m1 [expr {[rx $r $k]-0.125}] 108.2 [expr {[rx $r $k]+0.125}] 109.6
    pin $net m1 [rx $r $k] 108.5
}
pin vdd m1 -22.16 57.8
pin vss m1 [expr {$R1L+0.07}] 6.0

# Magic's own rule check of the whole cell (signoff runs the kit's decks again)
select top cell
drc on
drc check
drc catchup
puts "jb_otacm: Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "jb_otacm:   $why ([llength $boxes]) first at [lmap v [lindex $boxes 0] {expr {$v/200.0}}]" }
file mkdir build/layout
gds write build/layout/jb_otacm.gds
puts "jb_otacm: wrote build/layout/jb_otacm.gds"
quit -noprompt
