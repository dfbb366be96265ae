* jacbiquad trim: response of the whole filter at every trim code
* ------------------------------------------------------------------
* trim.sp  Switch on-resistance and the response over the codes
* ------------------------------------------------------------------
* One run a mode: every code in one ngspice process, set by `alter` on the pin
* sources (a reset would parse the netlist again), so a mismatch sample keeps
* its draw across the codes. Before the sweep, with every switch closed (code
* 15; the mode switch in narrow mode only), the .op gives each switch's
* on-resistance, 1/(gds of the NMOS + gds of the PMOS), in one bank of each
* integrator. benches/jbsearch.py runs it and picks the code.

.include ../cells/jb_filter.spice
.include fixture.spice

.param wide=1 trim=15 tramp=1u
.csparam wide={wide}
.csparam vdd={vdd}

Xdut inp inn outp outn mode t0 t1 t2 t3 vdda 0 jb_filter

* 1 V differential at the source
Vsig s 0 dc 0 ac 1
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5

.control
* switches, all closed
op
foreach bank xc1ap xc2ap
  foreach bit 0 1 2 3
    let ron_{$bank}_bit{$bit}_ohm = 1 / (@m.xdut.xcore.xnet.{$bank}.xmn{$bit}.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xnet.{$bank}.xmp{$bit}.msky130_fd_pr__pfet_01v8_lvt[gds])
    print ron_{$bank}_bit{$bit}_ohm
  end
end
if wide = 0
  foreach switch xs1p xs2p
    let ron_{$switch}_ohm = 1 / (@m.xdut.xcore.xnet.{$switch}.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xcore.xnet.{$switch}.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds])
    print ron_{$switch}_ohm
  end
end

* every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alter @vt0[dc] = bit0 * $&vdd
  alter @vt1[dc] = bit1 * $&vdd
  alter @vt2[dc] = bit2 * $&vdd
  alter @vt3[dc] = bit3 * $&vdd
  ac dec 40 100k 200meg
  let h = (v(outp) - v(outn)) / (v(sp) - v(sn))
  wrdata search-{$code}.txt h
end
.endc
.end
