* jacbiquad func: the tuned filter from power-up, idle power, then two tones
* ------------------------------------------------------------------
* func.sp  The tuned filter from power-up, its loop acting, two tones
* ------------------------------------------------------------------
* jb_tuned with auto = 1: the 40 MHz clock starts at the end of the supply's ramp,
* rst_n rises 0.1 us after it, and the loop has loaded its code (about 0.3 us later)
* before the idle window, so the rows judge the part as it tunes itself. The clock
* stops (held low) after clk_cycles periods, once done has risen, as a receiver
* may stop its reference between calibrations: the SAR keeps its state, and the
* filter's transient then carries no clock edges (the tune bench keeps the clock
* running and reads the loop's current after done).
* The supply ramps over 0.2 us; the idle window runs from 1.0 to 1.3 us after
* the ramp (0.6 us after done). 1 MHz and 100 MHz at 0.2 Vpp differential each,
* switched on after the idle window. The transient of the loop's transistor-level
* SAR costs about five times the filter's a time point, so the record is short
* (jacbiquad design failures, T5). The post script takes both tones by product
* integrals over the last microsecond (whole periods of both), which starts 0.3 us
* after the tones, over 24 time constants of the wide mode's poles. The 200 ps
* step gives the 100 MHz tone 50 points a period.

.include ../cells/jb_tuned.spice
.include fixture.spice

.param wide=1 trim=8 tramp=0.2u
.param idle_from=1.2u idle_to=1.5u tone_on=1.5u stop=2.8u
.csparam idle_from={idle_from}
.csparam idle_to={idle_to}

* two tones, 0.1 V peak differential each
Vsig1 s1 0 dc 0 SIN(0 0.1 1meg {tone_on})
Vsig2 s2 s1 dc 0 SIN(0 0.1 100meg {tone_on})
Ehp sigp 0 s2 0 0.5
Ehn sign 0 s2 0 -0.5

* the loop's pins: 40 MHz clock through 50 Ohm with 100 ps edges at the supply's level,
* reset through 1 kOhm released after the ramp, auto high, no request, manual code 0;
* 18 periods last 0.35 us past the reset's release, past done (about 0.29 us)
.param t_reset={tramp + 100n} clk_cycles=18
Vclk clks 0 dc 0 PULSE(0 {vdd} {tramp} 100p 100p 12.4n 25n {clk_cycles})
Rclk clks clk 50
Vrstn rstns 0 dc 0 PWL(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
Rrstn rstns rst_n 1k
Vauto autos 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rauto autos auto 1k
Vlow lows 0 dc 0
Rcal lows cal 1k
Rtin0 lows tin0 1k
Rtin1 lows tin1 1k
Rtin2 lows tin2 1k
Rtin3 lows tin3 1k

Xdut inp inn outp outn mode clk rst_n cal auto tin0 tin1 tin2 tin3 done vdda 0 jb_tuned

.save v(sp) v(sn) v(outp) v(outn) v(vdda) i(vsup) v(done) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3)
.tran 200p {stop} 0 200p

.control
run
let power = -i(vsup) * v(vdda) * 1e3
meas tran power_mw avg power from=$&idle_from to=$&idle_to
* the code that the loop loaded, and done, at the idle window
meas tran done_v find v(done) at=$&idle_from
let code = (v(xdut.trim0) gt v(vdda)/2) + 2*(v(xdut.trim1) gt v(vdda)/2) + 4*(v(xdut.trim2) gt v(vdda)/2) + 8*(v(xdut.trim3) gt v(vdda)/2)
meas tran loop_code find code at=$&idle_from
let source = v(sp) - v(sn)
let output = v(outp) - v(outn)
wrdata func_wave.txt source output
.endc
