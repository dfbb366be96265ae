* jacbiquad noise: differential output noise at one trim code
* ------------------------------------------------------------------
* noise.sp  Output noise of the whole filter, 1 kHz to 20 MHz
* ------------------------------------------------------------------
* benches/jbsearch.py sets the trim code (the corner's best, from trim.sp) and
* runs this deck from an operating point that a first run found.

.include ../cells/jb_filter.spice
.include fixture.spice

.param wide=1 trim=8 tramp=1u

Xdut inp inn outp outn mode t0 t1 t2 t3 vdda 0 jb_filter

* the source, quiet but for its 50 Ohm a side
Vsig s 0 dc 0 ac 1
Ehp sigp 0 s 0 0.5
Ehn sign 0 s 0 -0.5

.control
* The noise analysis finds its operating point again from the first run's
* nodeset; at slow transistors with low R and C, -20 C, Newton's method gets
* there only with a 10 GOhm shunt on every node (negligible beside 3.3 kOhm).
option rshunt=1e10
* the last argument, one point a summary, gives each generator's integrated total
noise v(outp, outn) vsig dec 50 1k 20meg 1
setplot noise1
wrdata noise-density.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total * 1e6
print noise_uvrms
print all > noise-totals.txt
.endc
.end
