v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jb_ota.sch  Feedforward OTA with mirror outputs} 200 -1520 0 0 0.6 0.6 {}
T {Currents are for wide mode at tt, 1.8 V, 27 C with 20 uA references; narrow mode halves all of them.} 200 -1420 0 0 0.3 0.3 {}
T {ML1A, ML1B: load, gate on the resistor
midpoint; 0.34 mA at gm 2.4 mS, a third
of gm1, so its noise is a quarter of the
pair's; wide for a low Vgs, so that x1a
leaves the second tail its room at slow,
cold, low R (MT2); no wider, since x1a
higher still lets the output CM ring on
after a release from VDD there} 200 -1215 0 0 0.25 0.25 {}
T {RL1A, RL1B: about 75 kOhm, differential
load; first-stage gain 32 dB with the
device ro} 200 -1110 0 0 0.25 0.25 {}
T {CFFA, CFFB: 0.61 pF (17.5 um; the drawn
plates add 37 fF of fringe) across each
load resistor; steadies the load's CM
loop and adds to C01} 200 -980 0 0 0.25 0.25 {}
T {C01A, C01B: C01 as two 1.4 pF halves
(two 18.4 um units each, one instance
with MF = 2), mirrored so each side gets one
bottom plate; zero gm1*gm2/(gm3*C01)
near the UGF. R01A, R01B: 0.4 kOhm in
series with each half, a second zero at
1/(R01*C01), about 0.29 GHz: above it the
first stage is resistive, so the main path
keeps its phase where the slow PMOS mirror
pole bites (fs, hot): pm_dm 52.8 deg at
fs_hot on the drawn block} 200 -650 0 0 0.25 0.25 {}
T {M1A, M1B: 0.34 mA at gm/Id 21 (7.1 mS),
L 0.26 and wide for gm per current: the
filter's largest OTA noise, 10% of it at
ss_hot; 64 um^2 keeps flicker out of band} 200 -450 0 0 0.25 0.25 {}
T {MB1: reference diode, 20 uA} 200 -120 0 0 0.25 0.25 {}
T {MT1: first tail, 36 x MB1: 0.67 mA,
2.5 times the former tail for noise; the
output stage at 0.8 of its former
currents pays for it} 1040 -190 0 0 0.25 0.25 {}
T {MLS: 3 uA through the load resistors
lifts the first-stage CM 0.11 V
(M2 tail room at ss); no more, since
the lift grows hot and takes the loads'
room at fs, 100 C, 1.62 V} 1240 -830 0 0 0.25 0.25 {}
T {MUPA, MUPB: pull-up, ratio 3.75:
0.66 mA; sized with MDN so that the
pull-up needs about 0.15 mA of MCI at ss
(the CM loop's range both ways); wide
for its Vds at fs, 100 C, 1.62 V} 1660 -1060 0 0 0.25 0.25 {}
T {MP2A, MP2B: mirror diodes,
0.16 mA; wide for M2 room
at ff} 2180 -1060 0 0 0.25 0.25 {}
T {M2A, M2B: 0.16 mA,
gm 2.2 mS; wide for
low Vgs at ss} 2180 -700 0 0 0.25 0.25 {}
T {MB2: reference diode, 20 uA} 1700 -190 0 0 0.25 0.25 {}
T {MT2: second tail, 31 x MB2
(18 fingers of 17.31 um): 0.6 mA,
of which MCI gives about half, the
CM loop's range to pull the outputs up} 2440 -190 0 0 0.25 0.25 {}
T {MB3: reference diode, 20 uA} 2800 -1190 0 0 0.25 0.25 {}
T {MT3: feedforward tail, 17.6 x MB3
(22 fingers of 16 um): 0.34 mA; L = 1
for its ro (CM loop at ss)} 3560 -1230 0 0 0.25 0.25 {}
T {RW: about 20 kOhm; n-well 0.10 V below
the pair's source (0.16 V at ff, 100 C,
drawn block; the junction stays off: at
most 0.2 V)} 3700 -990 0 0 0.25 0.25 {}
T {M3A, M3B: 0.17 mA, gm 2.0 mS (gm/Id
11.7); n-well 0.10 V below its source} 2800 -930 0 0 0.25 0.25 {}
T {MW: 4 uA well sink; I*R
tracks with the constant-gm
bias} 3270 -560 0 0 0.25 0.25 {}
T {MN3A, MN3B: lvt mirror diodes,
0.17 mA; lvt and wide so M3
keeps its Vds at ff, 1.62 V} 3280 -330 0 0 0.25 0.25 {}
T {MDNA, MDNB: pull-down, lvt,
64.02/17.92 at L 0.35: 0.64 mA;
3.6 x gm3 with the main path sets
the UGF; L 0.35 for matching.
The lvt diode sits at lower Vds} 2700 -200 0 0 0.25 0.25 {}
T {MCMA, MCMB: the CM loop's pull-down,
about 20 uA at tt. With the outputs held
at VDD, cmc rails high: MCI then takes the
whole second tail, the pull-ups stop and
MCM pulls down (no latch at vdd)} 4800 -420 0 0 0.25 0.25 {}
N 200 -1300 5600 -1300 {lab=vdd}
N 200 0 5600 0 {lab=vss}
N 640 -1300 640 -1210 {lab=vdd}
N 640 -1210 640 -1180 {lab=vdd}
N 1160 -1300 1160 -1210 {lab=vdd}
N 1160 -1210 1160 -1180 {lab=vdd}
N 680 -1180 1120 -1180 {lab=xm}
N 900 -1180 900 -1080 {lab=xm}
N 800 -1080 900 -1080 {lab=xm}
N 900 -1080 1000 -1080 {lab=xm}
N 900 -1080 900 -940 {lab=xm}
N 800 -940 900 -940 {lab=xm}
N 900 -940 1000 -940 {lab=xm}
N 900 -940 900 -870 {lab=xm}
N 900 -870 900 -830 {lab=xm}
N 900 -800 900 -770 {lab=vss}
N 640 -1150 640 -1080 {lab=x1a}
N 640 -1080 740 -1080 {lab=x1a}
N 640 -1080 640 -940 {lab=x1a}
N 640 -940 740 -940 {lab=x1a}
N 640 -940 640 -660 {lab=x1a}
N 640 -660 770 -660 {lab=x1a}
N 830 -660 900 -660 {lab=c01a}
N 900 -660 970 -660 {lab=c01a}
N 640 -660 640 -520 {lab=x1a}
N 640 -520 770 -520 {lab=x1a}
N 830 -520 900 -520 {lab=c01b}
N 900 -520 970 -520 {lab=c01b}
N 640 -520 640 -470 {lab=x1a}
N 640 -470 640 -390 {lab=x1a}
N 1160 -1150 1160 -1080 {lab=x1b}
N 1060 -1080 1160 -1080 {lab=x1b}
N 1160 -1080 1160 -940 {lab=x1b}
N 1060 -940 1160 -940 {lab=x1b}
N 1160 -940 1160 -660 {lab=x1b}
N 1030 -660 1160 -660 {lab=x1b}
N 1160 -660 1160 -520 {lab=x1b}
N 1030 -520 1160 -520 {lab=x1b}
N 1160 -520 1160 -470 {lab=x1b}
N 1160 -470 1160 -390 {lab=x1b}
N 520 -360 600 -360 {lab=inp}
N 1200 -360 1280 -360 {lab=inn}
N 640 -360 820 -360 {lab=vss}
N 1160 -360 980 -360 {lab=vss}
N 640 -330 640 -290 {lab=t1}
N 1160 -330 1160 -290 {lab=t1}
N 640 -290 900 -290 {lab=t1}
N 900 -290 1160 -290 {lab=t1}
N 900 -290 900 -200 {lab=t1}
N 900 -140 900 0 {lab=vss}
N 900 -170 900 -140 {lab=vss}
N 540 -140 540 0 {lab=vss}
N 540 -170 540 -140 {lab=vss}
N 580 -170 860 -170 {lab=ib1}
N 540 -200 540 -230 {lab=ib1}
N 540 -230 650 -230 {lab=ib1}
N 650 -230 650 -170 {lab=ib1}
N 460 -230 540 -230 {lab=ib1}
N 1940 -1300 1940 -1210 {lab=vdd}
N 1940 -1210 1940 -1180 {lab=vdd}
N 2160 -1300 2160 -1210 {lab=vdd}
N 2160 -1210 2160 -1180 {lab=vdd}
N 2440 -1300 2440 -1210 {lab=vdd}
N 2440 -1210 2440 -1180 {lab=vdd}
N 2660 -1300 2660 -1210 {lab=vdd}
N 2660 -1210 2660 -1180 {lab=vdd}
N 1980 -1180 2120 -1180 {lab=d2a}
N 2160 -1150 2160 -1120 {lab=d2a}
N 2160 -1120 2050 -1120 {lab=d2a}
N 2050 -1120 2050 -1180 {lab=d2a}
N 2160 -1120 2160 -510 {lab=d2a}
N 2480 -1180 2620 -1180 {lab=d2b}
N 2440 -1150 2440 -1120 {lab=d2b}
N 2440 -1120 2550 -1120 {lab=d2b}
N 2550 -1120 2550 -1180 {lab=d2b}
N 2440 -1120 2440 -510 {lab=d2b}
N 1940 -1150 1940 -1080 {lab=oxp}
N 2660 -1150 2660 -1080 {lab=oxn}
N 2060 -480 2120 -480 {lab=x1b}
N 2480 -480 2540 -480 {lab=x1a}
N 2160 -480 2220 -480 {lab=vss}
N 2440 -480 2380 -480 {lab=vss}
N 2160 -450 2160 -400 {lab=t2}
N 2440 -450 2440 -400 {lab=t2}
N 2160 -400 2300 -400 {lab=t2}
N 2300 -400 2440 -400 {lab=t2}
N 2300 -400 2300 -230 {lab=t2}
N 2300 -170 2300 0 {lab=vss}
N 2300 -200 2300 -170 {lab=vss}
N 2080 -170 2080 0 {lab=vss}
N 2080 -200 2080 -170 {lab=vss}
N 2120 -200 2260 -200 {lab=ib2}
N 2080 -230 2080 -260 {lab=ib2}
N 2080 -260 2190 -260 {lab=ib2}
N 2190 -260 2190 -200 {lab=ib2}
N 2000 -260 2080 -260 {lab=ib2}
N 3180 -1300 3180 -1210 {lab=vdd}
N 3180 -1210 3180 -1180 {lab=vdd}
N 3400 -1300 3400 -1210 {lab=vdd}
N 3400 -1210 3400 -1180 {lab=vdd}
N 3220 -1180 3360 -1180 {lab=ib3}
N 3180 -1150 3180 -1120 {lab=ib3}
N 3180 -1120 3290 -1120 {lab=ib3}
N 3290 -1120 3290 -1180 {lab=ib3}
N 3100 -1120 3180 -1120 {lab=ib3}
N 3400 -1150 3400 -1000 {lab=t3}
N 3260 -1000 3400 -1000 {lab=t3}
N 3400 -1000 3540 -1000 {lab=t3}
N 3400 -1000 3400 -970 {lab=t3}
N 3260 -1000 3260 -890 {lab=t3}
N 3540 -1000 3540 -890 {lab=t3}
N 3400 -910 3400 -860 {lab=nw}
N 3260 -860 3400 -860 {lab=nw}
N 3400 -860 3540 -860 {lab=nw}
N 3400 -860 3400 -720 {lab=nw}
N 3400 -720 3400 -690 {lab=nw}
N 3400 -660 3400 -630 {lab=vss}
N 3400 -630 3400 -600 {lab=vss}
N 3160 -860 3220 -860 {lab=inp}
N 3580 -860 3640 -860 {lab=inn}
N 3260 -830 3260 -260 {lab=d3a}
N 3260 -260 3260 -230 {lab=d3a}
N 3260 -260 3150 -260 {lab=d3a}
N 3150 -260 3150 -200 {lab=d3a}
N 3080 -200 3220 -200 {lab=d3a}
N 3540 -830 3540 -260 {lab=d3b}
N 3540 -260 3540 -230 {lab=d3b}
N 3540 -260 3650 -260 {lab=d3b}
N 3650 -260 3650 -200 {lab=d3b}
N 3580 -200 3720 -200 {lab=d3b}
N 3040 -170 3040 0 {lab=vss}
N 3040 -200 3040 -170 {lab=vss}
N 3260 -170 3260 0 {lab=vss}
N 3260 -200 3260 -170 {lab=vss}
N 3540 -170 3540 0 {lab=vss}
N 3540 -200 3540 -170 {lab=vss}
N 3760 -170 3760 0 {lab=vss}
N 3760 -200 3760 -170 {lab=vss}
N 3040 -230 3040 -300 {lab=oxp}
N 3760 -230 3760 -300 {lab=oxn}
N 4200 -170 4200 0 {lab=vss}
N 4200 -200 4200 -170 {lab=vss}
N 4400 -170 4400 0 {lab=vss}
N 4400 -200 4400 -170 {lab=vss}
N 4240 -200 4360 -200 {lab=cmc}
N 4300 -200 4300 -120 {lab=cmc}
N 4200 -230 4200 -380 {lab=oxp}
N 4200 -380 4200 -520 {lab=oxp}
N 4200 -520 4620 -520 {lab=oxp}
N 4400 -230 4400 -380 {lab=oxn}
N 4400 -380 4400 -440 {lab=oxn}
N 4400 -440 4620 -440 {lab=oxn}
C {devices/ipin.sym} 520 -360 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1280 -360 2 0 {name=p2 lab=inn}
C {devices/opin.sym} 4620 -520 0 0 {name=p3 lab=oxp}
C {devices/opin.sym} 4620 -440 0 0 {name=p4 lab=oxn}
C {devices/ipin.sym} 4300 -120 3 0 {name=p5 lab=cmc}
C {devices/ipin.sym} 460 -230 0 0 {name=p6 lab=ib1}
C {devices/ipin.sym} 2000 -260 0 0 {name=p7 lab=ib2}
C {devices/ipin.sym} 3100 -1120 0 0 {name=p8 lab=ib3}
C {devices/iopin.sym} 200 -1300 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 200 0 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -1180 0 1 {name=ML1A L=1 W=184 nf=16 ad=26.68 pd=188.64 as=30.015 ps=212.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -1180 0 0 {name=ML1B L=1 W=184 nf=16 ad=26.68 pd=188.64 as=30.015 ps=212.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 770 -1080 3 0 {name=RL1A L=80 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1030 -1080 1 1 {name=RL1B L=80 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 -940 3 0 {name=CFFA W=17.5 L=17.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1030 -940 1 1 {name=CFFB W=17.5 L=17.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -660 3 0 {name=C01A W=18.4 L=18.4 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 -660 3 0 {name=R01A L=2.3 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 -520 3 0 {name=R01B L=2.3 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -520 1 0 {name=C01B W=18.4 L=18.4 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -800 0 0 {name=MLS L=0.5 W=1.5 nf=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -360 0 0 {name=M1A L=0.26 W=256 nf=16 ad=37.12 pd=260.64 as=41.76 ps=293.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -360 0 1 {name=M1B L=0.26 W=256 nf=16 ad=37.12 pd=260.64 as=41.76 ps=293.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -170 0 1 {name=MB1 L=0.5 W=10 nf=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -170 0 0 {name=MT1 L=0.5 W=360 nf=16 ad=52.2 pd=364.64 as=58.725 ps=410.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -1180 0 1 {name=MUPA L=0.35 W=60 nf=6 ad=8.7 pd=61.74 as=11.6 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -1180 0 0 {name=MP2A L=0.35 W=16 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -1180 0 1 {name=MP2B L=0.35 W=16 nf=2 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -1180 0 0 {name=MUPB L=0.35 W=60 nf=6 ad=8.7 pd=61.74 as=11.6 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 -480 0 0 {name=M2A L=0.35 W=24 nf=6 ad=3.48 pd=25.74 as=4.64 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 -480 0 1 {name=M2B L=0.35 W=24 nf=6 ad=3.48 pd=25.74 as=4.64 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 1 {name=MB2 L=0.5 W=10 nf=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -200 0 0 {name=MT2 L=0.5 W=311.58 nf=18 ad=45.1791 pd=316.8 as=50.199 ps=352 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -1180 0 1 {name=MB3 L=1 W=20 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3380 -1180 0 0 {name=MT3 L=1 W=352 nf=22 ad=51.04 pd=358.38 as=55.68 ps=390.96 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 -940 0 0 {name=RW L=20 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 -860 0 0 {name=M3A L=0.35 W=160 nf=16 ad=23.2 pd=164.64 as=26.1 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 -860 0 1 {name=M3B L=0.35 W=160 nf=16 ad=23.2 pd=164.64 as=26.1 ps=185.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -660 0 0 {name=MW L=0.5 W=2.5 nf=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 -200 0 1 {name=MDNA L=0.35 W=64.02 nf=6 ad=9.2829 pd=65.76 as=12.3772 ps=87.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 -200 0 0 {name=MN3A L=0.35 W=17.92 nf=2 ad=2.5984 pd=18.5 as=5.1968 ps=37 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3560 -200 0 1 {name=MN3B L=0.35 W=17.92 nf=2 ad=2.5984 pd=18.5 as=5.1968 ps=37 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 -200 0 0 {name=MDNB L=0.35 W=64.02 nf=6 ad=9.2829 pd=65.76 as=12.3772 ps=87.68 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4220 -200 0 1 {name=MCMA L=0.5 W=1 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -200 0 0 {name=MCMB L=0.5 W=1 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l1 sig_type=std_logic lab=x1a}
C {devices/lab_pin.sym} 1160 -600 0 1 {name=l2 sig_type=std_logic lab=x1b}
C {devices/lab_pin.sym} 900 -1130 0 1 {name=l3 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 860 -800 0 0 {name=l5 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 900 -770 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -1060 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1030 -1060 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l13 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1940 -1080 0 0 {name=l14 sig_type=std_logic lab=oxp}
C {devices/lab_pin.sym} 2660 -1080 0 1 {name=l15 sig_type=std_logic lab=oxn}
C {devices/lab_pin.sym} 2160 -800 0 1 {name=l16 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 2440 -800 0 0 {name=l17 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 2060 -480 0 0 {name=l18 sig_type=std_logic lab=x1b}
C {devices/lab_pin.sym} 2540 -480 0 1 {name=l19 sig_type=std_logic lab=x1a}
C {devices/lab_pin.sym} 2220 -480 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -480 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -320 0 1 {name=l22 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 3400 -1060 0 1 {name=l23 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 3380 -940 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3400 -790 0 1 {name=l25 sig_type=std_logic lab=nw}
C {devices/lab_pin.sym} 3360 -660 0 0 {name=l26 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 3400 -600 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3160 -860 0 0 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 3640 -860 0 1 {name=l30 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3260 -380 0 1 {name=l31 sig_type=std_logic lab=d3a}
C {devices/lab_pin.sym} 3540 -380 0 0 {name=l32 sig_type=std_logic lab=d3b}
C {devices/lab_pin.sym} 3040 -300 0 0 {name=l33 sig_type=std_logic lab=oxp}
C {devices/lab_pin.sym} 3760 -300 0 1 {name=l34 sig_type=std_logic lab=oxn}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -200 0 0 {name=MCC L=1 W=2 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4740 -1180 0 1 {name=MCD L=0.5 W=2 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4920 -1180 0 0 {name=MCI L=0.5 W=16 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4640 -200 0 0 {name=l40 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 4940 -1000 0 1 {name=l41 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 4840 -1100 0 1 {name=l42 sig_type=std_logic lab=cd}
C {devices/lab_pin.sym} 900 -660 3 0 {name=l43 sig_type=std_logic lab=c01a}
C {devices/lab_pin.sym} 900 -520 1 0 {name=l44 sig_type=std_logic lab=c01b}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -500 0 1 {name=l46 sig_type=std_logic lab=vss}
N 4720 -170 4720 0 {lab=vss}
N 4720 -200 4720 -170 {lab=vss}
N 4640 -200 4680 -200 {lab=cmc}
N 4720 -1300 4720 -1210 {lab=vdd}
N 4720 -1210 4720 -1180 {lab=vdd}
N 4720 -1150 4720 -1100 {lab=cd}
N 4720 -1100 4720 -230 {lab=cd}
N 4760 -1180 4840 -1180 {lab=cd}
N 4840 -1180 4900 -1180 {lab=cd}
N 4840 -1180 4840 -1100 {lab=cd}
N 4840 -1100 4720 -1100 {lab=cd}
N 4940 -1300 4940 -1210 {lab=vdd}
N 4940 -1210 4940 -1180 {lab=vdd}
N 4940 -1150 4940 -1000 {lab=t2}
T {MCC, MCD, MCI: the CM loop's second
way. cmc also sets MCC's current, and
MCI, 8 x MCD, puts it into the second
tail node t2: what MCI gives, the second
pair no longer takes, so the pull-ups
fall as cmc rises and rise as it falls.
About 0.15 mA into t2 at ss (0.25 at tt);
the pull-ups run that far over what the
pair alone would give, so the loop can
still pull each output up by 0.24 mA at
ss (otacm deck, drawn block; 6.1 sigma
of its mismatch over 200 samples). Gate at
cmc like MCM: cmc keeps one level at
every corner. MCC L 1 and W 2 for the
CM loop's phase margin} 4980 -900 0 0 0.25 0.25 {}
