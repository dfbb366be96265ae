* jacbiquad network: resistors and bank capacitance of the Tow-Thomas network
* ------------------------------------------------------------------
* network.sp  Admittances of the network alone, at 1 MHz
* ------------------------------------------------------------------
* Every port of jb_ttnet sits on its own source at VCM, so each AC current
* into a virtual-ground port is one element's admittance from the driven
* port: R_IN (inp to vg1n), R_Q and bank 1 (o1p to vg1n), R_2 (o1p to vg2n),
* R_3 (o2p to vg1p) and bank 2 (o2p to vg2n). Driving a virtual-ground port
* itself gives its whole capacitance, bank and the node's own. At 1 MHz a
* switch's R_on in series with its bit moves the capacitance read by
* (w R_on C)^2, under 0.1% even at 5.6 kOhm on the 0.8 pF bit, so it is the
* bank's own. benches/jbmodel.py runs it.

.include ../cells/jb_ttnet.spice

.param wide=1
.csparam vdd={vdd}
.csparam wide={wide}

Vsup vdda 0 dc {vdd}

* signal ports at VCM, each on its own source
Vinp  inp  0 dc {vdd/2} ac 0
Vinn  inn  0 dc {vdd/2} ac 0
Vvg1p vg1p 0 dc {vdd/2} ac 0
Vvg1n vg1n 0 dc {vdd/2} ac 0
Vo1p  o1p  0 dc {vdd/2} ac 0
Vo1n  o1n  0 dc {vdd/2} ac 0
Vvg2p vg2p 0 dc {vdd/2} ac 0
Vvg2n vg2n 0 dc {vdd/2} ac 0
Vo2p  o2p  0 dc {vdd/2} ac 0
Vo2n  o2n  0 dc {vdd/2} ac 0

* static CMOS pins, each driven through 1 kOhm as in the filter's fixture
Vmode modes 0 dc {wide*vdd}
Rmode modes mode 1k
Vt0 t0s 0 dc 0
Rt0 t0s t0 1k
Vt1 t1s 0 dc 0
Rt1 t1s t1 1k
Vt2 t2s 0 dc 0
Rt2 t2s t2 1k
Vt3 t3s 0 dc 0
Rt3 t3s t3 1k

Xnet inp inn vg1p vg1n o1p o1n vg2p vg2n o2p o2n mode t0 t1 t2 t3 vdda 0 jb_ttnet

.control
* Vectors live in the plot of their analysis, so each figure is printed at once.
op

* the resistors, at code 0
alter @vinp[acmag] = 1
ac lin 1 1meg 1meg
let r_in_ohm = 1 / real(i(vvg1n))
print r_in_ohm
alter @vinp[acmag] = 0
alter @vo2p[acmag] = 1
ac lin 1 1meg 1meg
let r_3_ohm = 1 / real(i(vvg1p))
print r_3_ohm
alter @vo2p[acmag] = 0
alter @vo1p[acmag] = 1
ac lin 1 1meg 1meg
let r_2_ohm = 1 / real(i(vvg2n))
print r_2_ohm

* bank 1 and R_Q from o1p, bank 2 from o2p: the fixed part, each bit, and all bits
foreach code 0 1 2 4 8 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  alter @vt0[dc] = bit0 * $&vdd
  alter @vt1[dc] = bit1 * $&vdd
  alter @vt2[dc] = bit2 * $&vdd
  alter @vt3[dc] = bit3 * $&vdd
  alter @vo2p[acmag] = 0
  alter @vo1p[acmag] = 1
  ac lin 1 1meg 1meg
  let r_q_ohm_code{$code} = 1 / real(i(vvg1n))
  let c1_f_code{$code} = imag(i(vvg1n)) / (2 * pi * 1e6)
  print r_q_ohm_code{$code} c1_f_code{$code}
  alter @vo1p[acmag] = 0
  alter @vo2p[acmag] = 1
  ac lin 1 1meg 1meg
  let c2_f_code{$code} = imag(i(vvg2n)) / (2 * pi * 1e6)
  print c2_f_code{$code}
  alter @vo2p[acmag] = 0
  alter @vvg1n[acmag] = 1
  ac lin 1 1meg 1meg
  let cvg1_f_code{$code} = -imag(i(vvg1n)) / (2 * pi * 1e6)
  print cvg1_f_code{$code}
  alter @vvg1n[acmag] = 0
  alter @vvg2n[acmag] = 1
  ac lin 1 1meg 1meg
  let cvg2_f_code{$code} = -imag(i(vvg2n)) / (2 * pi * 1e6)
  print cvg2_f_code{$code}
  alter @vvg2n[acmag] = 0
end
.endc
.end
