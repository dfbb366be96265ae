v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jb_rcrep.sch  Replica of one integrator's R and C for the tuning loop} 40 -1720 0 0 0.6 0.6 {}
T {While chg is high, vc charges from vdd through R_T = 2R; rst (high) holds it at vss. One period after rst falls the comparator reads vc against vth.} 40 -1660 0 0 0.3 0.3 {}
T {C_T = C_F + trial units: C_F is 1.6 units short of a filter bank's fixed part, half an LSB so that the loop's largest code below target is the nearest, and the rest so that C_T follows the OTAs' lift.} 40 -1630 0 0 0.3 0.3 {}
T {Safe bias: an off bit's plate b_k is shorted to vc, an on bit's to vss, and every well sits on vdd or vss, so no junction is forward biased.} 40 -1600 0 0 0.3 0.3 {}
T {Each bit uses the filter bank's own MIM unit (6.92 x 6.92 um); the bottom plates (metal3) sit on vc, so their parasitic is fixed.} 40 -1570 0 0 0.3 0.3 {}
T {Idle (chg low): each pfet that then holds vdd across it is hvt, as the comparator's are: a 0.15 um svt pfet leaks about 0.1 uA/um at ff, 100 C.} 40 -1540 0 0 0.3 0.3 {}
C {devices/opin.sym} 4500 -900 0 0 {name=p1 lab=vc}
C {devices/opin.sym} 5100 -1150 0 0 {name=p2 lab=vth}
C {devices/ipin.sym} 40 -1000 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} 120 -1200 0 0 {name=p4 lab=chg}
C {devices/ipin.sym} 4860 -500 0 0 {name=p5 lab=mode}
C {devices/ipin.sym} 1160 -1250 0 0 {name=p6 lab=trial0}
C {devices/ipin.sym} 1860 -1250 0 0 {name=p7 lab=trial1}
C {devices/ipin.sym} 2560 -1250 0 0 {name=p8 lab=trial2}
C {devices/ipin.sym} 3260 -1250 0 0 {name=p9 lab=trial3}
C {devices/iopin.sym} 40 -1400 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 0 0 1 {name=p11 lab=vss}

N 40 -1400 480 -1400 {lab=vdd}
N 480 -1400 4700 -1400 {lab=vdd}
N 4700 -1400 5200 -1400 {lab=vdd}
N 40 0 4700 0 {lab=vss}
N 4700 0 5200 0 {lab=vss}

T {MPIC, MNIC  4/0.15 and 2/0.15: inverter for} 160 -1520 0 0 0.25 0.25 {}
T {MPCHG's 72 um gate (a few ns; chg is slow)} 160 -1496 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 260 -1300 0 0 {name=MPIC L=0.15 W=4 nf=1 body=vdd ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 -1200 0 0 {name=MNIC L=0.15 W=2 nf=1 body=vss ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 -1330 280 -1400 {lab=vdd}
N 280 -1270 280 -1250 {lab=chgb}
N 280 -1250 280 -1230 {lab=chgb}
C {devices/lab_wire.sym} 280 -1250 0 0 {name=l1 sig_type=std_logic lab=chgb}
C {devices/lab_pin.sym} 280 -1170 0 0 {name=l2 sig_type=std_logic lab=vss}
N 120 -1200 200 -1200 {lab=chg}
N 200 -1300 200 -1200 {lab=chg}
N 200 -1300 240 -1300 {lab=chg}
N 200 -1200 240 -1200 {lab=chg}

T {MPCHG  72/0.15 hvt, 8 fingers: 47 to 69 Ohm over the corners (under 1% of R_T)} 520 -1520 0 0 0.25 0.25 {}
T {XRT1, XRT2  two of the network's R units (27.98 um): R_T = 2R} 520 -1496 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 460 -1300 0 0 {name=MPCHG L=0.15 W=72 nf=8 body=vdd ad=10.44 pd=74.32 as=13.05 ps=92.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 480 -1330 480 -1400 {lab=vdd}
C {devices/lab_pin.sym} 440 -1300 0 0 {name=l3 sig_type=std_logic lab=chgb}
N 480 -1270 480 -1230 {lab=vtop}
C {devices/lab_wire.sym} 480 -1250 0 1 {name=l4 sig_type=std_logic lab=vtop}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -1200 0 0 {name=RT1 L=27.98 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {devices/lab_pin.sym} 460 -1200 0 0 {name=l5 sig_type=std_logic lab=vss}
N 480 -1170 480 -1130 {lab=rtm}
C {devices/lab_wire.sym} 480 -1150 0 1 {name=l6 sig_type=std_logic lab=rtm}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -1100 0 0 {name=RT2 L=27.98 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {devices/lab_pin.sym} 460 -1100 0 0 {name=l7 sig_type=std_logic lab=vss}
N 480 -1070 480 -900 {lab=vc}

N 480 -900 620 -900 {lab=vc}
N 620 -900 760 -900 {lab=vc}
N 760 -900 880 -900 {lab=vc}
N 880 -900 1000 -900 {lab=vc}
N 1000 -900 1200 -900 {lab=vc}
N 1200 -900 1580 -900 {lab=vc}
N 1580 -900 1740 -900 {lab=vc}
N 1740 -900 1820 -900 {lab=vc}
N 1820 -900 1900 -900 {lab=vc}
N 1900 -900 1960 -900 {lab=vc}
N 1960 -900 2280 -900 {lab=vc}
N 2280 -900 2440 -900 {lab=vc}
N 2440 -900 2520 -900 {lab=vc}
N 2520 -900 2600 -900 {lab=vc}
N 2600 -900 2660 -900 {lab=vc}
N 2660 -900 2720 -900 {lab=vc}
N 2720 -900 2780 -900 {lab=vc}
N 2780 -900 2980 -900 {lab=vc}
N 2980 -900 3140 -900 {lab=vc}
N 3140 -900 3220 -900 {lab=vc}
N 3220 -900 3300 -900 {lab=vc}
N 3300 -900 3360 -900 {lab=vc}
N 3360 -900 3420 -900 {lab=vc}
N 3420 -900 3480 -900 {lab=vc}
N 3480 -900 3540 -900 {lab=vc}
N 3540 -900 3600 -900 {lab=vc}
N 3600 -900 3660 -900 {lab=vc}
N 3660 -900 3720 -900 {lab=vc}
N 3720 -900 4160 -900 {lab=vc}
N 4160 -900 4320 -900 {lab=vc}
N 4320 -900 4400 -900 {lab=vc}
N 4400 -900 4500 -900 {lab=vc}

T {MNRST  20/0.15, 4 fingers: about 40 Ohm, so vc rests 0.6% of} 160 -700 0 0 0.25 0.25 {}
T {the step above vss (a fixed ratio); 0.1 ns against the half} 160 -676 0 0 0.25 0.25 {}
T {period of reset; small, so its charge moves vc by about 5 mV} 160 -652 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -800 0 0 {name=MNRST L=0.15 W=20 nf=4 body=vss ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 -830 620 -900 {lab=vc}
N 400 -800 580 -800 {lab=rstg}
C {devices/lab_wire.sym} 500 -800 0 0 {name=l100 sig_type=std_logic lab=rstg}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l8 sig_type=std_logic lab=vss}

T {CF1, CF2  18.51 um a side: with the bottom plates, switch} 160 -560 0 0 0.25 0.25 {}
T {junctions, wire and the comparator's input, C_F is 1.75 pF at tt,} 160 -536 0 0 0.25 0.25 {}
T {so C_T / C_bank rises from 0.94 (code 0) to 0.97 (code 15) as the OTAs'} 160 -512 0 0 0.25 0.25 {}
T {lift falls with R and C (failures, T13, T14); top plates on vc} 160 -488 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -840 0 0 {name=CF1 W=18.51 L=18.51 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 760 -870 760 -900 {lab=vc}
C {devices/lab_pin.sym} 760 -810 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -840 0 0 {name=CF2 W=18.51 L=18.51 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 880 -870 880 -900 {lab=vc}
C {devices/lab_pin.sym} 880 -810 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 -840 0 0 {name=CWVC m=1 value=10f}
N 1000 -870 1000 -900 {lab=vc}
C {devices/lab_pin.sym} 1000 -810 0 0 {name=l11 sig_type=std_logic lab=vss}
T {CWVC  vc, 100 um of route at 0.1 fF/um, estimated} 160 -440 0 0 0.25 0.25 {}

T {Bit k (0..3): MIk, MNIk  1/0.15 and 0.42/0.15, minimum inverter.} 1160 -1520 0 0 0.25 0.25 {}
T {MNk  1.25 um a finger and 2^k fingers: R_on x C the same in every bit, about 10 ps at ss (0.06% of tau)} 1160 -1496 0 0 0.25 0.25 {}
T {MNSk, MPSk  0.42/0.15 and 0.84/0.15: short an off bit's plate to vc; they carry only its junctions' charge} 1160 -1472 0 0 0.25 0.25 {}
T {CPk  bottom plates of the 2^k units on vc, 2 fF a unit, estimated as in the filter bank} 1160 -1448 0 0 0.25 0.25 {}
T {MNRk  as MNk, gated by rstf: holds b_k at vss through every reset, so a bit cleared as vc resets never floats below vss} 1160 -1424 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1260 -1300 0 0 {name=MI0 L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -1200 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1330 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -1170 0 0 {name=l13 sig_type=std_logic lab=vss}
N 1160 -1250 1240 -1250 {lab=trial0}
N 1240 -1300 1240 -1250 {lab=trial0}
N 1240 -1250 1240 -1200 {lab=trial0}
N 1280 -1270 1280 -1250 {lab=trb0}
N 1280 -1250 1280 -1230 {lab=trb0}
C {devices/lab_wire.sym} 1280 -1250 0 0 {name=l14 sig_type=std_logic lab=trb0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -840 2 0 {name=C0_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1200 -870 1200 -900 {lab=vc}
C {devices/lab_pin.sym} 1200 -810 0 0 {name=l15 sig_type=std_logic lab=b0}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -600 0 0 {name=MN0 L=0.15 W=1.25 nf=1 body=vss ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l16 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l17 sig_type=std_logic lab=trial0}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 -1000 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -1030 0 0 {name=l19 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1540 -1000 0 0 {name=l20 sig_type=std_logic lab=trb0}
N 1580 -970 1580 -900 {lab=vc}
C {sky130_fd_pr/pfet3_01v8.sym} 1720 -1000 0 0 {name=MPS0 L=0.15 W=0.84 nf=1 body=vdd ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -1030 0 0 {name=l21 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1700 -1000 0 0 {name=l22 sig_type=std_logic lab=trial0}
N 1740 -970 1740 -900 {lab=vc}
C {devices/capa.sym} 1820 -840 0 0 {name=CP0 m=1 value=2f}
N 1820 -870 1820 -900 {lab=vc}
C {devices/lab_pin.sym} 1820 -810 0 0 {name=l23 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1960 -1300 0 0 {name=MI1 L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 -1200 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -1330 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -1170 0 0 {name=l25 sig_type=std_logic lab=vss}
N 1860 -1250 1940 -1250 {lab=trial1}
N 1940 -1300 1940 -1250 {lab=trial1}
N 1940 -1250 1940 -1200 {lab=trial1}
N 1980 -1270 1980 -1250 {lab=trb1}
N 1980 -1250 1980 -1230 {lab=trb1}
C {devices/lab_wire.sym} 1980 -1250 0 0 {name=l26 sig_type=std_logic lab=trb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -840 2 0 {name=C1_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1900 -870 1900 -900 {lab=vc}
C {devices/lab_pin.sym} 1900 -810 0 0 {name=l27 sig_type=std_logic lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -840 2 0 {name=C1_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1960 -870 1960 -900 {lab=vc}
C {devices/lab_pin.sym} 1960 -810 0 0 {name=l28 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -600 0 0 {name=MN1 L=0.15 W=2.5 nf=2 body=vss ad=0.3625 pd=3.08 as=0.725 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l29 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l30 sig_type=std_logic lab=trial1}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 -1000 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -1030 0 0 {name=l32 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2240 -1000 0 0 {name=l33 sig_type=std_logic lab=trb1}
N 2280 -970 2280 -900 {lab=vc}
C {sky130_fd_pr/pfet3_01v8.sym} 2420 -1000 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 body=vdd ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -1030 0 0 {name=l34 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2400 -1000 0 0 {name=l35 sig_type=std_logic lab=trial1}
N 2440 -970 2440 -900 {lab=vc}
C {devices/capa.sym} 2520 -840 0 0 {name=CP1 m=1 value=4f}
N 2520 -870 2520 -900 {lab=vc}
C {devices/lab_pin.sym} 2520 -810 0 0 {name=l36 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2660 -1300 0 0 {name=MI2 L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2660 -1200 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -1330 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -1170 0 0 {name=l38 sig_type=std_logic lab=vss}
N 2560 -1250 2640 -1250 {lab=trial2}
N 2640 -1300 2640 -1250 {lab=trial2}
N 2640 -1250 2640 -1200 {lab=trial2}
N 2680 -1270 2680 -1250 {lab=trb2}
N 2680 -1250 2680 -1230 {lab=trb2}
C {devices/lab_wire.sym} 2680 -1250 0 0 {name=l39 sig_type=std_logic lab=trb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -840 2 0 {name=C2_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2600 -870 2600 -900 {lab=vc}
C {devices/lab_pin.sym} 2600 -810 0 0 {name=l40 sig_type=std_logic lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 -840 2 0 {name=C2_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2660 -870 2660 -900 {lab=vc}
C {devices/lab_pin.sym} 2660 -810 0 0 {name=l41 sig_type=std_logic lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -840 2 0 {name=C2_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2720 -870 2720 -900 {lab=vc}
C {devices/lab_pin.sym} 2720 -810 0 0 {name=l42 sig_type=std_logic lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2780 -840 2 0 {name=C2_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2780 -870 2780 -900 {lab=vc}
C {devices/lab_pin.sym} 2780 -810 0 0 {name=l43 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -600 0 0 {name=MN2 L=0.15 W=5 nf=4 body=vss ad=0.725 pd=6.16 as=1.0875 ps=9.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l44 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l45 sig_type=std_logic lab=trial2}
C {devices/lab_pin.sym} 2820 -570 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 -1000 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 -1030 0 0 {name=l47 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2940 -1000 0 0 {name=l48 sig_type=std_logic lab=trb2}
N 2980 -970 2980 -900 {lab=vc}
C {sky130_fd_pr/pfet3_01v8.sym} 3120 -1000 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 body=vdd ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 -1030 0 0 {name=l49 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 3100 -1000 0 0 {name=l50 sig_type=std_logic lab=trial2}
N 3140 -970 3140 -900 {lab=vc}
C {devices/capa.sym} 3220 -840 0 0 {name=CP2 m=1 value=8f}
N 3220 -870 3220 -900 {lab=vc}
C {devices/lab_pin.sym} 3220 -810 0 0 {name=l51 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3360 -1300 0 0 {name=MI3 L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3360 -1200 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -1330 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -1170 0 0 {name=l53 sig_type=std_logic lab=vss}
N 3260 -1250 3340 -1250 {lab=trial3}
N 3340 -1300 3340 -1250 {lab=trial3}
N 3340 -1250 3340 -1200 {lab=trial3}
N 3380 -1270 3380 -1250 {lab=trb3}
N 3380 -1250 3380 -1230 {lab=trb3}
C {devices/lab_wire.sym} 3380 -1250 0 0 {name=l54 sig_type=std_logic lab=trb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -840 2 0 {name=C3_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3300 -870 3300 -900 {lab=vc}
C {devices/lab_pin.sym} 3300 -810 0 0 {name=l55 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 -840 2 0 {name=C3_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3360 -870 3360 -900 {lab=vc}
C {devices/lab_pin.sym} 3360 -810 0 0 {name=l56 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -840 2 0 {name=C3_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3420 -870 3420 -900 {lab=vc}
C {devices/lab_pin.sym} 3420 -810 0 0 {name=l57 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 -840 2 0 {name=C3_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3480 -870 3480 -900 {lab=vc}
C {devices/lab_pin.sym} 3480 -810 0 0 {name=l58 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 -840 2 0 {name=C3_4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3540 -870 3540 -900 {lab=vc}
C {devices/lab_pin.sym} 3540 -810 0 0 {name=l59 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -840 2 0 {name=C3_5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3600 -870 3600 -900 {lab=vc}
C {devices/lab_pin.sym} 3600 -810 0 0 {name=l60 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 -840 2 0 {name=C3_6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3660 -870 3660 -900 {lab=vc}
C {devices/lab_pin.sym} 3660 -810 0 0 {name=l61 sig_type=std_logic lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3720 -840 2 0 {name=C3_7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3720 -870 3720 -900 {lab=vc}
C {devices/lab_pin.sym} 3720 -810 0 0 {name=l62 sig_type=std_logic lab=b3}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 -600 0 0 {name=MN3 L=0.15 W=10 nf=8 body=vss ad=1.45 pd=12.32 as=1.8125 ps=15.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -630 0 0 {name=l63 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l64 sig_type=std_logic lab=trial3}
C {devices/lab_pin.sym} 3520 -570 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 4140 -1000 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4160 -1030 0 0 {name=l66 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 4120 -1000 0 0 {name=l67 sig_type=std_logic lab=trb3}
N 4160 -970 4160 -900 {lab=vc}
C {sky130_fd_pr/pfet3_01v8.sym} 4300 -1000 0 0 {name=MPS3 L=0.15 W=0.84 nf=1 body=vdd ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -1030 0 0 {name=l68 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 4280 -1000 0 0 {name=l69 sig_type=std_logic lab=trial3}
N 4320 -970 4320 -900 {lab=vc}
C {devices/capa.sym} 4400 -840 0 0 {name=CP3 m=1 value=16f}
N 4400 -870 4400 -900 {lab=vc}
C {devices/lab_pin.sym} 4400 -810 0 0 {name=l70 sig_type=std_logic lab=vss}

T {Threshold: vth = vdd (RB + RN) / (RA + RB + RN), about 0.79 of the} 4560 -1520 0 0 0.25 0.25 {}
T {step, 1 - exp(-pi/2) = 0.792 with the OTAs' lift of the cutoff} 4560 -1496 0 0 0.25 0.25 {}
T {at tt and the loop's own delays, set by simulation. RB1..RB4 are} 4560 -1472 0 0 0.25 0.25 {}
T {R units; RA (30.13 um) sets the ratio. Narrow mode (mode low)} 4560 -1448 0 0 0.25 0.25 {}
T {shorts RN (3.46 um, about 0.54 kOhm): about 0.4 code more (tune bench),} 4560 -1424 0 0 0.25 0.25 {}
T {the 0.4 code by which the OTAs, at half current, lift the narrow cutoff less (failures, T8, T14)} 4360 -380 0 0 0.25 0.25 {}
T {(the trim searches at every corner)} 4360 -356 0 0 0.25 0.25 {}
T {MPDIV  80/0.15 hvt, 16 fingers, at the divider's top, on chgb: with chg low the divider and vth fall to vss, so no current flows after done; about 50 Ohm, so its spread over the corners moves vth little} 4360 -332 0 0 0.25 0.25 {}
T {MNM  4/0.15, MPIM/MNIM minimum inverter of mode} 4360 -308 0 0 0.25 0.25 {}
T {CTH  22 um MIM, 1 pF, beside the comparator's 2 pF on inn: holds vth against its} 4360 -284 0 0 0.25 0.25 {}
T {kickback; about 9 ns with the divider, settled in the two periods} 4360 -260 0 0 0.25 0.25 {}
T {before the first window} 4360 -236 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 4700 -1250 0 0 {name=RA L=30.13 mult=1 model=res_high_po_2p85 spiceprefix=X}
N 4700 -1360 4700 -1400 {lab=vdd}
N 4700 -1300 4700 -1280 {lab=dtop}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 4680 -1330 0 0 {name=MPDIV L=0.15 W=80 nf=16 body=vdd ad=11.6 pd=84.64 as=13.05 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4660 -1330 0 0 {name=l120 sig_type=std_logic lab=chgb}
C {devices/lab_pin.sym} 4680 -1250 0 0 {name=l71 sig_type=std_logic lab=vss}
N 4700 -1220 4700 -1150 {lab=vth}
N 4700 -1150 4900 -1150 {lab=vth}
N 4900 -1150 5000 -1150 {lab=vth}
N 5000 -1150 5100 -1150 {lab=vth}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -1120 0 0 {name=CTH W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -1090 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5000 -1120 0 0 {name=CWTH m=1 value=10f}
C {devices/lab_pin.sym} 5000 -1090 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 4700 -1120 0 0 {name=RB1 L=27.98 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {devices/lab_pin.sym} 4680 -1120 0 0 {name=l74 sig_type=std_logic lab=vss}
N 4700 -1090 4700 -1050 {lab=rb1}
C {sky130_fd_pr/res_high_po_2p85.sym} 4700 -1020 0 0 {name=RB2 L=27.98 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {devices/lab_pin.sym} 4680 -1020 0 0 {name=l75 sig_type=std_logic lab=vss}
N 4700 -990 4700 -950 {lab=rb2}
C {sky130_fd_pr/res_high_po_2p85.sym} 4700 -920 0 0 {name=RB3 L=27.98 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {devices/lab_pin.sym} 4680 -920 0 0 {name=l76 sig_type=std_logic lab=vss}
N 4700 -890 4700 -850 {lab=rb3}
C {sky130_fd_pr/res_high_po_2p85.sym} 4700 -820 0 0 {name=RB4 L=27.98 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {devices/lab_pin.sym} 4680 -820 0 0 {name=l77 sig_type=std_logic lab=vss}
N 4700 -790 4700 -750 {lab=rbm}
N 4700 -750 4860 -750 {lab=rbm}
C {sky130_fd_pr/res_high_po_2p85.sym} 4700 -720 0 0 {name=RN L=3.46 mult=1 model=res_high_po_2p85 spiceprefix=X}
C {devices/lab_pin.sym} 4680 -720 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 4840 -720 0 0 {name=MNM L=0.15 W=4 nf=1 body=vss ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -720 0 0 {name=l79 sig_type=std_logic lab=modeb}
N 4700 -690 4700 -650 {lab=vss}
N 4860 -690 4860 -650 {lab=vss}
N 4700 -650 4860 -650 {lab=vss}
N 4700 -650 4700 0 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 4960 -560 0 0 {name=MPIM L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4960 -460 0 0 {name=MNIM L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4980 -590 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4980 -430 0 0 {name=l82 sig_type=std_logic lab=vss}
N 4860 -500 4940 -500 {lab=mode}
N 4940 -560 4940 -500 {lab=mode}
N 4940 -500 4940 -460 {lab=mode}
N 4980 -530 4980 -510 {lab=modeb}
N 4980 -510 4980 -490 {lab=modeb}
C {devices/lab_wire.sym} 4980 -510 0 0 {name=l83 sig_type=std_logic lab=modeb}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 -600 0 0 {name=MNR0 L=0.15 W=1.25 nf=1 body=vss ad=0.3625 pd=3.08 as=0.3625 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -630 0 1 {name=l84 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1500 -600 0 0 {name=l85 sig_type=std_logic lab=rstf}
C {devices/lab_pin.sym} 1540 -570 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2220 -600 0 0 {name=MNR1 L=0.15 W=2.5 nf=2 body=vss ad=0.3625 pd=3.08 as=0.725 ps=6.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -630 0 1 {name=l87 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2200 -600 0 0 {name=l88 sig_type=std_logic lab=rstf}
C {devices/lab_pin.sym} 2240 -570 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2920 -600 0 0 {name=MNR2 L=0.15 W=5 nf=4 body=vss ad=0.725 pd=6.16 as=1.0875 ps=9.24 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2940 -630 0 1 {name=l90 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2900 -600 0 0 {name=l91 sig_type=std_logic lab=rstf}
C {devices/lab_pin.sym} 2940 -570 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3620 -600 0 0 {name=MNR3 L=0.15 W=10 nf=8 body=vss ad=1.45 pd=12.32 as=1.8125 ps=15.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3640 -630 0 1 {name=l93 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 3600 -600 0 0 {name=l94 sig_type=std_logic lab=rstf}
C {devices/lab_pin.sym} 3640 -570 0 1 {name=l95 sig_type=std_logic lab=vss}
T {Reset drivers: MPD1/MND1 1/0.15 and 0.5/0.15 invert rst. MPD2 0.42/1 and MND2 4/0.15 drive MNRST's gate (rstg):} 40 -400 0 0 0.25 0.25 {}
T {a slow rise (about 2 ns) lets vc down gently, so a bit's plate never swings below vss on its switch's drop,} 40 -376 0 0 0.25 0.25 {}
T {and a fast fall opens the window. MPD3/MND3 2/0.15 and 1/0.15 drive rstf, the bits' MNRk, fast both ways: they} 40 -352 0 0 0.25 0.25 {}
T {close before the SAR's next trial code arrives (a flip-flop's delay after rst), so every plate stays on vss.} 40 -328 0 0 0.25 0.25 {}
N 40 -1000 100 -1000 {lab=rst}
N 100 -1000 100 -950 {lab=rst}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 120 -950 0 0 {name=MPD1 L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -870 0 0 {name=MND1 L=0.15 W=0.5 nf=1 body=vss ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 -950 100 -870 {lab=rst}
C {devices/lab_pin.sym} 140 -980 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -840 0 1 {name=l102 sig_type=std_logic lab=vss}
N 140 -920 140 -900 {lab=rstb}
C {devices/lab_wire.sym} 140 -910 0 1 {name=l103 sig_type=std_logic lab=rstb}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -850 0 0 {name=MPD2 L=1 W=0.42 nf=1 body=vdd ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -750 0 0 {name=MND2 L=0.15 W=4 nf=1 body=vss ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -850 0 0 {name=l104 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 280 -750 0 0 {name=l105 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -720 0 1 {name=l107 sig_type=std_logic lab=vss}
N 320 -820 320 -800 {lab=rstg}
N 320 -800 320 -780 {lab=rstg}
N 320 -800 400 -800 {lab=rstg}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 300 -650 0 0 {name=MPD3 L=0.15 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -550 0 0 {name=MND3 L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l108 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l109 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l111 sig_type=std_logic lab=vss}
N 320 -620 320 -600 {lab=rstf}
N 320 -600 320 -580 {lab=rstf}
C {devices/lab_wire.sym} 320 -600 0 1 {name=l112 sig_type=std_logic lab=rstf}
