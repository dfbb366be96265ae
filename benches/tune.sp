* jacbiquad tune: the tuned filter from power-up, one calibration
* ------------------------------------------------------------------
* tune.sp  jb_tuned from power-up with auto = 1 and the 40 MHz clock
* ------------------------------------------------------------------
* The supply ramps over tramp; the clock starts after it, at the supply's level, through
* 50 Ohm with 100 ps edges; rst_n rises at t_reset, so the loop calibrates in the mode
* that {wide} names. benches/jbtune.py reads the waves (tune_wave.txt): the code at done,
* the changes of the filter's trim pins, the time from rst_n's rise to done, and the
* replica's junctions. The other mode's calibration runs on the loop alone (tuneloop.sp).

.include ../cells/jb_tuned.spice

.param wide=1 tramp=100n t_reset=110n stop=440n
.param tin=0

* supply through 1 Ohm and 10 nH, ramped from 0 V
Vsup vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rsup vsup vsl 1
Lsup vsl vdda 10n

* the source at VDD/2, 50 Ohm a side, no signal
Vcm cms 0 dc {vdd/2} PWL(0 0 {tramp} {vdd/2})
Rsp cms inp 50
Rsn cms inn 50

* 40 MHz reference clock through 50 Ohm, 100 ps edges
Vclk clks 0 dc 0 PULSE(0 {vdd} {tramp} 100p 100p 12.4n 25n)
Rclk clks clk 50

* static CMOS pins through 1 kOhm: reset, request (low), auto, manual code, mode
Vrstn rstns 0 dc 0 PWL(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
Rrstn rstns rst_n 1k
Vcal cals 0 dc 0
Rcal cals cal 1k
Vauto autos 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rauto autos auto 1k
Vtin tins 0 dc 0
Rtin0 tins tin0 1k
Rtin1 tins tin1 1k
Rtin2 tins tin2 1k
Rtin3 tins tin3 1k
Vmode modes 0 dc {wide*vdd} PWL(0 0 {tramp} {wide*vdd})
Rmode modes mode 1k

Xdut inp inn outp outn mode clk rst_n cal auto tin0 tin1 tin2 tin3 done vdda 0 jb_tuned

* next stage: 1 pF a side
Cloadp outp 0 1p
Cloadn outn 0 1p

.save v(vdda) v(rst_n) v(cal) v(done) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3)
.save v(xdut.xloop.vc) v(xdut.xloop.vth) v(xdut.xloop.rst) v(xdut.xloop.stb) v(xdut.xloop.cmp)
.save v(xdut.xloop.xrep.b0) v(xdut.xloop.xrep.b1) v(xdut.xloop.xrep.b2) v(xdut.xloop.xrep.b3)
.save v(xdut.xloop.xrep.vtop) v(xdut.xloop.xrep.rtm) v(xdut.xloop.xcmp.gp) v(xdut.xloop.xcmp.gn) v(xdut.xloop.xcmp.g)
.tran 100p {stop} 0 1n

.control
run
wrdata tune_wave.txt v(vdda) v(rst_n) v(cal) v(done) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.xloop.vc) v(xdut.xloop.vth) v(xdut.xloop.rst) v(xdut.xloop.stb) v(xdut.xloop.cmp) v(xdut.xloop.xrep.b0) v(xdut.xloop.xrep.b1) v(xdut.xloop.xrep.b2) v(xdut.xloop.xrep.b3) v(xdut.xloop.xrep.vtop) v(xdut.xloop.xrep.rtm) v(xdut.xloop.xcmp.gp) v(xdut.xloop.xcmp.gn) v(xdut.xloop.xcmp.g)
.endc
