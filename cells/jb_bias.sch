v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jb_bias.sch  Beta-multiplier bias, start-up and VCM} 60 -1180 0 0 0.6 0.6 {}
T {mode inverter} 120 -1080 0 0 0.35 0.35 {}
T {start-up} 660 -1080 0 0 0.35 0.35 {}
T {beta-multiplier core, gm = 1/R} 1380 -1080 0 0 0.35 0.35 {}
T {cascode biases} 2540 -1080 0 0 0.35 0.35 {}
T {mirror references} 3320 -1080 0 0 0.35 0.35 {}
T {outputs: two 10 uA halves each, the second off in narrow mode; MPR, MPN, MNR2 and the outputs twice as wide as they need, for matching of the OTAs' pull-up and pull-down currents} 4660 -1080 0 0 0.35 0.35 {}
T {VCM divider} 7760 -1080 0 0 0.35 0.35 {}
C {devices/ipin.sym} 120 -600 0 0 {name=p1 lab=mode}
C {devices/opin.sym} 8160 -600 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} 4800 -640 0 0 {name=p3 lab=ib1_a}
C {devices/opin.sym} 5260 -640 0 0 {name=p4 lab=ib2_a}
C {devices/opin.sym} 5260 -560 0 0 {name=p5 lab=ib3_a}
C {devices/opin.sym} 5720 -640 0 0 {name=p6 lab=ibc_a}
C {devices/opin.sym} 6180 -640 0 0 {name=p7 lab=ib1_b}
C {devices/opin.sym} 6640 -640 0 0 {name=p8 lab=ib2_b}
C {devices/opin.sym} 6640 -560 0 0 {name=p9 lab=ib3_b}
C {devices/opin.sym} 7100 -640 0 0 {name=p10 lab=ibc_b}
C {devices/iopin.sym} 60 -1000 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 60 -200 0 0 {name=p12 lab=vss}
N 60 -1000 8200 -1000 {lab=vdd}
N 60 -200 8200 -200 {lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1480 -430 0 1 {name=MN1 L=4 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1860 -430 0 0 {name=MN2a L=4 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2020 -430 0 0 {name=MN2b L=4 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2180 -430 0 0 {name=MN2c L=4 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2340 -430 0 0 {name=MN2d L=4 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1860 -630 0 0 {name=MCN2 L=1 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1660 -270 0 0 {name=R1 L=28.6 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 -930 0 1 {name=MP3 L=4 W=16 nf=1 body=vdd ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 -830 0 1 {name=MCP3 L=1 W=8 nf=1 body=vdd ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1860 -930 0 0 {name=MP4 L=4 W=16 nf=1 body=vdd ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1460 -1000 1460 -960 {lab=vdd}
N 1460 -900 1460 -860 {lab=n3}
N 1460 -800 1460 -460 {lab=vbn}
N 1460 -400 1460 -200 {lab=vss}
N 1500 -930 1840 -930 {lab=vbp}
N 1880 -1000 1880 -960 {lab=vdd}
N 1880 -900 1880 -660 {lab=vbp}
N 1880 -870 1820 -870 {lab=vbp}
N 1820 -870 1820 -930 {lab=vbp}
N 1500 -430 1840 -430 {lab=vbn}
N 1460 -540 1520 -540 {lab=vbn}
N 1520 -540 1520 -430 {lab=vbn}
N 1880 -600 1880 -460 {lab=n2}
N 1880 -540 2360 -540 {lab=n2}
N 2040 -540 2040 -460 {lab=n2}
N 2200 -540 2200 -460 {lab=n2}
N 2360 -540 2360 -460 {lab=n2}
N 1880 -400 1880 -370 {lab=rs}
N 2040 -400 2040 -370 {lab=rs}
N 2200 -400 2200 -370 {lab=rs}
N 2360 -400 2360 -370 {lab=rs}
N 1660 -370 2360 -370 {lab=rs}
N 1660 -370 1660 -300 {lab=rs}
N 1660 -240 1660 -200 {lab=vss}
N 1640 -270 1620 -270 {lab=vss}
N 1620 -270 1620 -200 {lab=vss}
N 1820 -430 1820 -340 {lab=vbn}
N 2000 -430 1980 -430 {lab=vbn}
N 1980 -430 1980 -340 {lab=vbn}
N 2160 -430 2140 -430 {lab=vbn}
N 2140 -430 2140 -340 {lab=vbn}
N 2320 -430 2300 -430 {lab=vbn}
N 2300 -430 2300 -340 {lab=vbn}
N 1820 -340 2300 -340 {lab=vbn}
C {devices/lab_wire.sym} 1460 -880 0 0 {name=l5 sig_type=std_logic lab=n3}
C {devices/lab_wire.sym} 1460 -700 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_wire.sym} 1880 -760 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 2120 -540 0 0 {name=l8 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 1760 -370 0 0 {name=l9 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1500 -830 0 1 {name=l10 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1840 -630 0 0 {name=l11 sig_type=std_logic lab=vbnc}
T {5 uA, Vsg 0.7 V;
64 um2 to match MP4} 1365 -955 0 1 0.2 0.2 {}
T {holds MP3 Vds near
0.38 V at every vdd} 1365 -855 0 1 0.2 0.2 {}
T {5 uA at gm/Id ~12; 32 um2 keeps the
loop offset (amplified ~2x) small} 1365 -455 0 1 0.2 0.2 {}
T {5 uA diode,
size of MP3} 1980 -955 0 0 0.2 0.2 {}
T {holds MN2 Vds near 0.25 V:
outputs move 0.5% over 1.62-1.98 V} 1980 -655 0 0 0.2 0.2 {}
T {K = 4: four units
matched to MN1} 2460 -455 0 0 0.2 0.2 {}
T {about 14 kOhm:
70 mV sets 5 uA} 1600 -300 0 1 0.2 0.2 {}
N 1880 -800 2560 -800 {lab=vbp}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -930 0 0 {name=MSU1 L=20 W=0.42 nf=1 body=vdd ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -830 0 0 {name=MSU2 L=20 W=0.42 nf=1 body=vdd ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 -500 0 1 {name=MSU3 L=1 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1100 -650 0 0 {name=MSU4 L=0.5 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 780 -1000 780 -960 {lab=vdd}
N 780 -900 780 -860 {lab=su1}
N 780 -800 780 -530 {lab=x}
N 780 -470 780 -200 {lab=vss}
N 740 -930 640 -930 {lab=vss}
N 740 -830 640 -830 {lab=vss}
N 640 -930 640 -200 {lab=vss}
N 780 -650 1080 -650 {lab=x}
N 1120 -680 1120 -720 {lab=vbp}
N 1120 -620 1120 -500 {lab=vbn}
N 820 -500 1460 -500 {lab=vbn}
C {devices/lab_wire.sym} 780 -880 0 0 {name=l2 sig_type=std_logic lab=su1}
C {devices/lab_wire.sym} 780 -600 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 -720 0 1 {name=l4 sig_type=std_logic lab=vbp}
T {long and narrow: 0.15-0.46 uA
once started, the only start-up current} 880 -955 0 0 0.2 0.2 {}
T {second in series,
halves the residual current} 880 -855 0 0 0.2 0.2 {}
T {holds x below 30 mV
against the pull-up} 830 -485 0 0 0.2 0.2 {}
T {Vgs -0.55 V once started; W = 1 starts
the core within 0.8 us of a 100 ns ramp} 1130 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 260 -700 0 0 {name=MI1 L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 -500 0 0 {name=MI2 L=0.15 W=0.5 nf=1 body=vss ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 -1000 280 -730 {lab=vdd}
N 280 -470 280 -200 {lab=vss}
N 280 -670 280 -530 {lab=modeb}
N 280 -600 400 -600 {lab=modeb}
N 240 -700 220 -700 {lab=mode}
N 220 -700 220 -500 {lab=mode}
N 220 -500 240 -500 {lab=mode}
N 120 -600 220 -600 {lab=mode}
C {devices/lab_pin.sym} 400 -600 0 1 {name=l1 sig_type=std_logic lab=modeb}
T {static, drives the
six PMOS switch gates} 380 -730 0 0 0.2 0.2 {}
T {inverter pull-down} 380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3400 -270 0 0 {name=MNR L=4 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3400 -370 0 0 {name=MCNR L=1 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3440 -730 0 1 {name=MPCR L=1 W=4 nf=1 body=vdd ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3440 -830 0 1 {name=MPSR L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3400 -930 0 0 {name=MPR L=2 W=16 nf=2 body=vdd ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3420 -1000 3420 -960 {lab=vdd}
N 3420 -900 3420 -860 {lab=pr1}
N 3420 -800 3420 -760 {lab=pr2}
N 3420 -700 3420 -400 {lab=vbp2}
N 3420 -340 3420 -300 {lab=nr0}
N 3420 -240 3420 -200 {lab=vss}
N 3420 -600 3300 -600 {lab=vbp2}
N 3300 -600 3300 -930 {lab=vbp2}
N 3300 -930 3380 -930 {lab=vbp2}
C {devices/lab_wire.sym} 3420 -880 0 1 {name=l15 sig_type=std_logic lab=pr1}
C {devices/lab_wire.sym} 3420 -780 0 1 {name=l16 sig_type=std_logic lab=pr2}
C {devices/lab_wire.sym} 3420 -500 0 1 {name=l17 sig_type=std_logic lab=vbp2}
C {devices/lab_wire.sym} 3420 -320 0 1 {name=l18 sig_type=std_logic lab=nr0}
C {devices/lab_pin.sym} 3460 -830 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3460 -730 0 1 {name=l20 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 3380 -370 0 0 {name=l21 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 3380 -270 0 0 {name=l22 sig_type=std_logic lab=vbn}
T {5 uA at gm/Id ~8, Vds 0.3 V,
as each output unit} 3530 -955 0 0 0.2 0.2 {}
T {drop of an output switch
at half current} 3530 -855 0 0 0.2 0.2 {}
T {W/L and bias of the
output cascodes} 3530 -755 0 0 0.2 0.2 {}
T {keeps MNR Vds fixed
as vdd moves} 3530 -395 0 0 0.2 0.2 {}
T {5 uA copy of MN1} 3530 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3000 -270 0 0 {name=MNB L=4 W=8 nf=1 body=vss ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3000 -930 0 0 {name=MPB L=2 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 3020 -1000 3020 -960 {lab=vdd}
N 3020 -900 3020 -300 {lab=vbpc}
N 3020 -240 3020 -200 {lab=vss}
N 2980 -930 2960 -930 {lab=vbpc}
N 2960 -930 2960 -860 {lab=vbpc}
N 2960 -860 3020 -860 {lab=vbpc}
C {devices/lab_wire.sym} 3020 -600 0 1 {name=l13 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2980 -270 0 0 {name=l14 sig_type=std_logic lab=vbn}
T {W/L of a unit / 8:
mirror Vds about 1.8 Vov} 3130 -955 0 0 0.2 0.2 {}
T {5 uA copy of MN1} 3130 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3900 -930 0 0 {name=MPN L=2 W=16 nf=2 body=vdd ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3900 -830 0 0 {name=MPSN L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3900 -730 0 0 {name=MPCN L=1 W=4 nf=1 body=vdd ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3940 -470 0 1 {name=MNCR L=1 W=4 nf=1 body=vss ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3940 -370 0 1 {name=MNSR L=0.15 W=0.5 nf=1 body=vss ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3900 -270 0 0 {name=MNR2 L=2 W=8 nf=2 body=vss ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 3920 -1000 3920 -960 {lab=vdd}
N 3920 -900 3920 -860 {lab=nr4}
N 3920 -800 3920 -760 {lab=nr5}
N 3920 -700 3920 -500 {lab=vbn2}
N 3920 -440 3920 -400 {lab=nr2}
N 3920 -340 3920 -300 {lab=nr1}
N 3920 -240 3920 -200 {lab=vss}
N 3920 -600 3800 -600 {lab=vbn2}
N 3800 -600 3800 -270 {lab=vbn2}
N 3800 -270 3880 -270 {lab=vbn2}
C {devices/lab_wire.sym} 3920 -880 0 1 {name=l23 sig_type=std_logic lab=nr4}
C {devices/lab_wire.sym} 3920 -780 0 1 {name=l24 sig_type=std_logic lab=nr5}
C {devices/lab_wire.sym} 3920 -560 0 1 {name=l25 sig_type=std_logic lab=vbn2}
C {devices/lab_wire.sym} 3920 -420 0 0 {name=l26 sig_type=std_logic lab=nr2}
C {devices/lab_wire.sym} 3920 -320 0 0 {name=l27 sig_type=std_logic lab=nr1}
C {devices/lab_pin.sym} 3880 -930 0 0 {name=l28 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 3880 -830 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 -730 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 3960 -470 0 1 {name=l31 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 3960 -370 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {5 uA copy of MPR
into the NMOS reference} 4030 -955 0 0 0.2 0.2 {}
T {same drop as MPSR} 4030 -855 0 0 0.2 0.2 {}
T {fixes MPN Vds as the
output cascodes do} 4030 -755 0 0 0.2 0.2 {}
T {W/L and bias of the
output cascodes} 4030 -495 0 0 0.2 0.2 {}
T {drop of an output switch
at half current} 4030 -395 0 0 0.2 0.2 {}
T {5 uA at gm/Id ~12, Vds 0.28 V,
as each output unit} 4030 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2600 -930 0 0 {name=MPV L=4 W=16 nf=1 body=vdd ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2600 -270 0 0 {name=MNV L=2 W=0.5 nf=1 body=vss ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2560 -800 2560 -930 {lab=vbp}
N 2560 -930 2580 -930 {lab=vbp}
N 2620 -1000 2620 -960 {lab=vdd}
N 2620 -900 2620 -300 {lab=vbnc}
N 2620 -240 2620 -200 {lab=vss}
N 2580 -270 2560 -270 {lab=vbnc}
N 2560 -270 2560 -340 {lab=vbnc}
N 2560 -340 2620 -340 {lab=vbnc}
C {devices/lab_wire.sym} 2620 -600 0 1 {name=l12 sig_type=std_logic lab=vbnc}
T {5 uA copy of MP4, needs
only the core to start} 2730 -955 0 0 0.2 0.2 {}
T {W/L of a unit / 8:
mirror Vds about 1.8 Vov} 2730 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4700 -930 0 1 {name=MPIB1AF L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4700 -830 0 1 {name=MSIB1AF L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4700 -730 0 1 {name=MCIB1AF L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4900 -930 0 0 {name=MPIB1AS L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 4900 -830 0 0 {name=MSIB1AS L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4900 -730 0 0 {name=MCIB1AS L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5160 -930 0 1 {name=MPIB2AF L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5160 -830 0 1 {name=MSIB2AF L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5160 -730 0 1 {name=MCIB2AF L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5360 -930 0 0 {name=MPIB2AS L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5360 -830 0 0 {name=MSIB2AS L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5360 -730 0 0 {name=MCIB2AS L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5620 -930 0 1 {name=MPIBCAF L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5620 -830 0 1 {name=MSIBCAF L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5620 -730 0 1 {name=MCIBCAF L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5820 -930 0 0 {name=MPIBCAS L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 5820 -830 0 0 {name=MSIBCAS L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5820 -730 0 0 {name=MCIBCAS L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5160 -270 0 1 {name=MNIB3AF L=2 W=16 nf=4 body=vss ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5160 -370 0 1 {name=MSIB3AF L=0.15 W=1 nf=2 body=vss ad=0.145 pd=1.58 as=0.29 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5160 -470 0 1 {name=MCIB3AF L=1 W=8 nf=2 body=vss ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5360 -270 0 0 {name=MNIB3AS L=2 W=16 nf=4 body=vss ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5360 -370 0 0 {name=MSIB3AS L=0.15 W=1 nf=2 body=vss ad=0.145 pd=1.58 as=0.29 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 5360 -470 0 0 {name=MCIB3AS L=1 W=8 nf=2 body=vss ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 4680 -1000 4680 -960 {lab=vdd}
N 4680 -900 4680 -860 {lab=ib1_a_f1}
N 4680 -800 4680 -760 {lab=ib1_a_f2}
N 4680 -700 4680 -680 {lab=ib1_a}
N 4920 -1000 4920 -960 {lab=vdd}
N 4920 -900 4920 -860 {lab=ib1_a_s1}
N 4920 -800 4920 -760 {lab=ib1_a_s2}
N 4920 -700 4920 -680 {lab=ib1_a}
N 4680 -680 4800 -680 {lab=ib1_a}
N 4800 -680 4920 -680 {lab=ib1_a}
N 4800 -680 4800 -640 {lab=ib1_a}
N 4720 -930 4800 -930 {lab=vbp2}
N 4800 -930 4880 -930 {lab=vbp2}
N 4720 -730 4800 -730 {lab=vbpc}
N 4800 -730 4880 -730 {lab=vbpc}
C {devices/lab_pin.sym} 4800 -930 0 0 {name=l101 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 4800 -730 0 0 {name=l102 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 4720 -830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 -830 0 0 {name=l104 sig_type=std_logic lab=modeb}
C {devices/lab_wire.sym} 4680 -880 0 0 {name=l105 sig_type=std_logic lab=ib1_a_f1}
C {devices/lab_wire.sym} 4680 -780 0 0 {name=l106 sig_type=std_logic lab=ib1_a_f2}
C {devices/lab_wire.sym} 4920 -880 0 1 {name=l107 sig_type=std_logic lab=ib1_a_s1}
C {devices/lab_wire.sym} 4920 -780 0 1 {name=l108 sig_type=std_logic lab=ib1_a_s2}
N 5140 -1000 5140 -960 {lab=vdd}
N 5140 -900 5140 -860 {lab=ib2_a_f1}
N 5140 -800 5140 -760 {lab=ib2_a_f2}
N 5140 -700 5140 -680 {lab=ib2_a}
N 5380 -1000 5380 -960 {lab=vdd}
N 5380 -900 5380 -860 {lab=ib2_a_s1}
N 5380 -800 5380 -760 {lab=ib2_a_s2}
N 5380 -700 5380 -680 {lab=ib2_a}
N 5140 -680 5260 -680 {lab=ib2_a}
N 5260 -680 5380 -680 {lab=ib2_a}
N 5260 -680 5260 -640 {lab=ib2_a}
N 5180 -930 5260 -930 {lab=vbp2}
N 5260 -930 5340 -930 {lab=vbp2}
N 5180 -730 5260 -730 {lab=vbpc}
N 5260 -730 5340 -730 {lab=vbpc}
C {devices/lab_pin.sym} 5260 -930 0 0 {name=l111 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 5260 -730 0 0 {name=l112 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 5180 -830 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5340 -830 0 0 {name=l114 sig_type=std_logic lab=modeb}
C {devices/lab_wire.sym} 5140 -880 0 0 {name=l115 sig_type=std_logic lab=ib2_a_f1}
C {devices/lab_wire.sym} 5140 -780 0 0 {name=l116 sig_type=std_logic lab=ib2_a_f2}
C {devices/lab_wire.sym} 5380 -880 0 1 {name=l117 sig_type=std_logic lab=ib2_a_s1}
C {devices/lab_wire.sym} 5380 -780 0 1 {name=l118 sig_type=std_logic lab=ib2_a_s2}
N 5600 -1000 5600 -960 {lab=vdd}
N 5600 -900 5600 -860 {lab=ibc_a_f1}
N 5600 -800 5600 -760 {lab=ibc_a_f2}
N 5600 -700 5600 -680 {lab=ibc_a}
N 5840 -1000 5840 -960 {lab=vdd}
N 5840 -900 5840 -860 {lab=ibc_a_s1}
N 5840 -800 5840 -760 {lab=ibc_a_s2}
N 5840 -700 5840 -680 {lab=ibc_a}
N 5600 -680 5720 -680 {lab=ibc_a}
N 5720 -680 5840 -680 {lab=ibc_a}
N 5720 -680 5720 -640 {lab=ibc_a}
N 5640 -930 5720 -930 {lab=vbp2}
N 5720 -930 5800 -930 {lab=vbp2}
N 5640 -730 5720 -730 {lab=vbpc}
N 5720 -730 5800 -730 {lab=vbpc}
C {devices/lab_pin.sym} 5720 -930 0 0 {name=l121 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 5720 -730 0 0 {name=l122 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 5640 -830 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5800 -830 0 0 {name=l124 sig_type=std_logic lab=modeb}
C {devices/lab_wire.sym} 5600 -880 0 0 {name=l125 sig_type=std_logic lab=ibc_a_f1}
C {devices/lab_wire.sym} 5600 -780 0 0 {name=l126 sig_type=std_logic lab=ibc_a_f2}
C {devices/lab_wire.sym} 5840 -880 0 1 {name=l127 sig_type=std_logic lab=ibc_a_s1}
C {devices/lab_wire.sym} 5840 -780 0 1 {name=l128 sig_type=std_logic lab=ibc_a_s2}
N 5140 -240 5140 -200 {lab=vss}
N 5140 -340 5140 -300 {lab=ib3_a_f1}
N 5140 -440 5140 -400 {lab=ib3_a_f2}
N 5140 -520 5140 -500 {lab=ib3_a}
N 5380 -240 5380 -200 {lab=vss}
N 5380 -340 5380 -300 {lab=ib3_a_s1}
N 5380 -440 5380 -400 {lab=ib3_a_s2}
N 5380 -520 5380 -500 {lab=ib3_a}
N 5140 -520 5260 -520 {lab=ib3_a}
N 5260 -520 5380 -520 {lab=ib3_a}
N 5260 -560 5260 -520 {lab=ib3_a}
N 5180 -270 5260 -270 {lab=vbn2}
N 5260 -270 5340 -270 {lab=vbn2}
N 5180 -470 5260 -470 {lab=vbnc}
N 5260 -470 5340 -470 {lab=vbnc}
C {devices/lab_pin.sym} 5260 -270 0 0 {name=l161 sig_type=std_logic lab=vbn2}
C {devices/lab_pin.sym} 5260 -470 0 0 {name=l162 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 5180 -370 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5340 -370 0 0 {name=l164 sig_type=std_logic lab=mode}
C {devices/lab_wire.sym} 5140 -320 0 0 {name=l165 sig_type=std_logic lab=ib3_a_f1}
C {devices/lab_wire.sym} 5140 -420 0 0 {name=l166 sig_type=std_logic lab=ib3_a_f2}
C {devices/lab_wire.sym} 5380 -320 0 1 {name=l167 sig_type=std_logic lab=ib3_a_s1}
C {devices/lab_wire.sym} 5380 -420 0 1 {name=l168 sig_type=std_logic lab=ib3_a_s2}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6080 -930 0 1 {name=MPIB1BF L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6080 -830 0 1 {name=MSIB1BF L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6080 -730 0 1 {name=MCIB1BF L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6280 -930 0 0 {name=MPIB1BS L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6280 -830 0 0 {name=MSIB1BS L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6280 -730 0 0 {name=MCIB1BS L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6540 -930 0 1 {name=MPIB2BF L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6540 -830 0 1 {name=MSIB2BF L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6540 -730 0 1 {name=MCIB2BF L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6740 -930 0 0 {name=MPIB2BS L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 6740 -830 0 0 {name=MSIB2BS L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6740 -730 0 0 {name=MCIB2BS L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7000 -930 0 1 {name=MPIBCBF L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 7000 -830 0 1 {name=MSIBCBF L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7000 -730 0 1 {name=MCIBCBF L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7200 -930 0 0 {name=MPIBCBS L=2 W=32 nf=4 body=vdd ad=4.64 pd=33.16 as=6.96 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 7200 -830 0 0 {name=MSIBCBS L=0.15 W=2 nf=2 body=vdd ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7200 -730 0 0 {name=MCIBCBS L=1 W=8 nf=2 body=vdd ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6540 -270 0 1 {name=MNIB3BF L=2 W=16 nf=4 body=vss ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6540 -370 0 1 {name=MSIB3BF L=0.15 W=1 nf=2 body=vss ad=0.145 pd=1.58 as=0.29 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6540 -470 0 1 {name=MCIB3BF L=1 W=8 nf=2 body=vss ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6740 -270 0 0 {name=MNIB3BS L=2 W=16 nf=4 body=vss ad=2.32 pd=17.16 as=3.48 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 6740 -370 0 0 {name=MSIB3BS L=0.15 W=1 nf=2 body=vss ad=0.145 pd=1.58 as=0.29 ps=3.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 6740 -470 0 0 {name=MCIB3BS L=1 W=8 nf=2 body=vss ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 6060 -1000 6060 -960 {lab=vdd}
N 6060 -900 6060 -860 {lab=ib1_b_f1}
N 6060 -800 6060 -760 {lab=ib1_b_f2}
N 6060 -700 6060 -680 {lab=ib1_b}
N 6300 -1000 6300 -960 {lab=vdd}
N 6300 -900 6300 -860 {lab=ib1_b_s1}
N 6300 -800 6300 -760 {lab=ib1_b_s2}
N 6300 -700 6300 -680 {lab=ib1_b}
N 6060 -680 6180 -680 {lab=ib1_b}
N 6180 -680 6300 -680 {lab=ib1_b}
N 6180 -680 6180 -640 {lab=ib1_b}
N 6100 -930 6180 -930 {lab=vbp2}
N 6180 -930 6260 -930 {lab=vbp2}
N 6100 -730 6180 -730 {lab=vbpc}
N 6180 -730 6260 -730 {lab=vbpc}
C {devices/lab_pin.sym} 6180 -930 0 0 {name=l131 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 6180 -730 0 0 {name=l132 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 6100 -830 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6260 -830 0 0 {name=l134 sig_type=std_logic lab=modeb}
C {devices/lab_wire.sym} 6060 -880 0 0 {name=l135 sig_type=std_logic lab=ib1_b_f1}
C {devices/lab_wire.sym} 6060 -780 0 0 {name=l136 sig_type=std_logic lab=ib1_b_f2}
C {devices/lab_wire.sym} 6300 -880 0 1 {name=l137 sig_type=std_logic lab=ib1_b_s1}
C {devices/lab_wire.sym} 6300 -780 0 1 {name=l138 sig_type=std_logic lab=ib1_b_s2}
N 6520 -1000 6520 -960 {lab=vdd}
N 6520 -900 6520 -860 {lab=ib2_b_f1}
N 6520 -800 6520 -760 {lab=ib2_b_f2}
N 6520 -700 6520 -680 {lab=ib2_b}
N 6760 -1000 6760 -960 {lab=vdd}
N 6760 -900 6760 -860 {lab=ib2_b_s1}
N 6760 -800 6760 -760 {lab=ib2_b_s2}
N 6760 -700 6760 -680 {lab=ib2_b}
N 6520 -680 6640 -680 {lab=ib2_b}
N 6640 -680 6760 -680 {lab=ib2_b}
N 6640 -680 6640 -640 {lab=ib2_b}
N 6560 -930 6640 -930 {lab=vbp2}
N 6640 -930 6720 -930 {lab=vbp2}
N 6560 -730 6640 -730 {lab=vbpc}
N 6640 -730 6720 -730 {lab=vbpc}
C {devices/lab_pin.sym} 6640 -930 0 0 {name=l141 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 6640 -730 0 0 {name=l142 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 6560 -830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6720 -830 0 0 {name=l144 sig_type=std_logic lab=modeb}
C {devices/lab_wire.sym} 6520 -880 0 0 {name=l145 sig_type=std_logic lab=ib2_b_f1}
C {devices/lab_wire.sym} 6520 -780 0 0 {name=l146 sig_type=std_logic lab=ib2_b_f2}
C {devices/lab_wire.sym} 6760 -880 0 1 {name=l147 sig_type=std_logic lab=ib2_b_s1}
C {devices/lab_wire.sym} 6760 -780 0 1 {name=l148 sig_type=std_logic lab=ib2_b_s2}
N 6980 -1000 6980 -960 {lab=vdd}
N 6980 -900 6980 -860 {lab=ibc_b_f1}
N 6980 -800 6980 -760 {lab=ibc_b_f2}
N 6980 -700 6980 -680 {lab=ibc_b}
N 7220 -1000 7220 -960 {lab=vdd}
N 7220 -900 7220 -860 {lab=ibc_b_s1}
N 7220 -800 7220 -760 {lab=ibc_b_s2}
N 7220 -700 7220 -680 {lab=ibc_b}
N 6980 -680 7100 -680 {lab=ibc_b}
N 7100 -680 7220 -680 {lab=ibc_b}
N 7100 -680 7100 -640 {lab=ibc_b}
N 7020 -930 7100 -930 {lab=vbp2}
N 7100 -930 7180 -930 {lab=vbp2}
N 7020 -730 7100 -730 {lab=vbpc}
N 7100 -730 7180 -730 {lab=vbpc}
C {devices/lab_pin.sym} 7100 -930 0 0 {name=l151 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 7100 -730 0 0 {name=l152 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 7020 -830 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7180 -830 0 0 {name=l154 sig_type=std_logic lab=modeb}
C {devices/lab_wire.sym} 6980 -880 0 0 {name=l155 sig_type=std_logic lab=ibc_b_f1}
C {devices/lab_wire.sym} 6980 -780 0 0 {name=l156 sig_type=std_logic lab=ibc_b_f2}
C {devices/lab_wire.sym} 7220 -880 0 1 {name=l157 sig_type=std_logic lab=ibc_b_s1}
C {devices/lab_wire.sym} 7220 -780 0 1 {name=l158 sig_type=std_logic lab=ibc_b_s2}
N 6520 -240 6520 -200 {lab=vss}
N 6520 -340 6520 -300 {lab=ib3_b_f1}
N 6520 -440 6520 -400 {lab=ib3_b_f2}
N 6520 -520 6520 -500 {lab=ib3_b}
N 6760 -240 6760 -200 {lab=vss}
N 6760 -340 6760 -300 {lab=ib3_b_s1}
N 6760 -440 6760 -400 {lab=ib3_b_s2}
N 6760 -520 6760 -500 {lab=ib3_b}
N 6520 -520 6640 -520 {lab=ib3_b}
N 6640 -520 6760 -520 {lab=ib3_b}
N 6640 -560 6640 -520 {lab=ib3_b}
N 6560 -270 6640 -270 {lab=vbn2}
N 6640 -270 6720 -270 {lab=vbn2}
N 6560 -470 6640 -470 {lab=vbnc}
N 6640 -470 6720 -470 {lab=vbnc}
C {devices/lab_pin.sym} 6640 -270 0 0 {name=l171 sig_type=std_logic lab=vbn2}
C {devices/lab_pin.sym} 6640 -470 0 0 {name=l172 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 6560 -370 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6720 -370 0 0 {name=l174 sig_type=std_logic lab=mode}
C {devices/lab_wire.sym} 6520 -320 0 0 {name=l175 sig_type=std_logic lab=ib3_b_f1}
C {devices/lab_wire.sym} 6520 -420 0 0 {name=l176 sig_type=std_logic lab=ib3_b_f2}
C {devices/lab_wire.sym} 6760 -320 0 1 {name=l177 sig_type=std_logic lab=ib3_b_s1}
C {devices/lab_wire.sym} 6760 -420 0 1 {name=l178 sig_type=std_logic lab=ib3_b_s2}
T {MP*: 10 uA a half, two units;
32 um2 for about 1% half mismatch} 7340 -955 0 0 0.2 0.2 {}
T {MS*: series switch inside the cascode,
on (F) or off in narrow mode (S);
R_on 2.3 kOhm, 23 mV} 7340 -860 0 0 0.2 0.2 {}
T {MC*: cascode, < 0.4% change
over the pin range} 7340 -755 0 0 0.2 0.2 {}
T {MC*IB3*: cascode, < 0.2% change
over the pin range} 7340 -495 0 0 0.2 0.2 {}
T {MS*IB3*: as above; R_on 1.1 kOhm, 11 mV} 7340 -385 0 0 0.2 0.2 {}
T {MN*IB3*: 10 uA a half, two units;
16 um2 for about 1% half mismatch} 7340 -295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7780 -930 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7780 -270 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4360 -970 2 0 {name=Cw_vbp2 m=1 value=20f}
C {devices/capa.sym} 4520 -970 2 0 {name=Cw_vbpc m=1 value=20f}
C {devices/capa.sym} 4360 -230 0 0 {name=Cw_vbn2 m=1 value=20f}
C {devices/capa.sym} 4520 -230 0 0 {name=Cw_vbnc m=1 value=20f}
N 4360 -940 4360 -920 {lab=vbp2}
N 4520 -940 4520 -920 {lab=vbpc}
N 4360 -260 4360 -280 {lab=vbn2}
N 4520 -260 4520 -280 {lab=vbnc}
C {devices/lab_pin.sym} 4360 -920 0 0 {name=l33 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 4520 -920 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 4360 -280 0 0 {name=l35 sig_type=std_logic lab=vbn2}
C {devices/lab_pin.sym} 4520 -280 0 0 {name=l36 sig_type=std_logic lab=vbnc}
T {estimated wire loads,
200 um of route to the
sixteen halves} 4320 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 7800 -930 0 0 {name=RV1 L=196 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 7800 -270 0 0 {name=RV2 L=196 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8060 -270 0 0 {name=CV1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 7800 -1000 7800 -960 {lab=vdd}
N 7800 -900 7800 -300 {lab=vcm}
N 7800 -240 7800 -200 {lab=vss}
N 7800 -600 8060 -600 {lab=vcm}
N 8060 -600 8160 -600 {lab=vcm}
N 8060 -600 8060 -300 {lab=vcm}
N 8060 -240 8060 -200 {lab=vss}
T {91 kOhm, 10 uA; 0p69 wide
for about 1 mV sigma} 7820 -860 0 0 0.2 0.2 {}
T {lower half, as RV1} 7820 -360 0 0 0.2 0.2 {}
T {1.6 pF bypass; bottom plate
on vss shorts its parasitic} 8100 -360 0 0 0.2 0.2 {}
