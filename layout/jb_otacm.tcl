# ------------------------------------------------------------------
# jb_otacm.tcl  Layout of jb_otacm: one OTA (jb_ota) with its common-mode loop (jb_cmfb)
# ------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/jb_otacm.tcl
# Writes build/layout/jb_otacm.gds (never committed). Every device comes from the kit's own generators
# (magic::gencell sky130::*); this script only places them, draws the taps and rings, and wires them.
#
# Symmetry. Each net of the A half has a B twin (inp/inn, x1a/x1b, d2a/d2b, d3a/d3b, oxp/oxn, senp/senn,
# and the inner nodes of RL1A/RL1B and RSA/RSB), and the extraction must give both twins the same
# capacitance to every other net. Two rules give it:
# - outside the common-centroid arrays the block is its own mirror image about x = 0, the A half on the
#   left and the B half on the right; a shared net is either on the axis or drawn on both sides alike
#   (its trunk has the same track on both sides, and each of its lines reaches both trunks);
# - an array (first pair R2, second pair R3, loads R6, feedforward pair R8) is its own image under a
#   half turn about its centre with A and B exchanged: a row A B B A with B A A B above it, or one row
#   A B B A B A A B. In every row the A gates contact below and the B gates above, the A drains join
#   above the source rail and the B drains below it, so each A line has its B twin turned about the
#   centre. An A line leaves the array to the left, its twin to the right, at another height, so
#   each array is framed below and above by shared lines at equal distances from its centre (shield).
# tools/symmetry.py checks the extraction against both rules.
#
# Floorplan (y up):
#   R1  NMOS bias and tails (shared nets only), MT2 on the axis   C1  their channel (m2 lines)
#   R2  first pair M1A/M1B, common centroid, two rows; C01A / C01B beside it
#   R3  second pair M2A/M2B, common centroid in one row A B B - A A B (a dummy in the middle)
#   R4  NMOS mirrors MN3/MDN and MCMA/MCMB, A left, B right; MCC on the axis
#   R5  PMOS mirrors MP2/MUP, A left, B right; MCD between the two halves of MCI on the axis
#   R6  first-stage loads ML1A/ML1B, common centroid A B B A B A A B
#   R7  feedforward tail MT3 and its diode MB3
#   R8  feedforward pair M3A/M3B, common centroid, in its own n-well (node nw); RW above it
#   R9  the common-mode loop: CSA RSA | error pair, tail, PMOS mirror | RSB CSB; CCMC on top
#   CFFA/CFFB and RL1A/RL1B in the side columns, beyond the trunks
# Vertical m3 trunks run in a channel at each side, with the same track for a net and its twin and for a
# shared net on both sides; horizontal m2 lines in the channels between rows, m4 to the MIMs.
# Shared nets on the axis in m3: t2 (MT2 up to the second pair's sources) and cd (MCC up to MCD);
# t2 also comes down from MCI at two mirrored places.

# ------------------------------------------------------------------
# sizes, as in cells/jb_ota.sch and cells/jb_cmfb.sch: a size change is a change of one line here.
# MOS: W (total, um), L (um), nf; a matched pair (M1 = M1A and M1B) is one line. The arrays split
# a device into equal units (M1 into 4, M2 into 3, ML1 into 4, M3 into 8, MDN, MUP, MCI and MT3 into
# 2), so nf must stay a multiple of that. Resistors (res_high_po_0p35): total L, drawn as 4 bars;
# R01 (res_high_po_2p85) one bar. MIMs: the side of one square unit (C01: a half is two units).
# ------------------------------------------------------------------
set SIZE [dict create]
foreach {dev W L nf} {
    MB1   10     0.5   1
    MT1   360    0.5   16
    MLS   1.5    0.5   1
    MW    2.5    0.5   1
    MB2   10     0.5   1
    MT2   311.58 0.5   18
    M1    256    0.26  16
    M2    24     0.35  6
    MN3   17.92  0.35  2
    MDN   64.02  0.35  6
    MCM   1      0.5   1
    MCC   2      1     1
    MP2   16     0.35  2
    MUP   60     0.35  6
    MCD   2      0.5   1
    MCI   16     0.5   4
    ML1   184    1     16
    MT3   352    1     22
    MB3   20     1     2
    M3    160    0.35  16
    MBC   10     0.5   1
    MTC   5      0.5   1
    ME    8      1     2
    MEP   4      1     2
} { dict set SIZE $dev [list $W $L $nf] }
foreach {dev L} {RL1 80 RW 20 RS 64 RZ 2.5 R01 2.3} { dict set SIZE $dev $L }
foreach {dev a} {CFF 17.5 C01 18.4 CS 5 CCMC 18} { dict set SIZE $dev $a }

proc sz {dev} { global SIZE; dict get $SIZE $dev }
proc Lg {dev} { lindex [sz $dev] 1 }
proc NF {dev} { lindex [sz $dev] 2 }
# finger width, rounded to 10 nm so that its half lies on the 5 nm grid
proc fw {dev} { lassign [sz $dev] W L nf; expr {round(double($W)/$nf*100.0)/100.0} }
# fingers of each of n equal units
proc uf {dev n} {
    set nf [NF $dev]
    if {$nf % $n} { error "jb_otacm: $dev has nf $nf, not a multiple of its $n units" }
    expr {$nf/$n}
}
# width of a diffusion of nf fingers of length l
proc dwid {nf l} { expr {$nf*($l+0.29)+0.29} }

# ------------------------------------------------------------------
# shorthands for this block (units um; Magic's grid is 5 nm)
# ------------------------------------------------------------------
proc r5 {v} { return [expr {round($v*200.0)/200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box [r5 [expr {min($x0,$x1)}]]um [r5 [expr {min($y0,$y1)}]]um [r5 [expr {max($x0,$x1)}]]um [r5 [expr {max($y0,$y1)}]]um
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
# a drop: m3 from a terminal's m2 at (x, y0) to a line at (x, y1)
proc drop {x y0 y1} { v2 $x $y0; vl $x $y0 $y1; v2 $x $y1 }

# A kit device with its diffusion centred at (cx, cy). Fingers are vertical; stripe k (k = 0..nf) is a
# source/drain m1 stripe, even k one side (called S here), odd k the other (D). flip 1 mirrors the
# device about its own centre, so stripe 0 is on the right: the mirror image of an unflipped device.
proc dev {name model w l nf cx cy {opts {}} {flip 0}} {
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
    # (the cell's outline is centred on the diffusion in x, so the flip keeps it in place)
    if {$flip} { select cell $name; sideways }
    select clear
    set D($name) [dict create cx $cx cy $cy w $w l $l nf $nf p [expr {$l+0.29}] pf $pf s [expr {$flip ? -1 : 1}]]
}
proc dv {name key} { global D; return [dict get $D($name) $key] }
proc sx {name k} { expr {[dv $name cx] + [dv $name s]*($k - [dv $name nf]/2.0)*[dv $name p]} }
proc gx {name k} { expr {[dv $name cx] + [dv $name s]*($k - ([dv $name nf]-1)/2.0)*[dv $name p]} }
proc ytop {name} { expr {[dv $name cy] + [dv $name w]/2.0} }
proc ybot {name} { expr {[dv $name cy] - [dv $name w]/2.0} }
proc xl {name} { expr {[dv $name cx] - [dv $name nf]*[dv $name p]/2.0 - 0.145} }
proc xr {name} { expr {[dv $name cx] + [dv $name nf]*[dv $name p]/2.0 + 0.145} }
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
    set a [expr {[xl $name] + 0.245}]
    set b [expr {[xr $name] - 0.245}]
    if {$x0 ne {}} { set a [expr {min($a, $x0)}] }
    if {$x1 ne {}} { set b [expr {max($b, $x1)}] }
    rect m1 $a [expr {$y-0.115}] $b [expr {$y+0.115}]
}
# via1 on a gate bar at x, pushed away from the diffusion; returns its y
proc gvia {name side x} {
    set s [expr {$side eq "t" ? 1 : -1}]
    set y [expr {[pady $name $side] + 0.045*$s}]
    v1 $x $y
    return $y
}
# source stripes carried in m1 down (below the device) or up to a ring's m1 edge at y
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
    rect $d $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect $c [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$x1-0.15}] [expr {$y1-0.15}]
    rect mcon [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$x1-0.15}] [expr {$y1-0.15}]
}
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
proc pin {name layer x y} {
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}
# a name for an inner node (no port): the extraction then names it, as the symmetry check needs
proc nodename {name layer x y} {
    box [r5 $x]um [r5 $y]um [r5 $x]um [r5 $y]um
    label $name FreeSans 0.3 0 0 0 c $layer
}

# ------------------------------------------------------------------
# trunks. Net pairs by their track's key: in (inp inn), x1, d2, d3, ox (oxp oxn); shared nets by name.
# Side s is -1 (left, the A half) or +1 (right, the B half).
# ------------------------------------------------------------------
load jb_otacm -silent
snap internal
drc off
box 0 0 0 0

set XT0 28.0
set TRACK [dict create in 0 x1 1 d2 2 d3 3 ox 4 xm 5 nw 6 cmc 7 vss 8 vdd 9]
proc xT {s key} { global TRACK XT0; expr {$s*($XT0 + 0.8*[dict get $TRACK $key])} }
# each line that reaches a trunk records its height (and whether it lands in m2); trunks are drawn last
set TAPS [dict create]
proc tap {s key y {via 1}} { global TAPS; dict lappend TAPS $key [list $s $y $via] }
proc toT {s key y {w 0.4} {x 0.0}} { hl $y $x [xT $s $key] $w; tap $s $key $y }
# a shared net's line across the block, to its trunk on both sides
proc across {key y {w 0.4}} { hl $y [xT -1 $key] [xT 1 $key] $w; tap -1 $key $y; tap 1 $key $y }
# the A or B net of a pair
proc pn {key s} {
    set i [expr {$s < 0 ? 0 : 1}]
    lindex [dict get {in {inp inn} x1 {x1a x1b} d2 {d2a d2b} d3 {d3a d3b} ox {oxp oxn}} $key] $i
}
# the flip of a device on side s: those of the A half (left) are mirror images
proc fl {s} { expr {$s < 0 ? 1 : 0} }
# An array's A lines leave it at other heights than their B twins, so a line of a neighbouring zone
# would lie nearer one twin than the other. Each array is therefore framed, below and above, by a
# shared m2 line at the same distance from its centre, on its ring and out to the trunks; xr is the
# ring's side, where the line takes a via to it. Inner 0 draws only the parts beyond the ring.
set XSH [expr {$XT0-0.7}]
proc shield {y xr {inner 1}} {
    global XSH
    if {$inner} { hl $y -$XSH $XSH } else { foreach s {-1 1} { hl $y [expr {$s*$xr}] [expr {$s*$XSH}] } }
    foreach s {-1 1} { v1 [expr {$s*$xr}] $y }
}

# ------------------------------------------------------------------
# R1: NMOS bias and tails, every net shared. MT2 on the axis (its drain goes up the axis to the
# second pair), MT1 and MB1 to its left, MB2, MLS and MW to its right. Diffusions bottom-aligned so
# every source runs straight down in m1 to the ring; gate contacts on top only, each gate taken up
# into C1 beside its device. Wide fingers keep the number of extracted devices, and so the filter's
# simulation time, down.
# ------------------------------------------------------------------
set YB1 1.3
proc r1dev {n cx} {
    global YB1
    set w [fw $n]
    dev $n sky130_fd_pr__nfet_01v8 $w [Lg $n] [NF $n] $cx [expr {$YB1+$w/2.0}] {botc 0}
    srcto $n 0.3
}
r1dev MT2 0.0
set x [expr {[xl MT2]-0.8}]
foreach n {MT1 MB1} {
    set wd [dwid [NF $n] [Lg $n]]
    r1dev $n [expr {$x-$wd/2.0}]
    set x [expr {$x-$wd-0.8}]
}
set x [expr {[xr MT2]+0.8}]
foreach n {MB2 MLS MW} {
    set wd [dwid [NF $n] [Lg $n]]
    r1dev $n [expr {$x+$wd/2.0}]
    set x [expr {$x+$wd+0.8}]
}
set R1X [expr {max(-[xl MB1], [xr MW]) + 1.3}]
set R1T 0.0
foreach n {MB1 MT1 MT2 MB2 MLS MW} { set R1T [expr {max($R1T, [pady $n t]+0.205+0.3)}] }
ring4 p -$R1X 0 $R1X [expr {$R1T+0.6}]

# channel C1 lines, bottom to top
set C1 [dict create]
set y [expr {$R1T+1.2}]
foreach net {ib1 ib2 t1 xm nw} { dict set C1 $net $y; set y [expr {$y+0.8}] }
set C1T [expr {$y-0.8}]

# gates: a via beside each device (on its left), dropped to the device's gate line
foreach {n net} {MB1 ib1 MT1 ib1 MT2 ib2 MB2 ib2 MLS ib1 MW ib1} {
    set gxv($n) [expr {[xl $n]-0.205}]
    gbar $n t [expr {$gxv($n)-0.13}]
    drop $gxv($n) [gvia $n t $gxv($n)] [dict get $C1 $net]
}
# diodes: the drain stripe up into the gate bar
foreach d {MB1 MB2} {
    rect m1 [expr {[sx $d 1]-0.115}] [expr {[ytop $d]-0.1}] [expr {[sx $d 1]+0.115}] [expr {[pady $d t]+0.115}]
}
# drains: the tails on a rail at mid-height; MT1's drops into C1, MT2's rail to the axis; MLS, MW
set t1x {}
foreach n {MT1 MT2} {
    set y [dv $n cy]
    sdvia $n 1 $y 2.0
    set k1 [expr {[NF $n] - 1 + [NF $n]%2}]
    hl $y [sx $n 1] [sx $n $k1] 2.2
}
for {set k 3} {$k < [NF MT1]} {incr k 4} {
    drop [sx MT1 $k] [dv MT1 cy] [dict get $C1 t1]
    lappend t1x [sx MT1 $k]
}
foreach {n net} {MLS xm MW nw} {
    v1 [sx $n 1] [dv $n cy]
    drop [sx $n 1] [dv $n cy] [dict get $C1 $net]
}
# C1: the bias lines end at their pins; t1 stays in the channel; xm and nw reach both trunks
hl [dict get $C1 ib1] [expr {-$R1X-0.5}] $gxv(MW)
hl [dict get $C1 ib2] $gxv(MT2) [expr {$R1X+0.5}]
across xm [dict get $C1 xm]
across nw [dict get $C1 nw]
foreach s {-1 1} {
    v1 [expr {$s*($R1X-0.3)}] 0.3
    toT $s vss 0.3 0.4 [expr {$s*($R1X-0.3)}]
}

# ------------------------------------------------------------------
# R2: first pair M1A/M1B, 4 units of nf/4 fingers each, in common centroid: row a D A B B A D, row b
# D B A A B D (a dummy finger at each end keeps the outer units' surroundings like the inner ones').
# A gates contact below their row (inp lines below row a and between the rows), B gates above (inn
# lines between the rows and above row b); A drains at +dd above the source rail, B drains at -dd.
# ------------------------------------------------------------------
set w1 [fw M1]; set l1 [Lg M1]; set u1 [uf M1 4]
set p1 [expr {[dwid $u1 $l1]+0.8}]
set R2B [expr {$C1T+0.6}]
set cya [expr {$R2B+0.9+$w1/2.0+0.48}]
set cyb [expr {$cya+$w1+1.38}]
set R2T [expr {$cyb+$w1/2.0+1.38}]
set xd1 [expr {1.5*$p1 + [dwid $u1 $l1]/2.0 + 0.8 + [dwid 1 $l1]/2.0}]
set R2X [expr {$xd1 + [dwid 1 $l1]/2.0 + 1.3}]
set dd1 [expr {0.3*$w1}]
set yg1 [expr {$w1/2.0+0.32}]
foreach {row cy pat} [list a $cya {A B B A} b $cyb {B A A B}] {
    for {set i 0} {$i < 4} {incr i} {
        set t [lindex $pat $i]
        set n M1${t}_$row$i
        dev $n sky130_fd_pr__nfet_01v8_lvt $w1 $l1 $u1 [expr {($i-1.5)*$p1}] $cy
        sdvia $n 0 $cy 1.0
        if {$t eq "A"} { sdvia $n 1 [expr {$cy+$dd1}] 0.6 } else { sdvia $n 1 [expr {$cy-$dd1}] 0.6 }
        # (both rows of gate contacts get a bar: a lone L = 0.26 contact pad is under m1's minimum area)
        gbar $n b; gbar $n t
        gvia $n [expr {$t eq "A" ? "b" : "t"}] [dv $n cx]
    }
    foreach s {-1 1} {
        set n M1D_$row[expr {$s < 0 ? "l" : "r"}]
        dev $n sky130_fd_pr__nfet_01v8_lvt $w1 $l1 1 [expr {$s*$xd1}] $cy {} [fl $s]
        # (row b's dummy reaches down into row a's: no narrow m1 notch is left between them)
        dummy $n [expr {$s*($R2X-0.3)}] [expr {$row eq "b" ? $cya : [pady $n b]-0.115}]
    }
    hl $cy [expr {-1.5*$p1-[dwid $u1 $l1]/2.0+0.145}] [expr {1.5*$p1+[dwid $u1 $l1]/2.0-0.145}] 1.2
    # (each drain line starts over the far unit's last drain stripe)
    set xe1 [expr {1.5*$p1+[dwid $u1 $l1]/2.0-0.145-[Lg M1]-0.29}]
    toT -1 x1 [expr {$cy+$dd1}] 0.8 $xe1
    toT 1 x1 [expr {$cy-$dd1}] 0.8 -$xe1
    toT -1 in [expr {$cy-$yg1}] 0.4 [expr {1.5*$p1}]
    toT 1 in [expr {$cy+$yg1}] 0.4 [expr {-1.5*$p1}]
}
ring4 p -$R2X $R2B $R2X $R2T
shield [expr {$R2B+0.3}] [expr {$R2X-0.3}]
shield [expr {$R2T-0.3}] [expr {$R2X-0.3}]
# t1: row b to row a, row a down to C1
foreach s {-1 1} { drop [expr {$s*1.5*$p1}] $cyb $cya }
foreach s {-1 1} { drop [expr {$s*0.5*$p1}] $cya [dict get $C1 t1]; lappend t1x [expr {$s*0.5*$p1}] }
hl [dict get $C1 t1] [tcl::mathfunc::min {*}$t1x] [tcl::mathfunc::max {*}$t1x]
# the NMOS rings of R1 and R2 joined in m1 across C1
foreach s {-1 1} { rect m1 [expr {$s*$R2X}] $R1T [expr {$s*($R2X-0.6)}] $R2B }

# ------------------------------------------------------------------
# R3: second pair M2A/M2B, 3 units of nf/3 fingers each, in common centroid in one row of seven
# places, A B B D A A B about x = 0 (A at -3, +1, +2 places, B at -2, -1, +3; D a dummy unit): the
# row is its own image under a half turn with A and B exchanged, and both centroids lie on the axis.
# A one-finger dummy at each end. M2A's gate is x1b and M2B's is x1a: A gates contact below, B gates
# above; every row of gate contacts gets a bar, since a lone L = 0.35 contact pad is under m1's
# minimum area. The sources' rail is t2, reached from MT2 on the axis and from MCI's two halves.
# ------------------------------------------------------------------
set w2 [fw M2]; set l2 [Lg M2]; set u2 [uf M2 3]
set p2 [expr {[dwid $u2 $l2]+0.8}]
set cy3 [expr {$R2T-0.6+$w2/2.0+1.38}]
set R3T [expr {$cy3+$w2/2.0+1.38}]
set xd2 [expr {3*$p2 + [dwid $u2 $l2]/2.0 + 0.8 + [dwid 1 $l2]/2.0}]
set R3X [expr {$xd2 + [dwid 1 $l2]/2.0 + 1.3}]
set dd2 [expr {0.325*$w2}]
set yg2 [expr {$w2/2.0+0.32}]
set pat {A B B D A A B}
for {set i 0} {$i < 7} {incr i} {
    set t [lindex $pat $i]
    set n M2${t}_$i
    dev $n sky130_fd_pr__nfet_01v8_lvt $w2 $l2 $u2 [expr {($i-3)*$p2}] $cy3
    gbar $n b; gbar $n t
    if {$t eq "D"} {
        # the middle dummy, shorted in m1 down to the ring below
        rect m1 [xl $n] [expr {$R2T-0.3}] [xr $n] [expr {[pady $n t]+0.115}]
        continue
    }
    sdvia $n 0 $cy3 0.6
    if {$t eq "A"} { sdvia $n 1 [expr {$cy3+$dd2}]; gvia $n b [dv $n cx] } \
    else           { sdvia $n 1 [expr {$cy3-$dd2}]; gvia $n t [dv $n cx] }
}
foreach s {-1 1} {
    set n M2D_[expr {$s < 0 ? "l" : "r"}]
    dev $n sky130_fd_pr__nfet_01v8_lvt $w2 $l2 1 [expr {$s*$xd2}] $cy3 {} [fl $s]
    dummy $n [expr {$s*($R3X-0.3)}]
}
ring4 p -$R3X [expr {$R2T-0.6}] $R3X $R3T
shield [expr {$R3T-0.3}] [expr {$R3X-0.3}]
hl $cy3 [expr {-3*$p2-[dwid $u2 $l2]/2.0+0.145}] [expr {3*$p2+[dwid $u2 $l2]/2.0-0.145}] 0.8
toT -1 d2 [expr {$cy3+$dd2}] 0.4 [expr {2*$p2}]
toT 1 d2 [expr {$cy3-$dd2}] 0.4 [expr {-2*$p2}]
toT 1 x1 [expr {$cy3-$yg2}] 0.4 [expr {-3*$p2}]
toT -1 x1 [expr {$cy3+$yg2}] 0.4 [expr {3*$p2}]
# t2 up the axis from MT2's drain rail
drop 0.0 [dv MT2 cy] $cy3

# ------------------------------------------------------------------
# R4: NMOS mirrors. Each side, from the axis out: MDN's inner half, the diode MN3, MDN's outer half
# (so diode and output share a centroid), then MCM; the A side the mirror image of the B side, each
# device with its source end toward the axis. MCC on the axis. Both rows of gate contacts get a bar,
# each with a via to a d3 line; cmc crosses the row on its own line to MCM, MCC and both trunks.
# ------------------------------------------------------------------
set wdn [fw MDN]; set udn [uf MDN 2]; set wn3 [fw MN3]; set l4 [Lg MDN]
set h4 [expr {max($wdn,$wn3)/2.0+0.275}]
set cy4 [expr {$R3T-0.6+$h4+1.11}]
set R4T [expr {$cy4+$h4+1.11}]
set ycm [r5 [expr {$cy4+0.32*$h4+2.1}]]
# MCC: source to the rail, drain (cd) by a jog to the axis (as high in the diffusion as it goes, up to
# 1.2 um, clear of the rail), gate (top) up to the cmc line
dev MCC sky130_fd_pr__nfet_01v8 [fw MCC] [Lg MCC] [NF MCC] 0.0 $cy4
set ycd4 [r5 [expr {$cy4+min(1.2, [fw MCC]/2.0-0.3)}]]
v1 [sx MCC 0] $cy4
v1 [sx MCC 1] $ycd4
hl $ycd4 [sx MCC 1] 0.0 0.3
gbar MCC t; gbar MCC b
rect m1 -0.13 [pady MCC t] 0.13 [expr {$ycm+0.16}]
v1 0.0 $ycm
set x [expr {[xr MCC]+0.8}]
foreach {t n nf w l} [list i MDN $udn $wdn $l4  M MN3 [NF MN3] $wn3 $l4  o MDN $udn $wdn $l4] {
    set wd [dwid $nf $l]
    set x4($t) [expr {$x+$wd/2.0}]
    set x [expr {$x+$wd+0.8}]
}
set x4(c) [expr {$x+[dwid [NF MCM] [Lg MCM]]/2.0}]
set R4X [expr {$x+[dwid [NF MCM] [Lg MCM]]+1.3}]
foreach s {-1 1} {
    foreach {t nf w} [list o $udn $wdn  M [NF MN3] $wn3  i $udn $wdn] {
        set n MN${t}[expr {$s < 0 ? "A" : "B"}]
        dev $n sky130_fd_pr__nfet_01v8_lvt $w $l4 $nf [expr {$s*$x4($t)}] $cy4 {} [fl $s]
        sdvia $n 0 $cy4 1.0
        if {$t eq "M"} { sdvia $n 1 [expr {$cy4+2.5}] } else { sdvia $n 1 [expr {$cy4-2.5}] }
        gbar $n t; gvia $n t [dv $n cx]
        gbar $n b; gvia $n b [dv $n cx]
    }
    # MCM: gate on top only, up to the cmc line; drain down to the output line
    set n MCM[expr {$s < 0 ? "A" : "B"}]
    dev $n sky130_fd_pr__nfet_01v8 [fw MCM] [Lg MCM] [NF MCM] [expr {$s*$x4(c)}] $cy4 {botc 0} [fl $s]
    v1 [sx $n 0] $cy4
    rect m1 [expr {[sx $n 1]-0.115}] [expr {$cy4-2.66}] [expr {[sx $n 1]+0.115}] [expr {[ybot $n]+0.1}]
    v1 [sx $n 1] [expr {$cy4-2.5}]
    gbar $n t
    rect m1 [expr {[dv $n cx]-0.13}] [pady $n t] [expr {[dv $n cx]+0.13}] [expr {$ycm+0.16}]
    v1 [dv $n cx] $ycm
    set ni MNi[expr {$s < 0 ? "A" : "B"}]
    toT $s d3 [expr {$cy4+2.5}] 0.4 [sx MNM[expr {$s < 0 ? "A" : "B"}] 1]
    toT $s ox [expr {$cy4-2.5}] 0.4 [sx $ni 1]
    # the gate rows' lines, above and below, from the inner half to the trunk
    foreach sg {1 -1} {
        set ya [expr {$cy4+$sg*($wn3/2.0+0.32)}]
        set yb [expr {$cy4+$sg*($wdn/2.0+0.32)}]
        set y0 [expr {min($ya,$yb)-0.13}]; set y1 [expr {max($ya,$yb)+0.13}]
        rect m2 [expr {[xT $s d3]+$s*0.2}] $y0 [expr {$s*($x4(i)-[dwid $udn $l4]/2.0+0.2)}] $y1
        tap $s d3 [expr {($y0+$y1)/2.0}]
    }
}
ring4 p -$R4X [expr {$R3T-0.6}] $R4X $R4T
# sources: one rail across the row, down to the ring at each end
hl $cy4 [expr {-$R4X+0.3}] [expr {$R4X-0.3}] 0.6
foreach s {-1 1} { v1 [expr {$s*($R4X-0.3)}] $cy4 1.0 }
across cmc $ycm

# ------------------------------------------------------------------
# R5: PMOS mirrors. Each side, from the axis out: MUP's inner half, the diode MP2, MUP's outer half,
# the A side the mirror image of the B side. On the axis MCD between the two halves of MCI (MCI is
# 8 x MCD), bottom-aligned on one gate bar (cd); MCD's drain into that bar, MCI's drains down to the
# second pair's t2 rail at two mirrored places. MUP and MP2 top-aligned with gate contacts below only,
# so every source runs straight up in m1 to the n-tap ring.
# ------------------------------------------------------------------
set wup [fw MUP]; set uup [uf MUP 2]; set wp2 [fw MP2]; set l5 [Lg MUP]
set wci [fw MCI]; set uci [uf MCI 2]; set lci [Lg MCI]
set R5B [expr {$R4T+1.0}]
set T5 [expr {$R5B+max($wup,$wp2,$wci)+0.32+1.105}]
set R5T [expr {$T5+1.2}]
set yb5 [expr {$T5-$wci}]
dev MCD sky130_fd_pr__pfet_01v8_lvt [fw MCD] [Lg MCD] [NF MCD] 0.0 [expr {$yb5+[fw MCD]/2.0}] {topc 0}
srcto MCD [expr {$T5+0.9}]
rect m1 [expr {[sx MCD 1]-0.115}] [pady MCD b] [expr {[sx MCD 1]+0.115}] [expr {[ybot MCD]+0.1}]
set x [expr {[xr MCD]+0.8+[dwid $uci $lci]/2.0}]
foreach s {-1 1} {
    set n MCI_[expr {$s < 0 ? "l" : "r"}]
    dev $n sky130_fd_pr__pfet_01v8_lvt $wci $lci $uci [expr {$s*$x}] [expr {$yb5+$wci/2.0}] {topc 0} [fl $s]
    srcto $n [expr {$T5+0.9}]
    for {set k 1} {$k < $uci} {incr k 2} {
        v1 [sx $n $k] [expr {$T5-$wci/2.0}]
        drop [sx $n $k] [expr {$T5-$wci/2.0}] $cy3
    }
}
rect m1 [expr {[xl MCI_l]+0.245}] [expr {[pady MCI_l b]-0.115}] [expr {[xr MCI_r]-0.245}] [expr {[pady MCI_l b]+0.115}]
set ycd [gvia MCD b 0.0]
drop 0.0 $ycd $ycd4
set x [expr {[xr MCI_r]+0.8}]
foreach {t nf w} [list i $uup $wup  M [NF MP2] $wp2  o $uup $wup] {
    set wd [dwid $nf $l5]
    set x5($t) [expr {$x+$wd/2.0}]
    set x [expr {$x+$wd+0.8}]
}
set R5X [expr {$x-0.8+1.3}]
foreach s {-1 1} {
    foreach {t nf w} [list o $uup $wup  M [NF MP2] $wp2  i $uup $wup] {
        set n MP${t}[expr {$s < 0 ? "A" : "B"}]
        dev $n sky130_fd_pr__pfet_01v8_lvt $w $l5 $nf [expr {$s*$x5($t)}] [expr {$T5-$w/2.0}] {topc 0} [fl $s]
        srcto $n [expr {$T5+0.9}]
        if {$t eq "M"} { sdvia $n 1 [expr {$T5-2.5}] } else { sdvia $n 1 [expr {$T5-5.5}] }
        gbar $n b; gvia $n b [dv $n cx]
    }
    set ni MPi[expr {$s < 0 ? "A" : "B"}]
    toT $s d2 [expr {$T5-2.5}] 0.4 [sx MPM[expr {$s < 0 ? "A" : "B"}] 1]
    toT $s ox [expr {$T5-5.5}] 0.4 [sx $ni 1]
    set y0 [expr {$T5-max($wup,$wp2)-0.5}]; set y1 [expr {$T5-min($wup,$wp2)-0.23}]
    rect m2 [expr {[xT $s d2]+$s*0.2}] $y0 [expr {$s*($x5(i)-[dwid $uup $l5]/2.0+0.2)}] $y1
    tap $s d2 [expr {($y0+$y1)/2.0}]
    v1 [expr {$s*($R5X-0.3)}] [expr {$R5B+0.3}]
    toT $s vdd [expr {$R5B+0.3}] 0.4 [expr {$s*($R5X-0.3)}]
}
ring4 n -$R5X $R5B $R5X $R5T

# ------------------------------------------------------------------
# R6: first-stage loads ML1A/ML1B, 4 units of nf/4 fingers each, in common centroid in one row
# A B B A B A A B (its own image under a half turn with A and B exchanged); gate contacts below (xm),
# sources up to the ring; A drains join above the middle, B drains below.
# ------------------------------------------------------------------
set wl [fw ML1]; set ll [Lg ML1]; set ul [uf ML1 4]
set p6 [expr {[dwid $ul $ll]+0.8}]
set cy6 [expr {$R5T+$wl/2.0+0.825}]
set R6T [expr {$cy6+$wl/2.0+1.2}]
set R6X [expr {3.5*$p6+[dwid $ul $ll]/2.0+1.3}]
set dd6 [expr {0.2*$wl}]
set pat {A B B A B A A B}
for {set i 0} {$i < 8} {incr i} {
    set t [lindex $pat $i]
    set n ML1${t}_$i
    dev $n sky130_fd_pr__pfet_01v8_lvt $wl $ll $ul [expr {($i-3.5)*$p6}] $cy6 {topc 0}
    srcto $n [expr {$cy6+$wl/2.0+0.9}]
    if {$t eq "A"} { sdvia $n 1 [expr {$cy6+$dd6}] 0.6 } else { sdvia $n 1 [expr {$cy6-$dd6}] 0.6 }
    gbar $n b
    for {set k 0} {$k < $ul} {incr k} { gvia $n b [gx $n $k] }
}
ring4 n -$R6X [expr {$R5T-0.6}] $R6X $R6T
foreach sg {-1 1} { shield [expr {$cy6+$sg*($dd6+1.2)}] [expr {$R6X-0.3}] 0 }
# (each drain line starts over the far unit's last drain stripe)
set xe6 [expr {2.5*$p6+[dwid $ul $ll]/2.0-0.145-$ll-0.29}]
toT -1 x1 [expr {$cy6+$dd6}] 0.8 $xe6
toT 1 x1 [expr {$cy6-$dd6}] 0.8 -$xe6
across xm [expr {$cy6-$wl/2.0-0.365}]

# ------------------------------------------------------------------
# R7: feedforward tail MT3 as two halves of nf/2 fingers facing each other across their common gate
# line ib3; the lower half's sources run down, the upper half's up, each to its n-tap ring side.
# The diode MB3 beside the lower half shares its gate bar. Shared nets only.
# ------------------------------------------------------------------
set wt3 [fw MT3]; set ut3 [uf MT3 2]; set lt3 [Lg MT3]
set cy7a [expr {$R6T+0.6+$wt3/2.0}]
set cy7b [expr {$cy7a+$wt3+1.45}]
set R7T [expr {$cy7b+$wt3/2.0+1.2}]
set tw [expr {[dwid $ut3 $lt3]+0.8+[dwid [NF MB3] [Lg MB3]]}]
set R7X [expr {$tw/2.0+1.3}]
set x [expr {-$tw/2.0+[dwid $ut3 $lt3]/2.0}]
dev MT3a sky130_fd_pr__pfet_01v8_lvt $wt3 $lt3 $ut3 $x $cy7a {botc 0}
dev MB3 sky130_fd_pr__pfet_01v8_lvt [fw MB3] [Lg MB3] [NF MB3] [expr {$tw/2.0-[dwid [NF MB3] [Lg MB3]]/2.0}] [expr {$cy7a+($wt3-[fw MB3])/2.0}] {botc 0}
dev MT3b sky130_fd_pr__pfet_01v8_lvt $wt3 $lt3 $ut3 $x $cy7b {topc 0}
srcto MT3a [expr {$R6T-0.3}]
srcto MB3 [expr {$R6T-0.3}]
srcto MT3b [expr {$R7T-0.3}]
rect m1 [expr {[sx MB3 1]-0.115}] [expr {[ytop MB3]-0.1}] [expr {[sx MB3 1]+0.115}] [expr {[pady MB3 t]+0.115}]
gbar MT3a t {} [expr {[xr MB3]-0.245}]
gbar MT3b b
foreach n {MT3a MT3b} {
    sdvia $n 1 [dv $n cy] 2.0
    hl [dv $n cy] [sx $n 1] [sx $n [expr {$ut3 - 1 + $ut3%2}]] 2.2
}
set xib3 [expr {([xr MT3a]+[xl MB3])/2.0}]
set yib3a [gvia MT3a t $xib3]
for {set k 1} {$k < $ut3} {incr k 4} { gvia MT3a t [gx MT3a $k]; set yib3b [gvia MT3b b [gx MT3b $k]] }
rect m2 [expr {[xl MT3a]+0.4}] [expr {$yib3a-0.16}] [expr {$R7X+1.5}] [expr {$yib3b+0.16}]
for {set k 2} {$k < $ut3} {incr k 4} { drop [sx MT3a $k] $cy7a $cy7b }
ring4 n -$R7X [expr {$R6T-0.6}] $R7X $R7T
rect nwell [expr {-max($R5X,$R6X)-0.18}] [expr {$R5B-0.18}] [expr {max($R5X,$R6X)+0.18}] [expr {$R6T+0.18}]
rect nwell [expr {-$R7X-0.18}] [expr {$R5B-0.18}] [expr {$R7X+0.18}] [expr {$R7T+0.18}]

# ------------------------------------------------------------------
# R8: feedforward pair M3A/M3B, 8 units of nf/8 fingers each, in common centroid: row a A B B A A B B A,
# row b B A A B B A A B, a dummy finger at each end; A gates contact below their row, B gates above,
# as in R2. In an n-well of its own (node nw, biased below t3 by RW and MW) with its own n-tap ring.
# ------------------------------------------------------------------
set w3 [fw M3]; set l3 [Lg M3]; set u3 [uf M3 8]
set p3 [expr {[dwid $u3 $l3]+0.8}]
set R8B [expr {$R7T+0.18+1.27+0.25}]
set cy8a [expr {$R8B+0.9+$w3/2.0+0.525}]
set cy8b [expr {$cy8a+$w3+1.47}]
set R8T [expr {$cy8b+$w3/2.0+1.425}]
set xd3 [expr {3.5*$p3 + [dwid $u3 $l3]/2.0 + 0.8 + [dwid 1 $l3]/2.0}]
set R8X [expr {$xd3 + [dwid 1 $l3]/2.0 + 1.3}]
set dd3 [expr {0.3*$w3}]
set yg3 [expr {$w3/2.0+0.365}]
foreach {row cy pat} [list a $cy8a {A B B A A B B A} b $cy8b {B A A B B A A B}] {
    for {set i 0} {$i < 8} {incr i} {
        set t [lindex $pat $i]
        set n M3${t}_$row$i
        dev $n sky130_fd_pr__pfet_01v8_lvt $w3 $l3 $u3 [expr {($i-3.5)*$p3}] $cy
        gbar $n b; gbar $n t
        sdvia $n 0 $cy 1.0
        if {$t eq "A"} { sdvia $n 1 [expr {$cy+$dd3}]; gvia $n b [dv $n cx] } \
        else           { sdvia $n 1 [expr {$cy-$dd3}]; gvia $n t [dv $n cx] }
    }
    foreach s {-1 1} {
        set n M3D_$row[expr {$s < 0 ? "l" : "r"}]
        dev $n sky130_fd_pr__pfet_01v8_lvt $w3 $l3 1 [expr {$s*$xd3}] $cy {} [fl $s]
        dummy $n [expr {$s*($R8X-0.3)}] [expr {$row eq "b" ? $cy8a : [pady $n b]-0.115}]
    }
    set xe [expr {3.5*$p3+[dwid $u3 $l3]/2.0-0.145}]
    hl $cy -$xe $xe 1.2
    toT -1 d3 [expr {$cy+$dd3}] 0.4 $xe
    toT 1 d3 [expr {$cy-$dd3}] 0.4 -$xe
    toT -1 in [expr {$cy-$yg3}] 0.4 [expr {3.5*$p3}]
    toT 1 in [expr {$cy+$yg3}] 0.4 [expr {-3.5*$p3}]
}
foreach s {-1 1} { drop [expr {$s*2.0}] $cy7b $cy8a }
foreach s {-1 1} { drop [expr {$s*1.5*$p3}] $cy8a $cy8b }
ring4 n -$R8X $R8B $R8X $R8T
rect nwell [expr {-$R8X-0.18}] [expr {$R8B-0.18}] [expr {$R8X+0.18}] [expr {$R8T+0.18}]
# the well's tap ring to the nw trunks from all four corners: these lines frame the array
foreach s {-1 1} {
    foreach y [list [expr {$R8B+0.3}] [expr {$R8T-0.3}]] {
        v1 [expr {$s*($R8X-0.3)}] $y
        toT $s nw $y 0.4 [expr {$s*($R8X-0.3)}]
    }
}

# ------------------------------------------------------------------
# resistors and MIMs: the kit's generators. A resistor of total length L is four bars of L/4 in series,
# joined by m1 at alternate ends, so both its terminals come out at the bottom; each inner join is
# named unless tag is empty: tag_1 at bars 0-1, tag_2 at 1-2, tag_3 at 2-3, or the other way round
# (rev 1) for the mirror image of a resistor, so that twins take the same names.
# ------------------------------------------------------------------
proc res {name x0 y0 l {tag {}} {rev 0} {nx 4}} {
    global D
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box [r5 $x0]um [r5 $y0]um [r5 $x0]um [r5 $y0]um
    getcell $def
    identify $name
    select clear
    # bars at x0 + 0.175 + 0.83 k, heads 2.16 long at each end
    set yt [expr {$y0 + $l + 4.16}]
    set i 1
    set joins [list 0 [expr {$yt-1.05}] 1 [expr {$y0+1.05}] 2 [expr {$yt-1.05}]]
    foreach {k y} [lrange $joins 0 [expr {2*($nx-1)-1}]] {
        set xa [expr {$x0+0.175+0.83*$k}]
        rect m1 $xa [expr {$y-0.5}] [expr {$xa+0.83}] [expr {$y+0.5}]
        if {$tag ne {}} { nodename ${tag}_[expr {$rev ? 4-$i : $i}] m1 [expr {$xa+0.415}] $y }
        incr i
    }
    set D($name) [dict create x0 $x0 y0 $y0 l $l]
}
# a one-bar res_high_po_2p85 of length l centred at (x, y); its heads' m1 lie above and below
proc res1 {name x y l} {
    global D
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name l $l nx 1 guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent [r5 $x]um [r5 $y]um
    identify $name
    select clear
    set D($name) [dict create x $x y $y l $l]
}
# distance from a one-bar resistor's centre to the middle of a head's m1
proc r1t {name} { global D; r5 [expr {[dict get $D($name) l]/2.0+1.0}] }
# terminal k (0 or 3) of a resistor: the centre of its bottom head
proc rx {name k} { global D; expr {[dict get $D($name) x0] + 0.175 + 0.83*$k} }
proc ry {name} { global D; expr {[dict get $D($name) y0] + 1.05} }
# total width of a four-bar resistor
set RWD 2.84
# a MIM with its lower-left corner at (x0, y0); flip puts the bottom plate's contact strip on the left
proc mim {name w x0 y0 {flip 0}} {
    box [r5 $x0]um [r5 $y0]um [r5 $x0]um [r5 $y0]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    if {$flip} { select cell $name; sideways; move to [r5 $x0]um [r5 $y0]um }
    select clear
}

# RW on the axis above R8: nw at its left terminal, down in m1 to the well's ring; t3 at its right
# terminal, dropped in m3 from R8's upper source rail
set lw [expr {[sz RW]/4.0}]
set yw [expr {$R8T+1.3}]
res RW [expr {-$RWD/2.0}] $yw $lw
rect m1 [expr {[rx RW 0]-0.125}] [expr {$R8T-0.3}] [expr {[rx RW 0]+0.125}] [ry RW]
v1 [rx RW 3] [expr {[ry RW]+0.4}]
drop [rx RW 3] [expr {[ry RW]+0.4}] $cy8b
set RWT [expr {$yw+$lw+4.16}]

# C01A / C01B in the side columns, each half two units stacked about R2's centre yc, each in series
# with its R01 (one bar of res_high_po_2p85) in the band between R2 and the trunks. The group is its
# own image under a half turn about R2's centre with A and B exchanged, as R2 is: C01A's top plate
# (x1a) reaches its trunk above the stack and C01B's (x1b) below it; R01A sits above yc on the left and
# R01B below it on the right; the bottom plates' strips (c01a, c01b) run in m4 to the near terminal,
# and each far terminal crosses R2 in m4 to the other side's x1 trunk.
set c01 [sz C01]
set yc [expr {($cya+$cyb)/2.0}]
set hc [expr {$c01+0.4}]
set XS [expr {[xT 1 vdd]+3.0}]
set xb [expr {($R2X+$XT0)/2.0}]
set yr0 3.7
foreach s {-1 1} {
    set t [expr {$s < 0 ? "A" : "B"}]
    set x0 [expr {$s < 0 ? -$XS-$c01 : $XS-1.86}]
    mim C01${t}_0 $c01 $x0 [expr {$yc-0.7-$hc}] [expr {$s > 0}]
    mim C01${t}_1 $c01 $x0 [expr {$yc+0.7}] [expr {$s > 0}]
    # the units' top plates joined at their centre, their strips along the strip
    set xp [expr {$s*($XS+$c01/2.0-0.2)}]
    set xs [expr {$s*($XS-1.6)}]
    rect m4 [expr {$xp-0.2}] [expr {$yc-1.3}] [expr {$xp+0.2}] [expr {$yc+1.3}]
    rect m4 [expr {$xs-0.24}] [expr {$yc-1.0}] [expr {$xs+0.24}] [expr {$yc+1.0}]
    # top plate to the near x1 trunk, beyond the stack's end (A above, B below)
    set ye [expr {$yc-$s*($hc+2.3)}]
    rect m4 [expr {$xp-0.2}] [expr {min($ye,$yc-$s*($hc-1.0))}] [expr {$xp+0.2}] [expr {max($ye,$yc-$s*($hc-1.0))}]
    h4 $ye $xp [xT $s x1]; v3 [xT $s x1] $ye; tap $s x1 $ye 0
    # R01: its near terminal (toward yc) on the strip's line, its far one across to the other trunk
    set yr [expr {$yc-$s*$yr0}]
    res1 R01$t [expr {$s*$xb}] $yr [sz R01]
    set yn [expr {$yr+$s*[r1t R01$t]}]
    set yf1 [expr {$yr-$s*[r1t R01$t]}]
    foreach y [list $yn $yf1] { v1 [expr {$s*$xb}] $y; v2 [expr {$s*$xb}] $y; v3 [expr {$s*$xb}] $y }
    h4 $yn [expr {$s*$xb}] $xs
    rect m4 [expr {$xs-0.24}] [expr {min($yn,$yc)-0.2}] [expr {$xs+0.24}] [expr {max($yn,$yc)+0.2}]
    nodename c01[string tolower $t] m4 [expr {($s*$xb+$xs)/2.0}] $yn
    h4 $yf1 [expr {$s*$xb}] [xT [expr {-$s}] x1]; v3 [xT [expr {-$s}] x1] $yf1; tap [expr {-$s}] x1 $yf1 0
}

# side columns beyond the trunks, mirrored: CFFA / CFFB (top plate x1a / x1b, bottom plate xm; the
# bottom plate's strip toward the trunks, the top plate reached in m4 above the strip's end), and
# above them RL1A / RL1B
set cff [sz CFF]
# (above C01's stack and its top plate's line)
set yf [expr {max($cy4-4.0, $yc+$hc+4.5)}]
mim CFFA $cff [expr {-$XS-$cff}] $yf
mim CFFB $cff [expr {$XS-1.86}] $yf 1
foreach s {-1 1} {
    set y [expr {$yf+$cff/2.0+0.95}]
    h4 $y [expr {$s*($XS-1.6)}] [xT $s xm]; v3 [xT $s xm] $y; tap $s xm $y 0
    set y [expr {$yf+$cff+1.8}]
    set xt [expr {$s*($XS+6.8)}]
    rect m4 [expr {$xt-0.2}] [expr {$yf+$cff-1.0}] [expr {$xt+0.2}] [expr {$y+0.2}]
    h4 $y $xt [xT $s x1]; v3 [xT $s x1] $y; tap $s x1 $y 0
}
set yr [expr {$yf+$cff+3.5}]
set lr [expr {[sz RL1]/4.0}]
res RL1A [expr {-$XS-2.6}] $yr $lr rl1a
res RL1B [expr {$XS+2.6-$RWD}] $yr $lr rl1b 1
# (in m4, over the other trunks and their vias)
foreach {s r kx km} {-1 RL1A 0 3  1 RL1B 3 0} {
    foreach {k key dy} [list $kx x1 -0.4 $km xm 0.4] {
        set x [rx $r $k]; set y [expr {[ry $r]+$dy}]
        v1 $x $y; v2 $x $y; v3 $x $y
        h4 $y $x [xT $s $key]; v3 [xT $s $key] $y; tap $s $key $y 0
    }
}

# ------------------------------------------------------------------
# R9: the common-mode loop (jb_cmfb) above RW. Its transistors (shared nets only) in the middle,
# centred on the axis; RSA / RSB on each side of them, mirrored (senp and senn at the outer bars, sm
# where the inner bars end), CSA / CSB beyond them (top plates on senp / senn, bottom plates on sm).
# Heights from the band's base b9.
# ------------------------------------------------------------------
set b9 [expr {$RWT+2.0}]
proc Y {v} { global b9; expr {$b9 + $v} }
set XC 1.75
# MBC (diode) and MTC, top-aligned, share a gate bar; the error pair ME1 (gate sm) / ME2 (gate vcm)
# side by side
foreach {n x} {MBC -7.46 MTC -5.185} {
    dev $n sky130_fd_pr__nfet_01v8 [fw $n] [Lg $n] [NF $n] [expr {$XC+$x}] [Y [expr {11.3-[fw $n]/2.0}]] {botc 0}
}
dev ME1 sky130_fd_pr__nfet_01v8_lvt [fw ME] [Lg ME] [NF ME] [expr {$XC-0.815}] [Y 3.3]
dev ME2 sky130_fd_pr__nfet_01v8_lvt [fw ME] [Lg ME] [NF ME] [expr {$XC+2.855}] [Y 3.3]
srcto MBC [Y 0.3]
srcto MTC [Y 0.3]
rect m1 [expr {[sx MBC 1]-0.115}] [expr {[ytop MBC]-0.1}] [expr {[sx MBC 1]+0.115}] [pady MBC t]
gbar MBC t {} [expr {[xr MTC]-0.245}]
set xibc [expr {$XC-6.52}]
set yibc [gvia MBC t $xibc]
# tail current te: MTC's drains (down in m1 when MTC is short) to the pair's sources
foreach n {ME1 ME2} { sdvia $n 0 [Y 3.3] 0.6 }
for {set k 1} {$k <= [NF MTC]} {incr k 2} {
    rect m1 [expr {[sx MTC $k]-0.115}] [Y 2.97] [expr {[sx MTC $k]+0.115}] [expr {[ybot MTC]+0.1}]
    v1 [sx MTC $k] [Y 3.3] 0.6
}
hl [Y 3.3] [sx MTC 1] [sx ME2 2]
# e1: ME1's drain up to the PMOS mirror's gate; cmc: ME2's drain up to MEP2's and on to CCMC
set xe1 [expr {$XC+1.02}]
v1 [sx ME1 1] [Y 4.4]
hl [Y 4.4] [sx ME1 1] $xe1
v1 [sx ME2 1] [Y 2.2]
gbar ME1 t [expr {[sx ME1 0]-0.48}]
set ysm [gvia ME1 t [expr {[sx ME1 0]-0.35}]]
gbar ME2 t {} [expr {[sx ME2 2]+0.48}]
set xvcm [expr {[sx ME2 2]+0.35}]
set yvcm [gvia ME2 t $xvcm]
set R9X 7.55
ring4 p -$R9X [Y 0] $R9X [Y 12.7]

# MEP1 (diode) and MEP2 share a gate bar (e1); sources up to their n-tap ring
dev MEP1 sky130_fd_pr__pfet_01v8_lvt [fw MEP] [Lg MEP] [NF MEP] [expr {$XC-0.815}] [Y 16.0] {topc 0}
dev MEP2 sky130_fd_pr__pfet_01v8_lvt [fw MEP] [Lg MEP] [NF MEP] [expr {$XC+2.855}] [Y 16.0] {topc 0}
srcto MEP1 [Y 17.9]
srcto MEP2 [Y 17.9]
rect m1 [expr {[sx MEP1 1]-0.115}] [pady MEP1 b] [expr {[sx MEP1 1]+0.115}] [expr {[ybot MEP1]+0.1}]
gbar MEP1 b {} [expr {[sx MEP2 2]-0.1}]
set ye1 [gvia MEP1 b $xe1]
drop $xe1 [Y 4.4] $ye1
v1 [sx MEP2 1] [Y 16.0]
ring4 n [expr {$XC-3.55}] [Y 13.5] [expr {$XC+5.59}] [Y 18.2]
rect nwell [expr {$XC-3.73}] [Y 13.32] [expr {$XC+5.77}] [Y 18.38]
# cmc: ME2's drain, MEP2's drain, both trunks, CCMC's top plates
set xcmc [sx ME2 1]
v2 $xcmc [Y 2.2]
vl $xcmc [Y 2.2] [Y 19.0]
v2 $xcmc [Y 16.0]
v2 $xcmc [Y 8.0]
across cmc [Y 8.0]
v3 $xcmc [Y 19.0]
rect m4 [expr {$xcmc-0.2}] [Y 18.8] [expr {$xcmc+0.2}] [Y 22.3]
# supplies of the loop's rings, to both trunks
v1 [expr {$R9X-0.3}] [Y 12.4]; across vss [Y 12.4]
v1 [expr {$XC-3.25}] [Y 13.8]; across vdd [Y 13.8]

# RSA, RSB mirrored beside the transistors; sm joins their inner terminals, CSA's and CSB's bottom
# plates and ME1's gate on an m3 line below the ring (a MIM keeps 1.34 um from unrelated m3)
set lrs [expr {[sz RS]/4.0}]
set xr0 [expr {$R9X+2.0}]
res RSA [expr {-$xr0-$RWD}] [Y -1.5] $lrs rsa
res RSB $xr0 [Y -1.5] $lrs rsb 1
set cs [sz CS]
set xcs0 [expr {$xr0+$RWD+1.56}]
mim CSA $cs [expr {-$xcs0-$cs-1.86}] [Y -1.5] 1
mim CSB $cs $xcs0 [Y -1.5]
set xsb [expr {$xcs0+0.2}]
rect m3 -$xsb [Y -0.9] $xsb [Y -0.5]
foreach {r k} {RSA 3 RSB 0} { v1 [rx $r $k] [Y -0.7]; v2 [rx $r $k] [Y -0.7] }
set xsm [expr {[sx ME1 0]-0.35}]
drop $xsm [Y -0.7] $ysm
foreach {r k s} {RSA 0 -1 RSB 3 1} {
    v1 [rx $r $k] [Y 0.5]; v2 [rx $r $k] [Y 0.5]; v3 [rx $r $k] [Y 0.5]
    h4 [Y 0.5] [rx $r $k] [expr {$s*($xcs0+0.96)}]
}

# CCMC: four units in a row, bottom plates abutting (cz, to vss through RZ), a p-tap bar below for the
# substrate, top plates joined in m4 above the row
set cc [sz CCMC]
set pc [expr {$cc+1.86}]
set ptb [Y 19.8]
set xpt [expr {2.0*$pc-0.22}]
foreach {a b c e} [list -$xpt $ptb $xpt [expr {$ptb+0.6}]] {
    rect psd $a $b $c $e; rect li $a $b $c $e; rect m1 $a $b $c $e
    rect psc [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c-0.15}] [expr {$e-0.15}]
    rect mcon [expr {$a+0.15}] [expr {$b+0.15}] [expr {$c-0.15}] [expr {$e-0.15}]
}
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {-2.0*$pc + $pc*$i}]
    mim CCMC_$i $cc $x0 [Y 21.5]
    rect m4 [expr {$x0+$cc/2.0}] [Y [expr {21.5+$cc-1.0}]] [expr {$x0+$cc/2.0+0.4}] [Y [expr {21.5+$cc+1.2}]]
}
# RZ, CCMC's series resistor (the CM loop's zero), one bar left of the row: its bottom head on the
# p-tap bar's line (vss), its top head in m3 to the abutting bottom plates (cz)
set xz [expr {-2.0*$pc-3.0}]
res RZ $xz [expr {$ptb+0.3-1.05}] [sz RZ] {} 0 1
rect m1 [expr {[rx RZ 0]-0.3}] $ptb -$xpt [expr {$ptb+0.6}]
set yzt [expr {$ptb+0.3+[sz RZ]+4.16-2.1}]
v1 [rx RZ 0] $yzt; v2 [rx RZ 0] $yzt
rect m3 [expr {[rx RZ 0]-0.2}] [expr {$yzt-0.2}] [expr {-2.0*$pc+1.0}] [expr {$yzt+0.2}]
h4 [Y [expr {21.5+$cc+1.0}]] [expr {-2.0*$pc+$cc/2.0+0.2}] [expr {$pc+$cc/2.0+0.2}]
foreach s {-1 1} {
    v1 [expr {$s*($xpt-0.3)}] [expr {$ptb+0.3}]
    toT $s vss [expr {$ptb+0.3}] 0.4 [expr {$s*($xpt-0.3)}]
}

# ------------------------------------------------------------------
# trunks: each track runs between the lowest and the highest line on either side, on both sides
# ------------------------------------------------------------------
dict for {key taps} $TAPS {
    set lo 1e9; set hi -1e9
    foreach t $taps {
        lassign $t s y via
        set lo [expr {min($lo,$y)}]; set hi [expr {max($hi,$y)}]
    }
    foreach s {-1 1} {
        set x [xT $s $key]
        set n 0
        foreach t $taps {
            lassign $t ts y via
            if {$ts != $s} continue
            incr n
            if {$via} { v2 $x $y }
        }
        if {$n == 0} { error "jb_otacm: trunk $key has no line on side $s" }
        vl $x $lo $hi
    }
    set TOP($key) $hi
}

# ------------------------------------------------------------------
# pins, labelled on metal in the top cell
# ------------------------------------------------------------------
foreach {key s} {in -1 in 1 ox -1 ox 1} {
    set x [xT $s $key]
    set y $TOP($key)
    vl $x $y [expr {$y+1.0}]
    pin [pn $key $s] m3 $x [expr {$y+0.9}]
}
pin ib1 m2 [expr {-$R1X-0.5}] [dict get $C1 ib1]
pin ib2 m2 [expr {$R1X+0.5}] [dict get $C1 ib2]
pin ib3 m2 [expr {$R7X+1.5}] [expr {($yib3a+$yib3b)/2.0}]
pin ibc m2 $xibc $yibc
pin vcm m2 $xvcm $yvcm
foreach {net r k} {senp RSA 0 senn RSB 3} {
    rect m1 [expr {[rx $r $k]-0.125}] [Y -1.3] [expr {[rx $r $k]+0.125}] [Y 0.1]
    pin $net m1 [rx $r $k] [Y -1.0]
}
pin vdd m1 [expr {-$R5X+0.07}] [expr {$R5B+3.0}]
pin vss m1 [expr {-$R1X+0.07}] 6.0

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
