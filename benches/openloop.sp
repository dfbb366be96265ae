* jacbiquad openloop: each OTA open loop into a copy of its own load
* ------------------------------------------------------------------
* openloop.sp  OTA gain and bandwidth into the filter's load
* ------------------------------------------------------------------
* (a) Each OTA open loop into a copy of its own load: the network's other nets
*     return to AC ground at VCM, and a DC-only loop (1 GH, 1 F) holds the
*     operating point. Codes 0, 8 and 15, and the corner's best code, which
*     benches/jbsearch.py finds with trim.sp and sets as trimmed (ol-trimmed.txt).
* The loops and the closed filter's operating point are ota.sp. Codes are set
* by `alter` on the pin sources (see ota.sp).

.include ../cells/jb_core.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1u trimmed=8
.csparam vdd={vdd}
.csparam trimmed={trimmed}

Vref vref 0 dc {vdd/2}

* Each copy's DC loop: 1 GH and 1 F leave it open above a millihertz. In the power-up
* transient (powerup=1, set by benches/jbsearch.py) the loop closes within nanoseconds
* instead, so that the copies settle and the end state starts the op (jacbiquad design
* failures, L10). There 100 Ohm in series damps the tank of 1 nH with the first pair's
* gate capacitance (about 9 GHz), which otherwise rang up out of numerical noise (I13);
* in the real deck that resistor is 1 uOhm in series with 1 GH: the gains read the same to
* the eighth digit and the input conductance moves by 1 pS (at tt, 100 C, 1.62 V, low R, C).
.param powerup=0
.param lfb='powerup ? 1n : 1e9' cfb='powerup ? 1f : 1' rfb='powerup ? 100 : 1u'
Xolbias mode olvcm olib1a olib2a olib3a olibca olib1b olib2b olib3b olibcb vdda 0 jb_bias

* OTA1 into R_Q, R2 and its banks
Xol1 olg1p olg1n olx1p olx1n olx1p olx1n olvcm olib1a olib2a olib3a olibca vdda 0 jb_otacm
Xolnet1 vref vref vref vref olx1p olx1n vref vref vref vref mode t0 t1 t2 t3 vdda 0 jb_ttnet
Cw_ol1p olx1p 0 30f
Cw_ol1n olx1n 0 30f
Lfb1p olx1p olf1p {lfb}
Rfb1p olf1p olg1n {rfb}
Lfb1n olx1n olf1n {lfb}
Rfb1n olf1n olg1p {rfb}
Cin1p olg1p olin1p {cfb}
Cin1n olg1n olin1n {cfb}
Vin1p olacp olin1p dc 0
Vin1n olacn olin1n dc 0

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
Cin2p olg2p olin2p {cfb}
Cin2n olg2n olin2n {cfb}
Vin2p olacp olin2p dc 0
Vin2n olacn olin2n dc 0

Volacp olacp 0 dc 0 ac 0.5
Volacn olacn 0 dc 0 ac -0.5

* the filter's own source, its inputs held quiet (the fixture needs them)
Vsigp sigp 0 dc 0
Vsign sign 0 dc 0

.control
op
* -1 stands for the corner's best code
foreach code 0 8 15 -1
  if $code < 0
    let value = $&trimmed
    set name = trimmed
  else
    let value = $code
    set name = $code
  end
  let bit0 = value - 2 * floor(value / 2)
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit2 = floor(value / 4) - 2 * floor(value / 8)
  let bit3 = floor(value / 8)
  alter @vt0[dc] = bit0 * $&vdd
  alter @vt1[dc] = bit1 * $&vdd
  alter @vt2[dc] = bit2 * $&vdd
  alter @vt3[dc] = bit3 * $&vdd
  ac dec 10 10k 5g
  let a1 = (v(olx1p) - v(olx1n)) / (v(olg1p) - v(olg1n))
  let a2 = (v(olx2p) - v(olx2n)) / (v(olg2p) - v(olg2n))
  wrdata ol-{$name}.txt a1 a2
  let y1 = i(vin1p) / v(olg1p)
  let y2 = i(vin2p) / v(olg2p)
  wrdata olin-{$name}.txt y1 y2
end
.endc
.end
