* two unequal resistors into one capacitor, with ngspice's per-generator noise totals
* ------------------------------------------------------------------
* noise_budget.sp  Known answer for the noise budget
* ------------------------------------------------------------------
* ra from the source to out, rb from out to ground, 1 pF on out. Each resistor's share of the
* output noise power is the other's value over their sum, and the total is sqrt(kT/C) once the
* band holds the pole (212 MHz for 1 k and 3 k).

.param ra=1k rb=3k
V1 in 0 dc 0 ac 1
Ra in out {ra}
Rb out 0 {rb}
C1 out 0 1p
.control
noise v(out) v1 dec 50 1k 100g 1
setplot noise2
print all > noise-totals.txt
.endc
.end
