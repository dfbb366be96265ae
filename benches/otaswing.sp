* jacbiquad otaswing: large-signal transfer of the output OTA into its load
* ------------------------------------------------------------------
* otaswing.sp  OTA2 open loop, a slow differential triangle at its input
* ------------------------------------------------------------------
* OTA2 drives a copy of its own load in the filter, as in openloop.sp, its
* operating point held by the DC-only loop (1 GH, 1 F) that stays open for the
* 12 us of the transient. The input rises to +X in 4 us, then falls to -X
* over 8 us, slow beside the OTA's first pole (a few MHz), so the output
* traces the static transfer curve. benches/jbmodel.py fits its odd part over
* the filter's swing (third-order coefficient) and reads where it saturates.

.include ../cells/jb_core.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1u settled=1 sweep=8m
.csparam vdd={vdd}

Vref vref 0 dc {vdd/2}

.param powerup=0
* the DC loop as in openloop.sp, with its 100 Ohm damping in the power-up transient
.param lfb='powerup ? 1n : 1e9' cfb='powerup ? 1f : 1' rfb='powerup ? 100 : 1u'
Xolbias mode olvcm olib1a olib2a olib3a olibca olib1b olib2b olib3b olibcb vdda 0 jb_bias

* OTA2 into R3, its banks and the next stage
Xol2 olg2p olg2n olx2p olx2n olx2p olx2n olvcm olib1b olib2b olib3b olibcb vdda 0 jb_otacm
Xolnet2 vref vref vref vref vref vref vref vref olx2p olx2n mode t0 t1 t2 t3 vdda 0 jb_ttnet
Cw_ol2p olx2p 0 30f
Cw_ol2n olx2n 0 30f
Cl_ol2p olx2p 0 1p
Cl_ol2n olx2n 0 1p
Lfb2p olx2p olf2p {lfb}
Rfb2p olf2p olg2n {rfb}
Lfb2n olx2n olf2n {lfb}
Rfb2n olf2n olg2p {rfb}
Cin2p olg2p oldrp {cfb}
Cin2n olg2n oldrn {cfb}

* differential ramps: 0, +X at 4 us, -X at 12 us
Vdrp oldrp 0 dc 0 PWL(0 0 4u {sweep/2} 12u {-sweep/2})
Vdrn oldrn 0 dc 0 PWL(0 0 4u {-sweep/2} 12u {sweep/2})

* the filter's own source, its inputs held quiet (the fixture needs them)
Vsigp sigp 0 dc 0
Vsign sign 0 dc 0

.control
tran 20n 12u 0 20n
let vin = v(olg2p) - v(olg2n)
let vout = v(olx2p) - v(olx2n)
wrdata swing-wave.txt vin vout
.endc
.end
