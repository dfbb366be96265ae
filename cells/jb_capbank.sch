v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jb_capbank.sch  Trimmed MIM bank with transmission-gate switches} 40 -1320 0 0 0.6 0.6 {}
T {Code t3..t0 gives (0.7 + 0.04 code) C0 with C0 = 2.5 pF, and a high bit closes its gate. The gates sit on the virtual-ground side,} 40 -1260 0 0 0.3 0.3 {}
T {the MIM bottom plates (metal3) on out. One 5 um NMOS and one 7 um PMOS finger per 0.1 pF unit keep R_on x C equal in every bit.} 40 -1230 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -580 0 1 {name=p1 lab=out}
C {devices/iopin.sym} 40 -960 0 1 {name=p2 lab=vg}
C {devices/ipin.sym} 600 -790 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} 1300 -790 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} 2000 -790 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} 2700 -790 0 0 {name=p6 lab=t3}
C {devices/iopin.sym} 40 -1160 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 -400 0 1 {name=p8 lab=vss}

N 40 -1160 200 -1160 {lab=vdd}
N 200 -1160 3680 -1160 {lab=vdd}
N 40 -960 200 -960 {lab=vg}
N 200 -960 280 -960 {lab=vg}
N 280 -960 460 -960 {lab=vg}
N 460 -960 880 -960 {lab=vg}
N 880 -960 1010 -960 {lab=vg}
N 1010 -960 1140 -960 {lab=vg}
N 1140 -960 1580 -960 {lab=vg}
N 1580 -960 1710 -960 {lab=vg}
N 1710 -960 1840 -960 {lab=vg}
N 1840 -960 2280 -960 {lab=vg}
N 2280 -960 2410 -960 {lab=vg}
N 2410 -960 2540 -960 {lab=vg}
N 2540 -960 2980 -960 {lab=vg}
N 2980 -960 3110 -960 {lab=vg}
N 3110 -960 3240 -960 {lab=vg}
N 3240 -960 3560 -960 {lab=vg}
N 40 -580 280 -580 {lab=out}
N 280 -580 460 -580 {lab=out}
N 460 -580 540 -580 {lab=out}
N 540 -580 880 -580 {lab=out}
N 880 -580 1200 -580 {lab=out}
N 1200 -580 1580 -580 {lab=out}
N 1580 -580 1640 -580 {lab=out}
N 1640 -580 1900 -580 {lab=out}
N 1900 -580 2280 -580 {lab=out}
N 2280 -580 2340 -580 {lab=out}
N 2340 -580 2400 -580 {lab=out}
N 2400 -580 2460 -580 {lab=out}
N 2460 -580 2600 -580 {lab=out}
N 2600 -580 2980 -580 {lab=out}
N 2980 -580 3040 -580 {lab=out}
N 3040 -580 3100 -580 {lab=out}
N 3100 -580 3160 -580 {lab=out}
N 3160 -580 3220 -580 {lab=out}
N 3220 -580 3280 -580 {lab=out}
N 3280 -580 3340 -580 {lab=out}
N 3340 -580 3400 -580 {lab=out}
N 3400 -580 3460 -580 {lab=out}
N 40 -400 540 -400 {lab=vss}
N 540 -400 1200 -400 {lab=vss}
N 1200 -400 1900 -400 {lab=vss}
N 1900 -400 2600 -400 {lab=vss}
N 2600 -400 3460 -400 {lab=vss}
N 3460 -400 3560 -400 {lab=vss}
N 3560 -400 3680 -400 {lab=vss}

C {devices/capa.sym} 200 -1060 2 0 {name=CPW m=1 value=56f}
N 200 -1090 200 -1160 {lab=vdd}
N 200 -1030 200 -960 {lab=vg}
T {CPW  p-well to deep n-well of} 220 -1136 0 0 0.25 0.25 {}
T {MN0..MN3, 145 um^2 and 53 um} 220 -1112 0 0 0.25 0.25 {}
T {at 0.9 V reverse, estimated} 220 -1088 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -660 0 0 {name=CB1 W=20.77 L=20.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 280 -960 280 -690 {lab=vg}
N 280 -630 280 -580 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -660 0 0 {name=CB2 W=20.77 L=20.77 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 460 -960 460 -690 {lab=vg}
N 460 -630 460 -580 {lab=out}
T {CB1, CB2  0.875 pF each, the 0.7 C0 base} 60 -550 0 0 0.25 0.25 {}
C {devices/capa.sym} 540 -500 0 0 {name=CPB m=1 value=35f}
N 540 -580 540 -530 {lab=out}
N 540 -470 540 -400 {lab=vss}
T {CPB  bottom plates of CB1, CB2,} 60 -526 0 0 0.25 0.25 {}
T {2% estimated} 60 -502 0 0 0.25 0.25 {}

T {MN0, MP0  5/0.35 and 7/0.35, one unit:} 600 -1136 0 0 0.25 0.25 {}
T {R_on 8 times bit 3's, behind 1/8 of its C} 600 -1112 0 0 0.25 0.25 {}
T {MPI0, MNI0  static inverter for MP0, minimum} 600 -1088 0 0 0.25 0.25 {}
N 600 -790 680 -790 {lab=t0}
N 680 -840 680 -790 {lab=t0}
N 680 -790 680 -740 {lab=t0}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -840 0 0 {name=MPI0 L=0.15 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -740 0 0 {name=MNI0 L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 -870 720 -900 {lab=vdd}
N 720 -900 690 -900 {lab=vdd}
C {devices/lab_pin.sym} 690 -900 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 720 -710 720 -680 {lab=vss}
N 720 -680 690 -680 {lab=vss}
C {devices/lab_pin.sym} 690 -680 0 0 {name=l2 sig_type=std_logic lab=vss}
N 720 -810 720 -790 {lab=t0b}
N 720 -790 720 -770 {lab=t0b}
N 720 -790 780 -790 {lab=t0b}
N 780 -790 840 -790 {lab=t0b}
C {devices/lab_wire.sym} 780 -790 0 0 {name=l3 sig_type=std_logic lab=t0b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -790 0 0 {name=MP0 L=0.35 W=7 nf=1 ad=2.03 pd=14.58 as=2.03 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -790 2 0 {name=MN0 L=0.35 W=5 nf=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 880 -790 1010 -790 {lab=vg}
N 1140 -790 1010 -790 {lab=vg}
N 1010 -790 1010 -960 {lab=vg}
N 880 -820 880 -960 {lab=vg}
N 1140 -820 1140 -960 {lab=vg}
N 1180 -790 1210 -790 {lab=t0}
C {devices/lab_pin.sym} 1210 -790 0 1 {name=l4 sig_type=std_logic lab=t0}
N 880 -760 880 -720 {lab=top0}
N 1140 -760 1140 -720 {lab=top0}
N 880 -720 1010 -720 {lab=top0}
N 1010 -720 1140 -720 {lab=top0}
C {devices/lab_wire.sym} 1010 -720 0 0 {name=l5 sig_type=std_logic lab=top0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -660 0 0 {name=C0_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
N 880 -720 880 -690 {lab=top0}
N 880 -630 880 -580 {lab=out}
T {C0_0  0.1 pF, 6.92 um square: 0.04 C0} 600 -550 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 -500 0 0 {name=CP0 m=1 value=2f}
N 1200 -580 1200 -530 {lab=out}
N 1200 -470 1200 -400 {lab=vss}
T {CP0  its bottom plate, 2% estimated} 600 -526 0 0 0.25 0.25 {}

T {MN1, MP1  10/0.35 and 14/0.35, two units:} 1300 -1136 0 0 0.25 0.25 {}
T {R_on 4 times bit 3's, behind 1/4 of its C} 1300 -1112 0 0 0.25 0.25 {}
T {MPI1, MNI1  static inverter for MP1, minimum} 1300 -1088 0 0 0.25 0.25 {}
N 1300 -790 1380 -790 {lab=t1}
N 1380 -840 1380 -790 {lab=t1}
N 1380 -790 1380 -740 {lab=t1}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -840 0 0 {name=MPI1 L=0.15 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -740 0 0 {name=MNI1 L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 -870 1420 -900 {lab=vdd}
N 1420 -900 1390 -900 {lab=vdd}
C {devices/lab_pin.sym} 1390 -900 0 0 {name=l6 sig_type=std_logic lab=vdd}
N 1420 -710 1420 -680 {lab=vss}
N 1420 -680 1390 -680 {lab=vss}
C {devices/lab_pin.sym} 1390 -680 0 0 {name=l7 sig_type=std_logic lab=vss}
N 1420 -810 1420 -790 {lab=t1b}
N 1420 -790 1420 -770 {lab=t1b}
N 1420 -790 1480 -790 {lab=t1b}
N 1480 -790 1540 -790 {lab=t1b}
C {devices/lab_wire.sym} 1480 -790 0 0 {name=l8 sig_type=std_logic lab=t1b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -790 0 0 {name=MP1 L=0.35 W=14 nf=2 ad=2.03 pd=14.58 as=4.06 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -790 2 0 {name=MN1 L=0.35 W=10 nf=2 ad=1.45 pd=10.58 as=2.9 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1580 -790 1710 -790 {lab=vg}
N 1840 -790 1710 -790 {lab=vg}
N 1710 -790 1710 -960 {lab=vg}
N 1580 -820 1580 -960 {lab=vg}
N 1840 -820 1840 -960 {lab=vg}
N 1880 -790 1910 -790 {lab=t1}
C {devices/lab_pin.sym} 1910 -790 0 1 {name=l9 sig_type=std_logic lab=t1}
N 1580 -760 1580 -720 {lab=top1}
N 1840 -760 1840 -720 {lab=top1}
N 1580 -720 1640 -720 {lab=top1}
N 1640 -720 1710 -720 {lab=top1}
N 1710 -720 1840 -720 {lab=top1}
C {devices/lab_wire.sym} 1710 -720 0 0 {name=l10 sig_type=std_logic lab=top1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -660 0 0 {name=C1_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 -660 0 0 {name=C1_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
N 1580 -720 1580 -690 {lab=top1}
N 1580 -630 1580 -580 {lab=out}
N 1640 -720 1640 -690 {lab=top1}
N 1640 -630 1640 -580 {lab=out}
T {C1_0, C1_1  2 x 0.1 pF: 0.08 C0} 1300 -550 0 0 0.25 0.25 {}
C {devices/capa.sym} 1900 -500 0 0 {name=CP1 m=1 value=4f}
N 1900 -580 1900 -530 {lab=out}
N 1900 -470 1900 -400 {lab=vss}
T {CP1  their bottom plates, 2% estimated} 1300 -526 0 0 0.25 0.25 {}

T {MN2, MP2  20/0.35 and 28/0.35, four units:} 2000 -1136 0 0 0.25 0.25 {}
T {R_on twice bit 3's, behind half its C} 2000 -1112 0 0 0.25 0.25 {}
T {MPI2, MNI2  static inverter for MP2, minimum} 2000 -1088 0 0 0.25 0.25 {}
N 2000 -790 2080 -790 {lab=t2}
N 2080 -840 2080 -790 {lab=t2}
N 2080 -790 2080 -740 {lab=t2}
C {sky130_fd_pr/pfet3_01v8.sym} 2100 -840 0 0 {name=MPI2 L=0.15 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -740 0 0 {name=MNI2 L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2120 -870 2120 -900 {lab=vdd}
N 2120 -900 2090 -900 {lab=vdd}
C {devices/lab_pin.sym} 2090 -900 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 2120 -710 2120 -680 {lab=vss}
N 2120 -680 2090 -680 {lab=vss}
C {devices/lab_pin.sym} 2090 -680 0 0 {name=l12 sig_type=std_logic lab=vss}
N 2120 -810 2120 -790 {lab=t2b}
N 2120 -790 2120 -770 {lab=t2b}
N 2120 -790 2180 -790 {lab=t2b}
N 2180 -790 2240 -790 {lab=t2b}
C {devices/lab_wire.sym} 2180 -790 0 0 {name=l13 sig_type=std_logic lab=t2b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -790 0 0 {name=MP2 L=0.35 W=28 nf=4 ad=4.06 pd=29.16 as=6.09 ps=43.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 -790 2 0 {name=MN2 L=0.35 W=20 nf=4 ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2280 -790 2410 -790 {lab=vg}
N 2540 -790 2410 -790 {lab=vg}
N 2410 -790 2410 -960 {lab=vg}
N 2280 -820 2280 -960 {lab=vg}
N 2540 -820 2540 -960 {lab=vg}
N 2580 -790 2610 -790 {lab=t2}
C {devices/lab_pin.sym} 2610 -790 0 1 {name=l14 sig_type=std_logic lab=t2}
N 2280 -760 2280 -720 {lab=top2}
N 2540 -760 2540 -720 {lab=top2}
N 2280 -720 2340 -720 {lab=top2}
N 2340 -720 2400 -720 {lab=top2}
N 2400 -720 2460 -720 {lab=top2}
N 2460 -720 2500 -720 {lab=top2}
N 2500 -720 2540 -720 {lab=top2}
C {devices/lab_wire.sym} 2500 -720 0 0 {name=l15 sig_type=std_logic lab=top2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 -660 0 0 {name=C2_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -660 0 0 {name=C2_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -660 0 0 {name=C2_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -660 0 0 {name=C2_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
N 2280 -720 2280 -690 {lab=top2}
N 2280 -630 2280 -580 {lab=out}
N 2340 -720 2340 -690 {lab=top2}
N 2340 -630 2340 -580 {lab=out}
N 2400 -720 2400 -690 {lab=top2}
N 2400 -630 2400 -580 {lab=out}
N 2460 -720 2460 -690 {lab=top2}
N 2460 -630 2460 -580 {lab=out}
T {C2_0..C2_3  4 x 0.1 pF: 0.16 C0} 2000 -550 0 0 0.25 0.25 {}
C {devices/capa.sym} 2600 -500 0 0 {name=CP2 m=1 value=8f}
N 2600 -580 2600 -530 {lab=out}
N 2600 -470 2600 -400 {lab=vss}
T {CP2  their bottom plates, 2% estimated} 2000 -526 0 0 0.25 0.25 {}

T {MN3, MP3  40/0.35 and 56/0.35, eight units: R_on 94 Ohm at ss,} 2700 -1136 0 0 0.25 0.25 {}
T {1.62 V, -20 C and 103 Ohm at 100 C in the filter (at most 130).} 2700 -1112 0 0 0.25 0.25 {}
T {Bodies on vg, the NMOS in the isolated p-well and the PMOS in} 2700 -1088 0 0 0.25 0.25 {}
T {their own n-well: MP3 alone is 412 Ohm so, and 798 Ohm with} 2700 -1064 0 0 0.25 0.25 {}
T {its well on vdd (ss, 1.62 V, -20 C).} 2700 -1040 0 0 0.25 0.25 {}
T {MPI3, MNI3  static inverter for MP3, minimum} 2700 -1016 0 0 0.25 0.25 {}
N 2700 -790 2780 -790 {lab=t3}
N 2780 -840 2780 -790 {lab=t3}
N 2780 -790 2780 -740 {lab=t3}
C {sky130_fd_pr/pfet3_01v8.sym} 2800 -840 0 0 {name=MPI3 L=0.15 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2800 -740 0 0 {name=MNI3 L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 -870 2820 -900 {lab=vdd}
N 2820 -900 2790 -900 {lab=vdd}
C {devices/lab_pin.sym} 2790 -900 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 2820 -710 2820 -680 {lab=vss}
N 2820 -680 2790 -680 {lab=vss}
C {devices/lab_pin.sym} 2790 -680 0 0 {name=l17 sig_type=std_logic lab=vss}
N 2820 -810 2820 -790 {lab=t3b}
N 2820 -790 2820 -770 {lab=t3b}
N 2820 -790 2880 -790 {lab=t3b}
N 2880 -790 2940 -790 {lab=t3b}
C {devices/lab_wire.sym} 2880 -790 0 0 {name=l18 sig_type=std_logic lab=t3b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2960 -790 0 0 {name=MP3 L=0.35 W=56 nf=8 ad=8.12 pd=58.32 as=10.15 ps=72.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 -790 2 0 {name=MN3 L=0.35 W=40 nf=8 ad=5.8 pd=42.32 as=7.25 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2980 -790 3110 -790 {lab=vg}
N 3240 -790 3110 -790 {lab=vg}
N 3110 -790 3110 -960 {lab=vg}
N 2980 -820 2980 -960 {lab=vg}
N 3240 -820 3240 -960 {lab=vg}
N 3280 -790 3310 -790 {lab=t3}
C {devices/lab_pin.sym} 3310 -790 0 1 {name=l19 sig_type=std_logic lab=t3}
N 2980 -760 2980 -720 {lab=top3}
N 3240 -760 3240 -720 {lab=top3}
N 2980 -720 3040 -720 {lab=top3}
N 3040 -720 3100 -720 {lab=top3}
N 3100 -720 3160 -720 {lab=top3}
N 3160 -720 3220 -720 {lab=top3}
N 3220 -720 3240 -720 {lab=top3}
N 3240 -720 3280 -720 {lab=top3}
N 3280 -720 3340 -720 {lab=top3}
N 3340 -720 3400 -720 {lab=top3}
C {devices/lab_wire.sym} 3070 -720 0 0 {name=l20 sig_type=std_logic lab=top3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 -660 0 0 {name=C3_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 -660 0 0 {name=C3_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -660 0 0 {name=C3_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -660 0 0 {name=C3_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 -660 0 0 {name=C3_4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3280 -660 0 0 {name=C3_5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 -660 0 0 {name=C3_6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -660 0 0 {name=C3_7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X hide_texts=true}
N 2980 -720 2980 -690 {lab=top3}
N 2980 -630 2980 -580 {lab=out}
N 3040 -720 3040 -690 {lab=top3}
N 3040 -630 3040 -580 {lab=out}
N 3100 -720 3100 -690 {lab=top3}
N 3100 -630 3100 -580 {lab=out}
N 3160 -720 3160 -690 {lab=top3}
N 3160 -630 3160 -580 {lab=out}
N 3220 -720 3220 -690 {lab=top3}
N 3220 -630 3220 -580 {lab=out}
N 3280 -720 3280 -690 {lab=top3}
N 3280 -630 3280 -580 {lab=out}
N 3340 -720 3340 -690 {lab=top3}
N 3340 -630 3340 -580 {lab=out}
N 3400 -720 3400 -690 {lab=top3}
N 3400 -630 3400 -580 {lab=out}
T {C3_0..C3_7  8 x 0.1 pF: 0.32 C0} 2700 -550 0 0 0.25 0.25 {}
C {devices/capa.sym} 3460 -500 0 0 {name=CP3 m=1 value=16f}
N 3460 -580 3460 -530 {lab=out}
N 3460 -470 3460 -400 {lab=vss}
T {CP3  their bottom plates, 2% estimated} 2700 -526 0 0 0.25 0.25 {}

C {devices/capa.sym} 3560 -700 0 0 {name=CNW m=1 value=37f}
N 3560 -960 3560 -730 {lab=vg}
N 3560 -670 3560 -400 {lab=vss}
T {CNW  n-well of MP0..MP3 to} 3580 -900 0 0 0.25 0.25 {}
T {substrate, 183 um^2 and 58 um} 3580 -876 0 0 0.25 0.25 {}
T {at 0.9 V reverse, estimated} 3580 -852 0 0 0.25 0.25 {}
C {devices/capa.sym} 3680 -700 0 0 {name=CDNW m=1 value=77f}
N 3680 -1160 3680 -730 {lab=vdd}
N 3680 -670 3680 -400 {lab=vss}
T {CDNW  deep n-well to substrate,} 3660 -1100 0 1 0.25 0.25 {}
T {268 um^2 at zero bias, estimated} 3660 -1076 0 1 0.25 0.25 {}
