* jacbiquad ota: loop gains by Tian's probe and operating point of the closed filter
* ------------------------------------------------------------------
* ota.sp  Loop margins and operating point of the closed filter
* ------------------------------------------------------------------
* (b) The closed filter with Tian's probe between each OTA's drains and the
*     nets they feed, differential and common mode, one probe at a time.
* (c) The operating point of the closed filter: each OTA's output CM error,
*     the output offset, and every MOS's Vds and Vdsat for the headroom margin.
* Codes 0, 8 and 15. The open-loop half of the bench, (a), is openloop.sp;
* a mismatch sample runs this deck alone. benches/jbsearch.py runs it from an
* operating point found by a first run and turns the ratios into figures.
*
* Codes and injections are set by `alter` on the pin and probe sources, not by
* alterparam: each reset parses the whole netlist again, which cost about 2 s
* a step with the extracted OTA, against 0.1 s for the analysis itself.

.include ../cells/jb_core.spice
.include fixture.spice
.include probe.spice

.param wide=1 trim=8 tramp=1u
.csparam vdd={vdd}

* quiet inputs
Vsigp sigp 0 dc 0
Vsign sign 0 dc 0

* closed filter, a probe at each OTA (both shorts until a source is altered)
Xcore inp inn outp outn ox1p ox1n o1p o1n ox2p ox2n mode t0 t1 t2 t3 vdda 0 jb_core
Xprobe1 ox1p ox1n o1p o1n tian_probe
Xprobe2 ox2p ox2n outp outn tian_probe

.control
* (c) operating point at the middle code
op
let vocm_err_mv = ((v(o1p) + v(o1n)) - v(vdda)) / 2 * 1000
print vocm_err_mv
let vocm_err_mv = ((v(outp) + v(outn)) - v(vdda)) / 2 * 1000
print vocm_err_mv
let offset_mv = (v(outp) - v(outn)) * 1000
print offset_mv
show m : vds vdsat

foreach code 0 8 15
  * trim pins
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alter @vt0[dc] = bit0 * $&vdd
  alter @vt1[dc] = bit1 * $&vdd
  alter @vt2[dc] = bit2 * $&vdd
  alter @vt3[dc] = bit3 * $&vdd

  * (b) one OTA and one loop at a time: dm = 1 antiphase, dm = 0 in phase
  foreach ota 1 2
    foreach dm 1 0
      * voltage injection: 0.5 and -0.5 (dm = 1), or 1 and 1 (dm = 0)
      alter @v.xprobe{$ota}.vtp[acmag] = 1 - 0.5 * $dm
      alter @v.xprobe{$ota}.vtn[acmag] = 1 - 1.5 * $dm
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
      alter @v.xprobe{$ota}.vtp[acmag] = 0
      alter @v.xprobe{$ota}.vtn[acmag] = 0

      * current injection: 0.5 and -0.5 (dm = 1), or 0.5 and 0.5 (dm = 0)
      alter @i.xprobe{$ota}.itp[acmag] = 0.5
      alter @i.xprobe{$ota}.itn[acmag] = 0.5 - $dm
      ac dec 10 10k 5g
      if $ota = 1
        let id = i(v.xprobe1.vtp) + (1 - 2 * $dm) * i(v.xprobe1.vtn)
      else
        let id = i(v.xprobe2.vtp) + (1 - 2 * $dm) * i(v.xprobe2.vtn)
      end
      let ti = id / (1 - id)
      wrdata ti-{$code}-{$ota}-{$dm}.txt ti
      alter @i.xprobe{$ota}.itp[acmag] = 0
      alter @i.xprobe{$ota}.itn[acmag] = 0
    end
  end
end
.endc
.end
