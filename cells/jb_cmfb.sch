v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jb_cmfb.sch  Resistive sense and one-stage error amplifier} 100 -1000 0 0 0.6 0.6 {}
T {Currents are for wide mode at tt, 1.8 V, 27 C with a 20 uA reference; narrow mode halves them.} 100 -920 0 0 0.3 0.3 {}
T {RSA, RSB: about 60 kOhm; load each
output with under 2% of R_Q} 120 -770 0 0 0.25 0.25 {}
T {CSA, CSB: 55 fF; keep the sense
pole above 300 MHz} 120 -700 0 0 0.25 0.25 {}
T {MEP1, MEP2: mirror load, 1:1; balanced cmc
sits at vdd - Vsg, near the CM devices'
need at tt} 1000 -775 0 0 0.25 0.25 {}
T {CCMC: 2.6 pF, dominant CM pole;
with RZ, its zero; four 18 x 18
units (m = 4), as the kit's MIM
generator draws 30 um at most} 1160 -665 0 0 0.25 0.25 {}
T {ME1, ME2: 5 uA each, in weak
inversion; L = 1 for gain; cmc rises
when the sensed CM rises} 1160 -330 0 0 0.25 0.25 {}
T {RZ: about 3.3 kOhm in series with
CCMC, a zero at 18 MHz near the CM
loop's crossover (12-17 MHz with MCI's
second way): the drawn OTA2's CM phase
margin at ss 44 -> 76 deg, and the tail
keeps its slew for the start-up} 1300 -500 0 0 0.25 0.25 {}
T {MBC: reference diode, 20 uA} 120 -130 0 0 0.25 0.25 {}
T {MTC: tail, half of MBC: 10 uA, a
quarter of the first tail; with RZ it
keeps the phase margin that MCI's gain
took, and its slew charges CCMC in time
at power-up. ME1/ME2 stay in weak
inversion, so te keeps MTC saturated} 1160 -240 0 0 0.25 0.25 {}
N 100 -800 1500 -800 {lab=vdd}
N 100 0 1500 0 {lab=vss}
N 200 -600 300 -600 {lab=senp}
N 300 -600 300 -570 {lab=senp}
N 300 -600 480 -600 {lab=senp}
N 480 -600 480 -570 {lab=senp}
N 300 -510 300 -480 {lab=sm}
N 300 -480 300 -450 {lab=sm}
N 480 -510 480 -480 {lab=sm}
N 480 -480 480 -450 {lab=sm}
N 300 -480 480 -480 {lab=sm}
N 480 -480 580 -480 {lab=sm}
N 580 -480 620 -480 {lab=sm}
N 300 -390 300 -360 {lab=senn}
N 480 -390 480 -360 {lab=senn}
N 300 -360 480 -360 {lab=senn}
N 200 -360 300 -360 {lab=senn}
N 980 -480 1060 -480 {lab=vcm}
N 660 -480 720 -480 {lab=vss}
N 940 -480 880 -480 {lab=vss}
N 660 -450 660 -400 {lab=te}
N 940 -450 940 -400 {lab=te}
N 660 -400 800 -400 {lab=te}
N 800 -400 940 -400 {lab=te}
N 800 -400 800 -230 {lab=te}
N 800 -170 800 0 {lab=vss}
N 800 -200 800 -170 {lab=vss}
N 600 -170 600 0 {lab=vss}
N 600 -200 600 -170 {lab=vss}
N 640 -200 760 -200 {lab=ibc}
N 600 -230 600 -260 {lab=ibc}
N 600 -260 700 -260 {lab=ibc}
N 700 -260 700 -200 {lab=ibc}
N 520 -260 600 -260 {lab=ibc}
N 660 -800 660 -710 {lab=vdd}
N 660 -710 660 -680 {lab=vdd}
N 940 -800 940 -710 {lab=vdd}
N 940 -710 940 -680 {lab=vdd}
N 700 -680 900 -680 {lab=e1}
N 660 -650 660 -620 {lab=e1}
N 660 -620 780 -620 {lab=e1}
N 780 -620 780 -680 {lab=e1}
N 660 -620 660 -510 {lab=e1}
N 940 -650 940 -580 {lab=cmc}
N 940 -580 940 -510 {lab=cmc}
N 940 -580 1140 -580 {lab=cmc}
N 1140 -580 1220 -580 {lab=cmc}
N 1140 -520 1140 -490 {lab=cz}
N 1140 -430 1140 0 {lab=vss}
C {devices/ipin.sym} 200 -600 0 0 {name=p1 lab=senp}
C {devices/ipin.sym} 200 -360 0 0 {name=p2 lab=senn}
C {devices/ipin.sym} 1060 -480 2 0 {name=p3 lab=vcm}
C {devices/opin.sym} 1220 -580 0 0 {name=p4 lab=cmc}
C {devices/ipin.sym} 520 -260 0 0 {name=p5 lab=ibc}
C {devices/iopin.sym} 100 -800 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 100 0 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -540 0 0 {name=RSA L=64 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -540 0 0 {name=CSA W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -420 2 1 {name=RSB L=64 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -420 2 1 {name=CSB W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -480 0 0 {name=ME1 L=1 W=8 nf=2 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -480 0 1 {name=ME2 L=1 W=8 nf=2 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -680 0 1 {name=MEP1 L=1 W=4 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -680 0 0 {name=MEP2 L=1 W=4 nf=2 ad=0.58 pd=4.58 as=1.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 1 {name=MBC L=0.5 W=10 nf=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -200 0 0 {name=MTC L=0.5 W=5 nf=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -550 0 0 {name=CCMC W=18 L=18 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 -460 0 0 {name=RZ L=2.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -460 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -505 0 1 {name=l21 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -480 0 1 {name=l3 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l7 sig_type=std_logic lab=te}
C {devices/lab_pin.sym} 660 -560 0 0 {name=l8 sig_type=std_logic lab=e1}
