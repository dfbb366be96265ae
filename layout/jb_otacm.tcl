# ------------------------------------------------------------------
# jb_otacm.tcl  Layout of jb_otacm: one OTA (jb_ota) with its common-mode loop (jb_cmfb)
# ------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jb_otacm.tcl
# Writes build/layout/jb_otacm.gds (never committed). Every device comes from the kit's own generators
# (magic::gencell sky130::*); this script only places them, draws the taps and rings, and wires them.
#
# Floorplan (y up; the A half left of x = 0, the B half mirrored on the right):
#   R1  NMOS bias and tails                      C1  their channel (m2 lines)
#   R2  first pair M1A/M1B, common centroid, two rows, C01A / C01B beside it
#   R3  second pair M2A/M2B, interdigitated
#   R4  NMOS mirrors MN3/MDN, each side mirrored about x = 0
#   R5  PMOS mirrors MP2/MUP
#   R6  first-stage loads ML1A/ML1B
#   R7  feedforward tail MT3 and its diode MB3
#   R8  feedforward pair M3A/M3B, common centroid, in its own n-well (node nw)
#   R9, R10  the common-mode loop: error pair, its tail and PMOS mirror; RSA/RSB, CSA/CSB beside
#   CCMC (four MIM units) on top; CFFA/CFFB, RL1A/RL1B and RW in the side columns
# Vertical m3 trunks run in a channel at each side (A nets left, B nets right, at mirrored tracks),
# horizontal m2 lines in the channels between rows, m4 to the MIMs.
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
# ------------------------------------------------------------------
load jb_otacm -silent
snap internal
drc off
box 0 0 0 0

# side channels: trunk i of the A half at x = TL(i), of the B half at the mirrored TR(i)
proc TL {i} { expr {-28.0 - 0.8*$i} }
proc TR {i} { expr {28.0 + 0.8*$i} }
# track of each trunk: matched nets take mirrored tracks
set TKL [dict create inp 0 x1a 1 d2a 2 d3a 3 oxp 4 xm 5 nw 6 t3 7 vdd 8]
set TKR [dict create inn 0 x1b 1 d2b 2 d3b 3 oxn 4 t2 5 cmc 6 xm 7 vss 8]
proc xL {net} { global TKL; TL [dict get $TKL $net] }
proc xR {net} { global TKR; TR [dict get $TKR $net] }
# trunk taps: each rail or line that reaches a trunk records its height (and whether it lands in m2);
# the trunks are drawn last
proc tap {side net y {via 1}} { global TAPS; dict lappend TAPS $side:$net [list $y $via] }
set TAPS [dict create]
proc toL {net y {w 0.4} {x 0.0}} { hl $y [xL $net] $x $w; tap L $net $y }
proc toR {net y {w 0.4} {x 0.0}} { hl $y $x [xR $net] $w; tap R $net $y }
# a ring given by its four sides
proc ring4 {kind x0 y0 x1 y1} {
    ring $kind $x0 $y0 $x1 [expr {$y0+0.6}]
    ring $kind $x0 [expr {$y1-0.6}] $x1 $y1
    ring $kind $x0 $y0 [expr {$x0+0.6}] $y1
    ring $kind [expr {$x1-0.6}] $y0 $x1 $y1
}
# a dummy unit: drain, gate and source shorted in m1, out to the ring side at x
proc dummy {n x {ylo {}} {yhi {}}} {
    if {$ylo eq {}} { set ylo [expr {[pady $n b]-0.115}] }
    if {$yhi eq {}} { set yhi [expr {[pady $n t]+0.115}] }
    set a [expr {$x < [dv $n cx] ? $x : [xl $n]}]
    set b [expr {$x < [dv $n cx] ? [xr $n] : $x}]
    rect m1 $a $ylo $b $yhi
}

# ------------------------------------------------------------------
# R1: NMOS bias and tails. Diffusions bottom-aligned so every source runs straight down in m1 to the
# ring; gate contacts on top only, each gate taken up into C1 beside its device. MCMA and MCMB at the
# two ends, mirrored, since they drive oxp and oxn. Wide fingers (MT1 9 x 16 um, MT2 18 x 16.7 um) keep
# the number of extracted devices, and so the filter's simulation time, down.
# ------------------------------------------------------------------
set YB1 1.3
set devs1 {
    MCMA 2 3  MB1 10 1  MT1 16 9  MLS 2 1  MW 2.5 1  MB2 10 1  MT2 16.7 18  MCMB 2 3
}
set wsum 0.0
foreach {n w nf} $devs1 { set wsum [expr {$wsum + $nf*0.79 + 0.29 + 0.8}] }
set x [expr {-($wsum-0.8)/2.0}]
foreach {n w nf} $devs1 {
    set wd [expr {$nf*0.79+0.29}]
    dev $n sky130_fd_pr__nfet_01v8 $w 0.5 $nf [expr {$x+$wd/2.0}] [expr {$YB1+$w/2.0}] {botc 0}
    set x [expr {$x+$wd+0.8}]
    srcto $n 0.3
}
set R1L [expr {[xl MCMA]-1.3}]
set R1R [expr {[xr MCMB]+1.3}]
set R1T 0.0
foreach {n w nf} $devs1 { set R1T [expr {max($R1T, [pady $n t]+0.205+0.3)}] }
ring4 p $R1L 0 $R1R [expr {$R1T+0.6}]

# channel C1 lines, bottom to top
set C1 [dict create]
set y [expr {$R1T+1.2}]
foreach net {cmc oxp oxn ib1 ib2 xm nw t2 t1} { dict set C1 $net $y; set y [expr {$y+0.8}] }
set C1T [expr {$y-0.8}]

# gates: a via beside each device (outboard of MCMB on the right), dropped to the device's gate line
foreach {n net} {MCMA cmc MB1 ib1 MT1 ib1 MLS ib1 MW ib1 MB2 ib2 MT2 ib2} {
    set gxv($n) [expr {[sx $n 0]-0.35}]
    gbar $n t [expr {$gxv($n)-0.13}]
    drop $gxv($n) [gvia $n t $gxv($n)] [dict get $C1 $net]
}
set gxv(MCMB) [expr {[sx MCMB 3]+0.35}]
gbar MCMB t {} [expr {$gxv(MCMB)+0.13}]
drop $gxv(MCMB) [gvia MCMB t $gxv(MCMB)] [dict get $C1 cmc]
# diodes: the drain stripe up into the gate bar
foreach d {MB1 MB2} {
    rect m1 [expr {[sx $d 1]-0.115}] [expr {[ytop $d]-0.1}] [expr {[sx $d 1]+0.115}] [expr {[pady $d t]+0.115}]
}
# drains: MCMA / MCMB to oxp / oxn; the tails on a rail at mid-height with a few drops; MLS, MW
foreach {n net} {MCMA oxp MCMB oxn} {
    sdvia $n 1 [dv $n cy]
    hl [dv $n cy] [sx $n 1] [sx $n 3] 0.32
    drop [sx $n 2] [dv $n cy] [dict get $C1 $net]
}
foreach {n net ks} {MT1 t1 {3 7} MT2 t2 {3 9 15}} {
    set y [dv $n cy]
    sdvia $n 1 $y 2.0
    hl $y [sx $n 1] [sx $n [expr {[dv $n nf] - 1 + [dv $n nf]%2}]] 2.2
    foreach k $ks { drop [sx $n $k] $y [dict get $C1 $net] }
}
foreach {n net} {MLS xm MW nw} {
    v1 [sx $n 1] [dv $n cy]
    drop [sx $n 1] [dv $n cy] [dict get $C1 $net]
}
# C1: lines that stay in the channel, and those that go to a trunk or a pin
hl [dict get $C1 t1] [sx MT1 3] 1.335
hl [dict get $C1 ib1] [expr {$R1L-0.5}] $gxv(MW)
hl [dict get $C1 ib2] $gxv(MB2) [expr {$R1R+0.5}]
toL oxp [dict get $C1 oxp] 0.4 [sx MCMA 2]
toR oxn [dict get $C1 oxn] 0.4 [sx MCMB 2]
toL xm [dict get $C1 xm] 0.4 [sx MLS 1]
toL nw [dict get $C1 nw] 0.4 [sx MW 1]
toR t2 [dict get $C1 t2] 0.4 [sx MT2 3]
toR cmc [dict get $C1 cmc] 0.4 $gxv(MCMA)

# ------------------------------------------------------------------
# R2: first pair M1A/M1B, W 64 = 8 units of 8 um (2 fingers), in common centroid: row a D A B B A D,
# row b D B A A B D, so both devices share one centroid at (0, middle of the rows); a dummy finger at
# each end keeps the outer units' surroundings like the inner ones'. A gates contact on the side away
# from the B gates, so inp and inn get lines of their own: inn between the rows, inp below and above.
# ------------------------------------------------------------------
set R2B [expr {$C1T+0.6}]
set cya [expr {$R2B+0.6+0.3+4.48}]
set cyb [expr {$cya + 9.38}]
set R2T [expr {$cyb+5.38}]
set R2X 8.12
foreach {row cy pat} [list a $cya {A B B A} b $cyb {B A A B}] {
    for {set i 0} {$i < 4} {incr i} {
        set t [lindex $pat $i]
        set n M1${t}_$row$i
        dev $n sky130_fd_pr__nfet_01v8_lvt 8 0.5 2 [expr {($i-1.5)*2.67}] $cy
        sdvia $n 0 $cy 1.0
        if {$t eq "A"} { sdvia $n 1 [expr {$cy+2.4}] 0.6 } else { sdvia $n 1 [expr {$cy-2.4}] 0.6 }
        set side [expr {($t eq "A") == ($row eq "a") ? "b" : "t"}]
        gbar $n $side
        gvia $n $side [dv $n cx]
    }
    foreach s {-1 1} {
        set n M1D_$row[expr {$s < 0 ? "l" : "r"}]
        dev $n sky130_fd_pr__nfet_01v8_lvt 8 0.5 1 [expr {$s*(4.005+0.935+0.8+0.54)}] $cy
        # (row b's dummy reaches down into row a's: no narrow m1 notch is left between them)
        dummy $n [expr {$s*($R2X-0.3)}] [expr {$row eq "b" ? $cya : [pady $n b]-0.115}]
    }
    hl $cy [sx M1[lindex $pat 0]_${row}0 0] [sx M1[lindex $pat 3]_${row}3 2] 1.2
    hl [expr {$cy+2.4}] [xL x1a] 4.8 0.8
    hl [expr {$cy-2.4}] -4.8 [xR x1b] 0.8
    tap L x1a [expr {$cy+2.4}]
    tap R x1b [expr {$cy-2.4}]
}
ring4 p -$R2X $R2B $R2X $R2T
# gate lines: inp below row a and above row b, inn between the rows
toL inp [expr {$cya-4.32}] 0.4 4.0
toL inp [expr {$cyb+4.32}] 0.4 4.0
rect m2 -4.2 [expr {$cya+4.19}] [expr {[xR inn]+0.2}] [expr {$cyb-4.19}]
tap R inn [expr {($cya+$cyb)/2.0}]
# t1: row b to row a, row a down to C1
foreach x {-4.005 4.005} { drop $x $cyb $cya }
foreach x {-1.335 1.335} { drop $x $cya [dict get $C1 t1] }
# the NMOS rings of R1 and R2 joined in m1 across C1
rect m1 -$R2X $R1T [expr {-$R2X+0.6}] $R2B
rect m1 [expr {$R2X-0.6}] $R1T $R2X $R2B

# ------------------------------------------------------------------
# R3: second pair M2A/M2B, 6 fingers of 4 um each as three 2-finger units, interdigitated A B A B A B
# (the pattern maps onto itself when mirrored about x = 0 with A and B exchanged). M2A's gate is x1b
# and M2B's is x1a: A gates contact below, B gates above; both rows get a bar, since a lone contact
# pad is under m1's minimum area.
# ------------------------------------------------------------------
set cy3 [expr {$R2T-0.6+3.38}]
set R3T [expr {$cy3+3.38}]
set pat {A B A B A B}
for {set i 0} {$i < 6} {incr i} {
    set t [lindex $pat $i]
    set n M2${t}_$i
    dev $n sky130_fd_pr__nfet_01v8_lvt 4 0.35 2 [expr {($i-2.5)*2.37}] $cy3
    sdvia $n 0 $cy3 0.6
    gbar $n b; gbar $n t
    if {$t eq "A"} { sdvia $n 1 [expr {$cy3+1.3}]; gvia $n b [dv $n cx] } \
    else           { sdvia $n 1 [expr {$cy3-1.3}]; gvia $n t [dv $n cx] }
}
ring4 p -$R2X [expr {$R2T-0.6}] $R2X $R3T
toR t2 $cy3 0.8 -6.5
toL d2a [expr {$cy3+1.3}] 0.4 4.0
toR d2b [expr {$cy3-1.3}] 0.4 -4.0
toR x1b [expr {$cy3-2.32}] 0.4 -6.2
toL x1a [expr {$cy3+2.32}] 0.4 6.2

# ------------------------------------------------------------------
# R4: NMOS mirrors, L 0.35. Each side: the diode MN3 (one 2 x 11.2 um unit) between the two halves of
# its output MDN (two 3 x 12.075 um units: 72.45 um in 6 fingers), so diode and output share a
# centroid; the B side the mirror image of the A side about x = 0. Both rows of gate contacts get a
# bar, each with a via to the diode's drain line.
# ------------------------------------------------------------------
set cy4 [expr {$R3T-0.6+7.42}]
set R4T [expr {$cy4+7.42}]
set R4X 9.29
foreach {s sg} {A -1 B 1} {
    foreach {t nf w x} {o 3 12.075 6.885  M 2 11.2 4.195  i 3 12.075 1.505} {
        set n MN${t}$s
        dev $n sky130_fd_pr__nfet_01v8_lvt $w 0.35 $nf [expr {$sg*$x}] $cy4
        sdvia $n 0 $cy4 1.0
        if {$t eq "M"} { sdvia $n 1 [expr {$cy4+2.5}] } else { sdvia $n 1 [expr {$cy4-2.5}] }
        gbar $n t; gvia $n t [dv $n cx]
        gbar $n b; gvia $n b [dv $n cx]
    }
}
ring4 p -$R4X [expr {$R3T-0.6}] $R4X $R4T
# sources: one rail across both halves, down to the ring at each end
hl $cy4 [expr {-$R4X+0.3}] [expr {$R4X-0.3}] 1.2
foreach x [list [expr {-$R4X+0.3}] [expr {$R4X-0.3}]] { v1 $x $cy4 1.0 }
toL d3a [expr {$cy4+2.5}] 0.4 -3.9
toR d3b [expr {$cy4+2.5}] 0.4 3.9
toL oxp [expr {$cy4-2.5}] 0.4 -0.4
toR oxn [expr {$cy4-2.5}] 0.4 0.4
foreach {sg y0 y1} [list 1 [expr {$cy4+5.79}] [expr {$cy4+6.49}] -1 [expr {$cy4-6.49}] [expr {$cy4-5.79}]] {
    rect m2 [expr {[xL d3a]-0.2}] $y0 -0.3 $y1
    rect m2 0.3 $y0 [expr {[xR d3b]+0.2}] $y1
    tap L d3a [expr {($y0+$y1)/2.0}]
    tap R d3b [expr {($y0+$y1)/2.0}]
}

# ------------------------------------------------------------------
# R5: PMOS mirrors, L 0.35. Each side: the diode MP2 (one 2 x 8 um unit) between the two halves of
# its output MUP (two 3 x 8.4 um units: 50.4 um in 6 fingers), mirrored about x = 0. Diffusions
# top-aligned and gate contacts below only, so the sources run straight up in m1 to the n-tap ring.
# ------------------------------------------------------------------
set T5 [expr {$R4T+1.0+9.825}]
set R5B [expr {$T5-9.825}]
set R5T [expr {$T5+1.2}]
set R5X 9.29
foreach {s sg} {A -1 B 1} {
    foreach {t nf w x} {o 3 8.4 6.885  M 2 8 4.195  i 3 8.4 1.505} {
        set n MP${t}$s
        dev $n sky130_fd_pr__pfet_01v8_lvt $w 0.35 $nf [expr {$sg*$x}] [expr {$T5-$w/2.0}] {topc 0}
        srcto $n [expr {$T5+0.9}]
        if {$t eq "M"} { sdvia $n 1 [expr {$T5-2.5}] } else { sdvia $n 1 [expr {$T5-5.5}] }
        gbar $n b; gvia $n b [dv $n cx]
    }
}
ring4 n -$R5X $R5B $R5X $R5T
toL d2a [expr {$T5-2.5}] 0.4 -3.9
toR d2b [expr {$T5-2.5}] 0.4 3.9
toL oxp [expr {$T5-5.5}] 0.4 -0.4
toR oxn [expr {$T5-5.5}] 0.4 0.4
set y0 [expr {$T5-8.895}]; set y1 [expr {$T5-8.235}]
rect m2 [expr {[xL d2a]-0.2}] $y0 -0.3 $y1
rect m2 0.3 $y0 [expr {[xR d2b]+0.2}] $y1
tap L d2a [expr {($y0+$y1)/2.0}]
tap R d2b [expr {($y0+$y1)/2.0}]

# ------------------------------------------------------------------
# R6: first-stage loads ML1A/ML1B (80 um each) as two 4 x 10 um units per device, A B B A about
# x = 0; gate contacts below (xm), sources up to the ring.
# ------------------------------------------------------------------
set cy6 [expr {$R5T+5.825}]
set R6T [expr {$cy6+6.2}]
set R6X 13.4
set pat {A B B A}
for {set i 0} {$i < 4} {incr i} {
    set t [lindex $pat $i]
    set n ML1${t}_$i
    dev $n sky130_fd_pr__pfet_01v8_lvt 10 1 4 [expr {($i-1.5)*6.25}] $cy6 {topc 0}
    srcto $n [expr {$cy6+5.9}]
    if {$t eq "A"} { sdvia $n 1 [expr {$cy6+2.0}] 0.6 } else { sdvia $n 1 [expr {$cy6-2.0}] 0.6 }
    gbar $n b
    foreach k {1 2} { gvia $n b [gx $n $k] }
}
ring4 n -$R6X [expr {$R5T-0.6}] $R6X $R6T
toL x1a [expr {$cy6+2.0}] 0.8 12.0
toR x1b [expr {$cy6-2.0}] 0.8 -12.0
toL xm [expr {$cy6-5.365}] 0.4 12.0
toR xm [expr {$cy6-5.365}] 0.4 -12.0

# ------------------------------------------------------------------
# R7: feedforward tail MT3 (440 um) as two 11 x 20 um halves facing each other across their common
# gate line ib3; the lower half's sources run down, the upper half's up, each to its n-tap ring side.
# The diode MB3 (20 um) beside the lower half shares its gate bar.
# ------------------------------------------------------------------
set cy7a [expr {$R6T+0.6+10.0}]
set cy7b [expr {$cy7a+21.45}]
set R7T [expr {$cy7b+11.2}]
set R7X 9.73
dev MT3a sky130_fd_pr__pfet_01v8_lvt 20 1 11 -1.19 $cy7a {botc 0}
dev MB3 sky130_fd_pr__pfet_01v8_lvt 20 1 1 7.64 $cy7a {botc 0}
dev MT3b sky130_fd_pr__pfet_01v8_lvt 20 1 11 -1.19 $cy7b {topc 0}
srcto MT3a [expr {$R6T-0.3}]
srcto MB3 [expr {$R6T-0.3}]
srcto MT3b [expr {$R7T-0.3}]
rect m1 [expr {[sx MB3 1]-0.115}] [expr {[ytop MB3]-0.1}] [expr {[sx MB3 1]+0.115}] [expr {[pady MB3 t]+0.115}]
gbar MT3a t {} [expr {[sx MB3 1]-0.1}]
gbar MT3b b
foreach n {MT3a MT3b} {
    sdvia $n 1 [dv $n cy] 2.0
    hl [dv $n cy] [sx $n 1] [sx $n 11] 2.2
}
set xib3 [expr {([xr MT3a]+[xl MB3])/2.0}]
set yib3a [gvia MT3a t $xib3]
foreach k {1 5 9} { gvia MT3a t [gx MT3a $k] }
foreach k {1 5 9} { set yib3b [gvia MT3b b [gx MT3b $k]] }
rect m2 -8.0 [expr {$yib3a-0.16}] 30.0 [expr {$yib3b+0.16}]
foreach k {2 6 10} { drop [sx MT3a $k] $cy7a $cy7b }
toL t3 $cy7a 0.6 [sx MT3a 1]
ring4 n -$R7X [expr {$R6T-0.6}] $R7X $R7T
rect nwell [expr {-$R6X-0.18}] [expr {$R5B-0.18}] [expr {$R6X+0.18}] [expr {$R6T+0.18}]
rect nwell [expr {-$R7X-0.18}] [expr {$R5B-0.18}] [expr {$R7X+0.18}] [expr {$R7T+0.18}]

# ------------------------------------------------------------------
# R8: feedforward pair M3A/M3B, 160 um each as eight 2 x 10 um units, in common centroid: row a
# A B B A A B B A, row b B A A B B A A B, a dummy finger at each end; in an n-well of its own (node
# nw, biased below t3 by RW and MW) with its own n-tap ring.
# ------------------------------------------------------------------
set R8B [expr {$R7T+0.18+1.27+0.25}]
set cy8a [expr {$R8B+0.6+0.3+5.525}]
set cy8b [expr {$cy8a+11.47}]
set R8T [expr {$cy8b+6.425}]
set R8X 12.11
foreach {row cy pat} [list a $cy8a {A B B A A B B A} b $cy8b {B A A B B A A B}] {
    for {set i 0} {$i < 8} {incr i} {
        set t [lindex $pat $i]
        set n M3${t}_$row$i
        dev $n sky130_fd_pr__pfet_01v8_lvt 10 0.35 2 [expr {($i-3.5)*2.37}] $cy
        gbar $n b; gbar $n t
        sdvia $n 0 $cy 1.0
        if {$t eq "A"} { sdvia $n 1 [expr {$cy+3.0}] } else { sdvia $n 1 [expr {$cy-3.0}] }
        set side [expr {($t eq "A") == ($row eq "a") ? "b" : "t"}]
        gvia $n $side [dv $n cx]
    }
    foreach s {-1 1} {
        set n M3D_$row[expr {$s < 0 ? "l" : "r"}]
        dev $n sky130_fd_pr__pfet_01v8_lvt 10 0.35 1 [expr {$s*10.345}] $cy
        dummy $n [expr {$s*($R8X-0.3)}] [expr {$row eq "b" ? $cy8a : [pady $n b]-0.115}]
    }
    hl $cy [sx M3[lindex $pat 0]_${row}0 0] [sx M3[lindex $pat 7]_${row}7 2] 1.2
    toL d3a [expr {$cy+3.0}] 0.4 8.6
    toR d3b [expr {$cy-3.0}] 0.4 -8.6
}
toL inp [expr {$cy8a-5.365}] 0.4 8.6
toL inp [expr {$cy8b+5.365}] 0.4 8.6
rect m2 -8.6 [expr {$cy8a+5.205}] [expr {[xR inn]+0.2}] [expr {$cy8b-5.205}]
tap R inn [expr {($cy8a+$cy8b)/2.0}]
foreach x {-2.0 2.0} { drop $x $cy7b $cy8a }
foreach x {-3.555 3.555} { drop $x $cy8a $cy8b }
ring4 n -$R8X $R8B $R8X $R8T
rect nwell [expr {-$R8X-0.18}] [expr {$R8B-0.18}] [expr {$R8X+0.18}] [expr {$R8T+0.18}]
# the well's tap ring to the nw trunk
v1 [expr {-$R8X+0.3}] [expr {$R8B+0.3}]
toL nw [expr {$R8B+0.3}] 0.4 [expr {-$R8X+0.3}]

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
# a MIM with its lower-left corner at (x0, y0); flip puts the bottom plate's contact strip on the left
proc mim {name w x0 y0 {flip 0}} {
    box [r5 $x0]um [r5 $y0]um [r5 $x0]um [r5 $y0]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    if {$flip} { select cell $name; sideways; move to [r5 $x0]um [r5 $y0]um }
    select clear
}

# C01A / C01B (11.6 x 11.6) beside the first pair, mirrored; C01A's bottom plate (x1b) leaves upward
# over the rows, C01B's (x1a) downward, so neither crosses the other's top plate. 11.6 rather than
# 12 um: the extraction adds the plates' fringe, 19 fF each, which the kit's model leaves out.
set yc [expr {($cya+$cyb)/2.0}]
mim C01A 11.6 -25.0 [expr {$yc-6.0}]
mim C01B 11.6 11.54 [expr {$yc-6.0}] 1
h4 $yc [xL x1a] -20.0; v3 [xL x1a] $yc; tap L x1a $yc 0
h4 $yc 20.0 [xR x1b]; v3 [xR x1b] $yc; tap R x1b $yc 0
rect m4 -11.85 $yc -11.45 [expr {$yc+7.8}]
h4 [expr {$yc+7.6}] -11.65 [xR x1b]; v3 [xR x1b] [expr {$yc+7.6}]; tap R x1b [expr {$yc+7.6}] 0
rect m4 11.45 [expr {$yc-7.8}] 11.85 $yc
h4 [expr {$yc-7.6}] 11.65 [xL x1a]; v3 [xL x1a] [expr {$yc-7.6}]; tap L x1a [expr {$yc-7.6}] 0

# CFFA / CFFB (17.5 x 17.5, 17.5 rather than 18 um for the same fringe): top plate x1a / x1b, bottom
# plate xm; the bottom plate's strip toward the trunks (CFFB mirrored), the top plate reached in m4
# above the strip's end
set yf [expr {$cy4-4.0}]
mim CFFA 17.5 -55.7 $yf
mim CFFB 17.5 36.34 $yf 1
foreach {side x1 xs xt} {L x1a -36.6 -45.0  R x1b 36.6 45.0} {
    set y [expr {$yf+9.7}]
    if {$side eq "L"} { set xx [xL xm] } else { set xx [xR xm] }
    h4 $y $xs $xx; v3 $xx $y; tap $side xm $y 0
    set y [expr {$yf+19.3}]
    rect m4 [expr {$xt-0.2}] [expr {$yf+16.5}] [expr {$xt+0.2}] [expr {$y+0.2}]
    if {$side eq "L"} { set xx [xL $x1] } else { set xx [xR $x1] }
    h4 $y $xt $xx; v3 $xx $y; tap $side $x1 $y 0
}

# RL1A, RL1B (L 80 = 4 x 20): matched, at the same height on each side, mirrored; RW (L 64 = 4 x 16)
# above RL1A, beside the nw and t3 trunks
set yr [expr {$yf+21.0}]
res RL1A -40.0 $yr 20
res RL1B 37.16 $yr 20
res RW -40.0 [expr {$yr+25.5}] 16
foreach {r n0 n3} {RL1A x1a xm  RW nw t3} {
    v1 [rx $r 0] [expr {[ry $r]-0.4}]; toL $n0 [expr {[ry $r]-0.4}] 0.4 [rx $r 0]
    v1 [rx $r 3] [expr {[ry $r]+0.4}]; toL $n3 [expr {[ry $r]+0.4}] 0.4 [rx $r 3]
}
v1 [rx RL1B 3] [expr {[ry RL1B]-0.4}]; toR x1b [expr {[ry RL1B]-0.4}] 0.4 [rx RL1B 3]
v1 [rx RL1B 0] [expr {[ry RL1B]+0.4}]; toR xm [expr {[ry RL1B]+0.4}] 0.4 [rx RL1B 0]

# ------------------------------------------------------------------
# the common-mode loop (jb_cmfb), above the feedforward pair; heights from its own base
# ------------------------------------------------------------------
set b9 [expr {$R8T+2.2}]
proc Y {v} { global b9; expr {$b9 + $v} }
# R9: MBC (diode) and MTC share a gate bar; the error pair ME1 (gate sm) / ME2 (gate vcm) side by side
dev MBC sky130_fd_pr__nfet_01v8 10 0.5 1 -7.46 [Y 6.3] {botc 0}
dev MTC sky130_fd_pr__nfet_01v8 10 0.5 2 -5.185 [Y 6.3] {botc 0}
dev ME1 sky130_fd_pr__nfet_01v8_lvt 4 1 2 -0.815 [Y 3.3]
dev ME2 sky130_fd_pr__nfet_01v8_lvt 4 1 2 2.855 [Y 3.3]
srcto MBC [Y 0.3]
srcto MTC [Y 0.3]
rect m1 [expr {[sx MBC 1]-0.115}] [expr {[ytop MBC]-0.1}] [expr {[sx MBC 1]+0.115}] [pady MBC t]
gbar MBC t {} [expr {[sx MTC 2]-0.1}]
set yibc [gvia MBC t -6.52]
# tail current te: MTC's drain to the pair's sources
foreach n {ME1 ME2} { sdvia $n 0 [Y 3.3] 0.6 }
v1 [sx MTC 1] [Y 3.3] 0.6
hl [Y 3.3] [sx MTC 1] [sx ME2 2]
# e1: ME1's drain up to the PMOS mirror's gate; cmc: ME2's drain up to MEP2's and on to CCMC
v1 [sx ME1 1] [Y 4.4]
hl [Y 4.4] [sx ME1 1] 1.02
v1 [sx ME2 1] [Y 2.2]
gbar ME1 t [expr {[sx ME1 0]-0.48}]
set ysm [gvia ME1 t [expr {[sx ME1 0]-0.35}]]
gbar ME2 t {} [expr {[sx ME2 2]+0.48}]
set yvcm [gvia ME2 t [expr {[sx ME2 2]+0.35}]]
ring4 p -9.3 [Y 0] 5.8 [Y 12.7]

# R10: MEP1 (diode) and MEP2 share a gate bar (e1); sources up to their n-tap ring
dev MEP1 sky130_fd_pr__pfet_01v8_lvt 2 1 2 -0.815 [Y 16.0] {topc 0}
dev MEP2 sky130_fd_pr__pfet_01v8_lvt 2 1 2 2.855 [Y 16.0] {topc 0}
srcto MEP1 [Y 17.9]
srcto MEP2 [Y 17.9]
rect m1 [expr {[sx MEP1 1]-0.115}] [pady MEP1 b] [expr {[sx MEP1 1]+0.115}] [expr {[ybot MEP1]+0.1}]
gbar MEP1 b {} [expr {[sx MEP2 2]-0.1}]
set ye1 [gvia MEP1 b 1.02]
drop 1.02 [Y 4.4] $ye1
v1 [sx MEP2 1] [Y 16.0]
ring4 n -3.55 [Y 13.5] 5.59 [Y 18.2]
rect nwell -3.73 [Y 13.32] 5.77 [Y 18.38]
# cmc: ME2's drain, MEP2's drain, the C1 line (trunk), CCMC's top plates
v2 [sx ME2 1] [Y 2.2]
vl [sx ME2 1] [Y 2.2] [Y 19.0]
v2 [sx ME2 1] [Y 16.0]
v2 [sx ME2 1] [Y 8.0]
toR cmc [Y 8.0] 0.4 [sx ME2 1]
v3 [sx ME2 1] [Y 19.0]
rect m4 [expr {[sx ME2 1]-0.2}] [Y 18.8] [expr {[sx ME2 1]+0.2}] [Y 22.3]

# RSA, RSB (L 64 = 4 x 16) side by side: sm where they meet, senp and senn at the outer bars;
# CSA (mirrored) and CSB beside them, top plates on senp / senn, bottom plates on sm
# (a MIM keeps 1.34 um from unrelated m3: the senp and senn via stacks set the spacing)
res RSA 12.0 [Y -1.5] 16
res RSB 15.6 [Y -1.5] 16
rect m1 [expr {[rx RSA 3]-0.125}] [Y -1.2] [expr {[rx RSB 0]+0.125}] [Y -0.2]
set xsm [expr {([rx RSA 3]+[rx RSB 0])/2.0}]
v1 $xsm [Y -0.7]; v2 $xsm [Y -0.7]
mim CSA 5 3.6 [Y -1.5] 1
mim CSB 5 20.0 [Y -1.5]
rect m3 10.3 [Y -0.9] 20.2 [Y -0.5]
hl [Y -0.7] $xsm [expr {[sx ME1 0]-0.35}]
drop [expr {[sx ME1 0]-0.35}] [Y -0.7] $ysm
foreach {r k x1} [list RSA 0 9.5 RSB 3 21.0] {
    v1 [rx $r $k] [Y 0.5]; v2 [rx $r $k] [Y 0.5]; v3 [rx $r $k] [Y 0.5]
    h4 [Y 0.5] [rx $r $k] $x1
}

# CCMC: 2.6 pF as four 18 x 18 units in a row, bottom plates abutting (vss through a p-tap bar below),
# top plates joined in m4 above the row
set ptb [Y 19.8]
foreach {a b c e} [list -39.5 $ptb 39.5 [expr {$ptb+0.6}]] {
    rect psd $a $b $c $e; rect li $a $b $c $e; rect m1 $a $b $c $e
    rect psc [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c-0.15}] [expr {$e-0.15}]
    rect mcon [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c-0.15}] [expr {$e-0.15}]
}
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {-39.72 + 19.86*$i}]
    mim CCMC_$i 18 $x0 [Y 21.5]
    rect m4 [expr {$x0+9.0}] [Y 38.5] [expr {$x0+9.4}] [Y 40.7]
    rect m3 [expr {$x0+6.0}] [Y 20.4] [expr {$x0+7.0}] [Y 21.7]
    v2 [expr {$x0+6.5}] [Y 20.8]
    rect m2 [expr {$x0+6.3}] [Y 19.9] [expr {$x0+6.7}] [Y 20.9]
    v1 [expr {$x0+6.5}] [Y 20.1]
}
h4 [Y 40.5] -30.52 29.06

# ------------------------------------------------------------------
# supplies: vss and vdd trunks outside the signal trunks join every ring
# ------------------------------------------------------------------
v1 [expr {$R1R-0.3}] 0.3; toR vss 0.3 0.4 [expr {$R1R-0.3}]
v1 5.5 [Y 12.4]; toR vss [Y 12.4] 0.4 5.5
v1 39.2 [expr {$ptb+0.3}]; toR vss [expr {$ptb+0.3}] 0.4 39.2
v1 [expr {-$R5X+0.3}] [expr {$R5B+0.3}]; toL vdd [expr {$R5B+0.3}] 0.4 [expr {-$R5X+0.3}]
v1 -3.25 [Y 13.8]; toL vdd [Y 13.8] 0.4 -3.25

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
    rect m1 [expr {[rx $r $k]-0.125}] [Y -1.3] [expr {[rx $r $k]+0.125}] [Y 0.1]
    pin $net m1 [rx $r $k] [Y -1.0]
}
pin vdd m1 [expr {-$R5X+0.07}] [expr {$R5B+3.0}]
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
