* a loop of known gain, broken by the probe of the ota bench
* ------------------------------------------------------------------
* tian_loop.sp  Two-pole loop for the loop-gain extraction
* ------------------------------------------------------------------
* T(s) = 50 / ((1 + s/2pi 1MHz)(1 + s/2pi 30MHz)): gain 100 through two
* buffered RC poles and an inversion, 1 kOhm out into 1 kOhm, broken at a-b.

.param vi=0 ii=0
E1 n1 0 b 0 100
R1 n1 n2 1k
C1 n2 0 {1/(2*3.14159265358979*1e6*1e3)}
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 {1/(2*3.14159265358979*30e6*1e3)}
E3 ai 0 n4 0 -1
Ro ai a 1k
Rl b 0 1k
Vt b a dc 0 ac {vi}
It 0 b dc 0 ac {ii}
.control
alterparam vi = 1
reset
ac dec 40 1k 1g
let tv = -v(a) / v(b)
wrdata tv.txt tv
alterparam vi = 0
alterparam ii = 1
reset
ac dec 40 1k 1g
let ti = i(vt) / (1 - i(vt))
wrdata ti.txt ti
.endc
.end
