* jacbiquad func: whole filter from power-up, idle power, then two tones
* ------------------------------------------------------------------
* func.sp  Whole filter from power-up, two tones
* ------------------------------------------------------------------
* 1 MHz and 100 MHz at 0.2 Vpp differential each, switched on after an idle
* window. The post script takes both tones by product integrals over the last
* microsecond (whole periods of both), which starts 0.5 us after the tones, over
* 40 time constants of the wide mode's poles. The 200 ps step gives the 100 MHz
* tone 50 points a period.

.include ../cells/jb_filter.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1u
.param idle_from=2u idle_to=2.5u tone_on=2.5u stop=4u
.csparam idle_from={idle_from}
.csparam idle_to={idle_to}

* two tones, 0.1 V peak differential each
Vsig1 s1 0 dc 0 SIN(0 0.1 1meg {tone_on})
Vsig2 s2 s1 dc 0 SIN(0 0.1 100meg {tone_on})
Ehp sigp 0 s2 0 0.5
Ehn sign 0 s2 0 -0.5

Xdut inp inn outp outn mode t0 t1 t2 t3 vdda 0 jb_filter

.save v(sp) v(sn) v(outp) v(outn) v(vdda) i(vsup)
.tran 200p {stop} 0 200p

.control
run
let power = -i(vsup) * v(vdda) * 1e3
meas tran power_mw avg power from=$&idle_from to=$&idle_to
let source = v(sp) - v(sn)
let output = v(outp) - v(outn)
wrdata func_wave.txt source output
.endc
