* jacbiquad hd3: third harmonic and headroom at 1 MHz, 0.8 Vpp differential out
* ------------------------------------------------------------------
* hd3.sp  Third harmonic and the OTAs' headroom over one period
* ------------------------------------------------------------------
* benches/jbsearch.py sets the trim code and the source amplitude (for 0.8 Vppd
* at the output), adds a .save of Vds and Vdsat of every OTA and CMFB device,
* and takes the tones of the last microsecond (one whole period) by product
* integrals, and the least Vds - Vdsat over the same period.

.include ../cells/jb_filter.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1u amplitude=0.4

Xdut inp inn outp outn mode t0 t1 t2 t3 vdda 0 jb_filter

* 1 MHz from 1.5 us, settled by 3.4 us
Vsig s 0 dc 0 SIN(0 {amplitude} 1meg 1.5u)
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5

.save v(outp) v(outn)
.tran 50p 4.5u 3.4u 50p

.control
run
let output = v(outp) - v(outn)
wrdata hd3-wave.txt output
.endc
.end
