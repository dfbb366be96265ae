* a differential loop with known DM and CM gains, broken by the ota bench's probe
* ------------------------------------------------------------------
* tian_differential.sp  Known DM and CM loops for the loop-gain extraction
* ------------------------------------------------------------------
* DM: T(s) = 50 / ((1 + s/2pi 1MHz)(1 + s/2pi 30MHz)).
* CM: T(s) = 20 / ((1 + s/2pi 2MHz)(1 + s/2pi 10MHz)).
* Each path is a gain and two buffered RC poles, inverted onto both outputs;
* 1 kOhm out of each driver into 1 kOhm of load halves it. The probe sits
* between the drivers (ap an) and the loads (bp bn).

.include ../../benches/probe.spice
.param vi=0 ii=0 dm=1 pi=3.14159265358979

* differential and common-mode parts of the load side
Bdm dmi 0 v = v(bp) - v(bn)
Bcm cmi 0 v = (v(bp) + v(bn)) / 2

* DM path
E1d n1d 0 dmi 0 100
R1d n1d n2d 1k
C1d n2d 0 {1/(2*pi*1e6*1e3)}
E2d n3d 0 n2d 0 1
R2d n3d n4d 1k
C2d n4d 0 {1/(2*pi*30e6*1e3)}

* CM path
E1c n1c 0 cmi 0 40
R1c n1c n2c 1k
C1c n2c 0 {1/(2*pi*2e6*1e3)}
E2c n3c 0 n2c 0 1
R2c n3c n4c 1k
C2c n4c 0 {1/(2*pi*10e6*1e3)}

* drivers and loads
Bap aip 0 v = -v(n4d) / 2 - v(n4c)
Ban ain 0 v = v(n4d) / 2 - v(n4c)
Rop aip ap 1k
Ron ain an 1k
Rlp bp 0 1k
Rln bn 0 1k

Xprobe ap an bp bn tian_probe vi={vi} ii={ii} dm={dm}

.control
foreach dm 1 0
  alterparam dm = $dm
  alterparam vi = 1
  alterparam ii = 0
  reset
  ac dec 40 1k 1g
  let tv = -(v(ap) + (1 - 2 * $dm) * v(an)) / (v(bp) + (1 - 2 * $dm) * v(bn))
  wrdata tv-{$dm}.txt tv
  alterparam vi = 0
  alterparam ii = 1
  reset
  ac dec 40 1k 1g
  let id = i(v.xprobe.vtp) + (1 - 2 * $dm) * i(v.xprobe.vtn)
  let ti = id / (1 - id)
  wrdata ti-{$dm}.txt ti
end
.endc
.end
