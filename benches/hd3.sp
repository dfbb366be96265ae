* jacbiquad hd3: third harmonic and headroom at 1 MHz, 0.8 Vpp differential out
* ------------------------------------------------------------------
* hd3.sp  Third harmonic and the OTAs' headroom over one period
* ------------------------------------------------------------------
* benches/jbsearch.py sets the trim code and the source amplitude (for 0.8 Vppd
* at the output), adds a .save of Vds and Vdsat of every OTA and CMFB device,
* runs the deck from an operating point found by a first run, and takes the
* tones of the last microsecond (one whole period) by product integrals, and
* the least Vds - Vdsat over the same period.

.include ../cells/jb_filter.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1u amplitude=0.4 step=500p
.param settled=1

* 1 MHz from the operating point at t = 0; the record's last microsecond
* starts 1 us later, over 40 time constants of the narrow mode's poles
Vsig s 0 dc 0 SIN(0 {amplitude} 1meg 0)
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5

Xdut inp inn outp outn mode t0 t1 t2 t3 vdda 0 jb_filter

.save v(outp) v(outn)
.tran {step} 2u 0.9u {step}

.control
run
let output = v(outp) - v(outn)
wrdata hd3-wave.txt output
.endc
.end
