* jacbiquad ota: open-loop gain and UGF, loop gains by Tian's probe, operating point
* ------------------------------------------------------------------
* ota.sp  OTA gain, bandwidth and loop margins
* ------------------------------------------------------------------
* (a) Each OTA open loop into a copy of its own load: the network's other nets
*     return to AC ground at VCM, and a DC-only loop (1 GH, 1 F) holds the
*     operating point.
* (b) The closed filter with Tian's probe between each OTA's drains and the
*     nets they feed, differential and common mode, one probe at a time.
* (c) The operating point of the closed filter: each OTA's output CM error,
*     the output offset, and every MOS's Vds and Vdsat for the headroom margin.
* Codes 0, 8 and 15, and (a) again at the corner's best code, which
* benches/jbsearch.py finds with trim.sp and sets as trimmed. It runs this deck
* from an operating point found by a first run and turns the ratios into figures.

.include ../cells/jb_core.spice
.include fixture.spice
.include probe.spice

.param wide=1 trim=8 tramp=1u
.param vi=0 ii=0 p1=0 p2=0 dm=1 ol=0 trimmed=8
.csparam trimmed={trimmed}

* quiet inputs
Vsigp sigp 0 dc 0
Vsign sign 0 dc 0

* ------------------------------------------------------------------
* (b) closed filter with a probe at each OTA
* ------------------------------------------------------------------
Xcore inp inn outp outn ox1p ox1n o1p o1n ox2p ox2n mode t0 t1 t2 t3 vdda 0 jb_core

Xprobe1 ox1p ox1n o1p o1n tian_probe vi={vi*p1} ii={ii*p1} dm={dm}
Xprobe2 ox2p ox2n outp outn tian_probe vi={vi*p2} ii={ii*p2} dm={dm}

* ------------------------------------------------------------------
* (a) open loop, each OTA into a copy of its load
* ------------------------------------------------------------------
Vref vref 0 dc {vdd/2}

* Each copy's DC loop: 1 GH and 1 F leave it open above a millihertz. In the power-up
* transient (powerup=1, set by benches/jbsearch.py) the loop closes within nanoseconds
* instead, so that the copies settle with the filter and the end state starts the op
* (doc/failures.md, L10).
.param powerup=0
.param lfb='powerup ? 1n : 1e9' cfb='powerup ? 1f : 1'
Xolbias mode olvcm olib1a olib2a olib3a olibca olib1b olib2b olib3b olibcb vdda 0 jb_bias

Xol1 olg1p olg1n olx1p olx1n olx1p olx1n olvcm olib1a olib2a olib3a olibca vdda 0 jb_otacm
Xolnet1 vref vref vref vref olx1p olx1n vref vref vref vref mode t0 t1 t2 t3 vdda 0 jb_ttnet
Cw_ol1p olx1p 0 30f
Cw_ol1n olx1n 0 30f
Lfb1p olx1p olg1n {lfb}
Lfb1n olx1n olg1p {lfb}
Cin1p olg1p olacp {cfb}
Cin1n olg1n olacn {cfb}

Xol2 olg2p olg2n olx2p olx2n olx2p olx2n olvcm olib1b olib2b olib3b olibcb vdda 0 jb_otacm
Xolnet2 vref vref vref vref vref vref vref vref olx2p olx2n mode t0 t1 t2 t3 vdda 0 jb_ttnet
Cw_ol2p olx2p 0 30f
Cw_ol2n olx2n 0 30f
Cl_ol2p olx2p 0 1p
Cl_ol2n olx2n 0 1p
Lfb2p olx2p olg2n {lfb}
Lfb2n olx2n olg2p {lfb}
Cin2p olg2p olacp {cfb}
Cin2n olg2n olacn {cfb}

Volacp olacp 0 dc 0 ac {ol*0.5}
Volacn olacn 0 dc 0 ac {-ol*0.5}

.control
* (c) operating point of the closed filter at the middle code
op
let vocm_err_mv = ((v(o1p) + v(o1n)) - v(vdda)) / 2 * 1000
print vocm_err_mv
let vocm_err_mv = ((v(outp) + v(outn)) - v(vdda)) / 2 * 1000
print vocm_err_mv
let offset_mv = (v(outp) - v(outn)) * 1000
print offset_mv
show m : vds vdsat

foreach code 0 8 15
  alterparam trim = $code

  * (a) open loop
  alterparam ol = 1
  reset
  ac dec 10 10k 5g
  let a1 = (v(olx1p) - v(olx1n)) / (v(olg1p) - v(olg1n))
  let a2 = (v(olx2p) - v(olx2n)) / (v(olg2p) - v(olg2n))
  wrdata ol-{$code}.txt a1 a2
  alterparam ol = 0

  * (b) Tian's probe, one OTA and one loop (dm = 1, cm = 0) at a time
  foreach ota 1 2
    foreach dm 1 0
      alterparam dm = $dm
      if $ota = 1
        alterparam p1 = 1
        alterparam p2 = 0
      else
        alterparam p1 = 0
        alterparam p2 = 1
      end

      * voltage injection
      alterparam vi = 1
      alterparam ii = 0
      reset
      ac dec 10 10k 5g
      if $ota = 1
        let va = v(ox1p) + (1 - 2 * $dm) * v(ox1n)
        let vb = v(o1p) + (1 - 2 * $dm) * v(o1n)
      else
        let va = v(ox2p) + (1 - 2 * $dm) * v(ox2n)
        let vb = v(outp) + (1 - 2 * $dm) * v(outn)
      end
      let tv = -va / vb
      wrdata tv-{$code}-{$ota}-{$dm}.txt tv

      * current injection
      alterparam vi = 0
      alterparam ii = 1
      reset
      ac dec 10 10k 5g
      if $ota = 1
        let id = i(v.xprobe1.vtp) + (1 - 2 * $dm) * i(v.xprobe1.vtn)
      else
        let id = i(v.xprobe2.vtp) + (1 - 2 * $dm) * i(v.xprobe2.vtn)
      end
      let ti = id / (1 - id)
      wrdata ti-{$code}-{$ota}-{$dm}.txt ti
    end
  end
  alterparam vi = 0
  alterparam ii = 0
end

* (a) open loop again at the corner's own trim code
alterparam trim = $&trimmed
alterparam ol = 1
reset
ac dec 10 10k 5g
let a1 = (v(olx1p) - v(olx1n)) / (v(olg1p) - v(olg1n))
let a2 = (v(olx2p) - v(olx2n)) / (v(olg2p) - v(olg2n))
wrdata ol-trimmed.txt a1 a2
.endc
.end
