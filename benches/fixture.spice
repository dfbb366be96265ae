* ------------------------------------------------------------------
* fixture.spice  Supply, source, pins and load around the filter
* ------------------------------------------------------------------
* Expects the parameters vdd, wide, trim, tramp and the signal nodes sigp
* sign (the signal's half on each side, from the deck) and drives the nets
* vdda, inp, inn, mode, t0..t3 of the device under test; loads outp, outn.
* Every source ramps from 0 V over tramp; a deck that sets settled=1 holds
* them at their final values from t = 0, so its transient starts from the
* operating point.

* trim code: a search deck sets trim itself; others take the middle code
.param code='trim < 0 ? 8 : trim'
.param bit0='floor(code/1) - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8) - 2*floor(code/16)'

* supply through 1 Ohm and 10 nH, ramped from 0 V
.param settled=0
Vsup vsup 0 dc {vdd} PWL(0 {settled*vdd} {tramp} {vdd})
Rsup vsup vsl 1
Lsup vsl vdda 10n

* source common mode follows the supply ramp to VDD/2
Vcm cms 0 dc {vdd/2} PWL(0 {settled*vdd/2} {tramp} {vdd/2})
Esp sp cms sigp 0 1
Esn sn cms sign 0 1
Rsp sp inp 50
Rsn sn inn 50

* static CMOS pins, each driven through 1 kOhm
Vmode modes 0 dc {wide*vdd} PWL(0 {settled*wide*vdd} {tramp} {wide*vdd})
Rmode modes mode 1k
Vt0 t0s 0 dc {bit0*vdd} PWL(0 {settled*bit0*vdd} {tramp} {bit0*vdd})
Rt0 t0s t0 1k
Vt1 t1s 0 dc {bit1*vdd} PWL(0 {settled*bit1*vdd} {tramp} {bit1*vdd})
Rt1 t1s t1 1k
Vt2 t2s 0 dc {bit2*vdd} PWL(0 {settled*bit2*vdd} {tramp} {bit2*vdd})
Rt2 t2s t2 1k
Vt3 t3s 0 dc {bit3*vdd} PWL(0 {settled*bit3*vdd} {tramp} {bit3*vdd})
Rt3 t3s t3 1k

* next stage: 1 pF a side
Cloadp outp 0 1p
Cloadn outn 0 1p
