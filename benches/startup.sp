* jacbiquad startup: supply ramp from 0 V, then each OTA's output common mode
* ------------------------------------------------------------------
* startup.sp  Power-up and release from a rail
* ------------------------------------------------------------------
* The supply ramps from 0 V in {tramp}. With release = 1 (or -1) a bench switch
* holds every OTA output at VDD (or VSS) until 1 us after the ramp, as an
* overload or a mode change can. Figures 2 us after the ramp or the release:
* each OTA's output CM error and the settled supply current (a dead bias reads
* near zero even when the CM reads right, since the network ties every output to
* the source's common mode).

.include ../cells/jb_core.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1e-7 release=0
.param tfree='release == 0 ? tramp : tramp + 1u'
.param tmeas='tfree + 2u'
.csparam tmeas={tmeas}
.csparam idle_from={tmeas - 0.5u}

* quiet inputs
Vsigp sigp 0 dc 0
Vsign sign 0 dc 0

Xcore inp inn outp outn o1p o1n o1p o1n outp outn mode t0 t1 t2 t3 vdda 0 jb_core

* rail clamp, a bench fixture outside the filter
Ehold hold 0 vdda 0 {release > 0 ? 1 : 0}
Vclamp clamp 0 dc 0 PWL(0 {abs(release)} {tfree} {abs(release)} {tfree + 10n} 0)
.model clampsw sw vt=0.5 vh=0.1 ron=10 roff=1e12
Sc1p o1p hold clamp 0 clampsw
Sc1n o1n hold clamp 0 clampsw
Sc2p outp hold clamp 0 clampsw
Sc2n outn hold clamp 0 clampsw

.save v(o1p) v(o1n) v(outp) v(outn) v(vdda) i(vsup)
.tran {min(tramp/100, 20n)} {tmeas + 10n} 0 {min(tramp/100, 20n)}

.control
run
let cm1 = ((v(o1p) + v(o1n)) - v(vdda)) / 2 * 1000
let cm2 = ((v(outp) + v(outn)) - v(vdda)) / 2 * 1000
let idd = -i(vsup) * 1000
meas tran vocm_err_mv find cm1 at=$&tmeas
meas tran vocm_err_mv find cm2 at=$&tmeas
meas tran idd_ma avg idd from=$&idle_from to=$&tmeas
.endc
