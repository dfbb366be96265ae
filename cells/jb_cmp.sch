v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jb_cmp.sch  Clocked comparator of the RC tuning loop: sampled inputs, StrongARM, NOR latch} 60 -2200 0 0 0.6 0.6 {}
T {q = 1 when inp > inn at clk's rising edge, held until the next strobe. PMOS switches MSP, MSN open on clkd's edge, two inverters after clk, and hold inp and inn on CSP, CSN and the input gates;
ev then runs the StrongARM for one pulse (clkd and not clk_e, about 2.5 ns at ss), which resets it before g lets the switches close, so the StrongARM's kickback
lands on the hold capacitors, not on vth. The NOR latch keeps the decision. No static current in either clk state. Pins: inp (vc), inn (vth), clk, q, vdd, vss.
Figures (benches/cmp.sp, schematic; signoff sim benches/mc-cmp.toml cmp --corner tt,ss,ff,ss_hot,fs_hot --samples 0, and make mc-cmp):
offset -0.25 to +0.05 mV and hysteresis 0 to 0.1 mV at the five corners; offset sigma 1.17 mV, mean 0.14 mV over 40 samples at ss; delay at 1 mV 0.91 ns (ff)
to 2.17 ns (ss), at 10 mV 0.85 to 1.80 ns; kickback on inn 4.8 (ss) to 8.6 mV (ff), 0.013 to 0.035 mV left at the next strobe; clk low: 1.2 nA at ff. Input load while
tracking: 0.21 to 0.24 pF on inp (vc), 2.0 to 2.6 pF on inn (scratch .ac at tt, ss, ff).} 60 -2130 0 0 0.3 0.3 {}

C {devices/ipin.sym} 60 -900 0 0 {name=p1 lab=inp}
N 60 -900 140 -900 {lab=inp}
C {devices/lab_pin.sym} 140 -900 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/ipin.sym} 60 -700 0 0 {name=p2 lab=inn}
N 60 -700 140 -700 {lab=inn}
C {devices/lab_pin.sym} 140 -700 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/ipin.sym} 60 -1800 0 0 {name=p3 lab=clk}
N 60 -1800 140 -1800 {lab=clk}
C {devices/lab_pin.sym} 140 -1800 0 1 {name=l3 sig_type=std_logic lab=clk}
C {devices/opin.sym} 4400 -900 0 0 {name=p4 lab=q}
N 4320 -900 4400 -900 {lab=q}
C {devices/lab_pin.sym} 4320 -900 0 0 {name=l4 sig_type=std_logic lab=q}
C {devices/iopin.sym} 60 -1900 0 1 {name=p5 lab=vdd}
N 60 -1900 140 -1900 {lab=vdd}
C {devices/lab_pin.sym} 140 -1900 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 60 -100 0 1 {name=p6 lab=vss}
N 60 -100 140 -100 {lab=vss}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l6 sig_type=std_logic lab=vss}

T {Timing (supplies top and bottom of each inverter; clk enters at the left)} 140 -1760 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 200 -1640 0 0 {name=MC1P L=0.18 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 180 -1640 140 -1640 {lab=clk}
N 220 -1670 260 -1670 {lab=vdd}
N 220 -1610 260 -1610 {lab=clkb}
C {devices/lab_pin.sym} 140 -1640 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 260 -1670 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -1610 0 1 {name=l9 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -1440 0 0 {name=MC1N L=0.15 W=2 nf=1 body=vss ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 180 -1440 140 -1440 {lab=clk}
N 220 -1470 260 -1470 {lab=clkb}
N 220 -1410 260 -1410 {lab=vss}
C {devices/lab_pin.sym} 140 -1440 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 260 -1470 0 1 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 260 -1410 0 1 {name=l12 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 480 -1640 0 0 {name=MC2P L=0.18 W=8 nf=1 body=vdd ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 460 -1640 420 -1640 {lab=clkb}
N 500 -1670 540 -1670 {lab=vdd}
N 500 -1610 540 -1610 {lab=clkd}
C {devices/lab_pin.sym} 420 -1640 0 0 {name=l13 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 540 -1670 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -1610 0 1 {name=l15 sig_type=std_logic lab=clkd}
C {sky130_fd_pr/nfet3_01v8.sym} 480 -1440 0 0 {name=MC2N L=0.15 W=4 nf=1 body=vss ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 -1440 420 -1440 {lab=clkb}
N 500 -1470 540 -1470 {lab=clkd}
N 500 -1410 540 -1410 {lab=vss}
C {devices/lab_pin.sym} 420 -1440 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 540 -1470 0 1 {name=l17 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 540 -1410 0 1 {name=l18 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 760 -1640 0 0 {name=MD1P L=1 W=0.42 nf=1 body=vdd ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 740 -1640 700 -1640 {lab=clkd}
N 780 -1670 820 -1670 {lab=vdd}
N 780 -1610 820 -1610 {lab=e1}
C {devices/lab_pin.sym} 700 -1640 0 0 {name=l19 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 820 -1670 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -1610 0 1 {name=l21 sig_type=std_logic lab=e1}
C {sky130_fd_pr/nfet3_01v8.sym} 760 -1440 0 0 {name=MD1N L=1 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 -1440 700 -1440 {lab=clkd}
N 780 -1470 820 -1470 {lab=e1}
N 780 -1410 820 -1410 {lab=vss}
C {devices/lab_pin.sym} 700 -1440 0 0 {name=l22 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 820 -1470 0 1 {name=l23 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 820 -1410 0 1 {name=l24 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 1040 -1640 0 0 {name=MD2P L=1 W=0.42 nf=1 body=vdd ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -1640 980 -1640 {lab=e1}
N 1060 -1670 1100 -1670 {lab=vdd}
N 1060 -1610 1100 -1610 {lab=e2}
C {devices/lab_pin.sym} 980 -1640 0 0 {name=l25 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1100 -1670 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -1610 0 1 {name=l27 sig_type=std_logic lab=e2}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -1440 0 0 {name=MD2N L=1 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 -1440 980 -1440 {lab=e1}
N 1060 -1470 1100 -1470 {lab=e2}
N 1060 -1410 1100 -1410 {lab=vss}
C {devices/lab_pin.sym} 980 -1440 0 0 {name=l28 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1100 -1470 0 1 {name=l29 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1100 -1410 0 1 {name=l30 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 1320 -1640 0 0 {name=MD3P L=1 W=0.42 nf=1 body=vdd ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1300 -1640 1260 -1640 {lab=e2}
N 1340 -1670 1380 -1670 {lab=vdd}
N 1340 -1610 1380 -1610 {lab=e3}
C {devices/lab_pin.sym} 1260 -1640 0 0 {name=l31 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1380 -1670 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -1610 0 1 {name=l33 sig_type=std_logic lab=e3}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 -1440 0 0 {name=MD3N L=1 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1300 -1440 1260 -1440 {lab=e2}
N 1340 -1470 1380 -1470 {lab=e3}
N 1340 -1410 1380 -1410 {lab=vss}
C {devices/lab_pin.sym} 1260 -1440 0 0 {name=l34 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 1380 -1470 0 1 {name=l35 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1380 -1410 0 1 {name=l36 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 1600 -1640 0 0 {name=MD4P L=1 W=0.42 nf=1 body=vdd ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1580 -1640 1540 -1640 {lab=e3}
N 1620 -1670 1660 -1670 {lab=vdd}
N 1620 -1610 1660 -1610 {lab=clk_e}
C {devices/lab_pin.sym} 1540 -1640 0 0 {name=l37 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1660 -1670 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -1610 0 1 {name=l39 sig_type=std_logic lab=clk_e}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -1440 0 0 {name=MD4N L=1 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 -1440 1540 -1440 {lab=e3}
N 1620 -1470 1660 -1470 {lab=clk_e}
N 1620 -1410 1660 -1410 {lab=vss}
C {devices/lab_pin.sym} 1540 -1440 0 0 {name=l40 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1660 -1470 0 1 {name=l41 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 1660 -1410 0 1 {name=l42 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 1880 -1640 0 0 {name=MD5P L=0.25 W=0.84 nf=1 body=vdd ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1860 -1640 1820 -1640 {lab=clk_e}
N 1900 -1670 1940 -1670 {lab=vdd}
N 1900 -1610 1940 -1610 {lab=clk_eb}
C {devices/lab_pin.sym} 1820 -1640 0 0 {name=l43 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 1940 -1670 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -1610 0 1 {name=l45 sig_type=std_logic lab=clk_eb}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 -1440 0 0 {name=MD5N L=0.15 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1860 -1440 1820 -1440 {lab=clk_e}
N 1900 -1470 1940 -1470 {lab=clk_eb}
N 1900 -1410 1940 -1410 {lab=vss}
C {devices/lab_pin.sym} 1820 -1440 0 0 {name=l46 sig_type=std_logic lab=clk_e}
C {devices/lab_pin.sym} 1940 -1470 0 1 {name=l47 sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 1940 -1410 0 1 {name=l48 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 2160 -1640 0 0 {name=MD6P L=1.5 W=0.84 nf=1 body=vdd ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2140 -1640 2100 -1640 {lab=clk_eb}
N 2180 -1670 2220 -1670 {lab=vdd}
N 2180 -1610 2220 -1610 {lab=clk_p}
C {devices/lab_pin.sym} 2100 -1640 0 0 {name=l49 sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 2220 -1670 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -1610 0 1 {name=l51 sig_type=std_logic lab=clk_p}
C {sky130_fd_pr/nfet3_01v8.sym} 2160 -1440 0 0 {name=MD6N L=1.5 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2140 -1440 2100 -1440 {lab=clk_eb}
N 2180 -1470 2220 -1470 {lab=clk_p}
N 2180 -1410 2220 -1410 {lab=vss}
C {devices/lab_pin.sym} 2100 -1440 0 0 {name=l52 sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 2220 -1470 0 1 {name=l53 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 2220 -1410 0 1 {name=l54 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 2440 -1640 0 0 {name=MD7P L=0.5 W=0.84 nf=1 body=vdd ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2420 -1640 2380 -1640 {lab=clk_p}
N 2460 -1670 2500 -1670 {lab=vdd}
N 2460 -1610 2500 -1610 {lab=clk_pb}
C {devices/lab_pin.sym} 2380 -1640 0 0 {name=l55 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 2500 -1670 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 -1610 0 1 {name=l57 sig_type=std_logic lab=clk_pb}
C {sky130_fd_pr/nfet3_01v8.sym} 2440 -1440 0 0 {name=MD7N L=0.5 W=0.42 nf=1 body=vss ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2420 -1440 2380 -1440 {lab=clk_p}
N 2460 -1470 2500 -1470 {lab=clk_pb}
N 2460 -1410 2500 -1410 {lab=vss}
C {devices/lab_pin.sym} 2380 -1440 0 0 {name=l58 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 2500 -1470 0 1 {name=l59 sig_type=std_logic lab=clk_pb}
C {devices/lab_pin.sym} 2500 -1410 0 1 {name=l60 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2760 -1640 0 0 {name=MNA1 L=0.18 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 2740 -1640 2700 -1640 {lab=clkd}
N 2780 -1670 2820 -1670 {lab=vdd}
N 2780 -1610 2820 -1610 {lab=evb}
C {devices/lab_pin.sym} 2700 -1640 0 0 {name=l61 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 2820 -1670 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -1610 0 1 {name=l63 sig_type=std_logic lab=evb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3040 -1640 0 0 {name=MNA2 L=0.18 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3020 -1640 2980 -1640 {lab=clk_eb}
N 3060 -1670 3100 -1670 {lab=vdd}
N 3060 -1610 3100 -1610 {lab=evb}
C {devices/lab_pin.sym} 2980 -1640 0 0 {name=l64 sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 3100 -1670 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3100 -1610 0 1 {name=l66 sig_type=std_logic lab=evb}
C {sky130_fd_pr/nfet3_01v8.sym} 2760 -1440 0 0 {name=MNA3 L=0.15 W=4 nf=1 body=vss ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2740 -1440 2700 -1440 {lab=clkd}
N 2780 -1470 2820 -1470 {lab=evb}
N 2780 -1410 2820 -1410 {lab=na}
C {devices/lab_pin.sym} 2700 -1440 0 0 {name=l67 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 2820 -1470 0 1 {name=l68 sig_type=std_logic lab=evb}
C {devices/lab_pin.sym} 2820 -1410 0 1 {name=l69 sig_type=std_logic lab=na}
C {sky130_fd_pr/nfet3_01v8.sym} 3040 -1440 0 0 {name=MNA4 L=0.15 W=4 nf=1 body=vss ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3020 -1440 2980 -1440 {lab=clk_eb}
N 3060 -1470 3100 -1470 {lab=na}
N 3060 -1410 3100 -1410 {lab=vss}
C {devices/lab_pin.sym} 2980 -1440 0 0 {name=l70 sig_type=std_logic lab=clk_eb}
C {devices/lab_pin.sym} 3100 -1470 0 1 {name=l71 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 3100 -1410 0 1 {name=l72 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3320 -1640 0 0 {name=MEVP L=0.18 W=4 nf=1 body=vdd ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3300 -1640 3260 -1640 {lab=evb}
N 3340 -1670 3380 -1670 {lab=vdd}
N 3340 -1610 3380 -1610 {lab=ev}
C {devices/lab_pin.sym} 3260 -1640 0 0 {name=l73 sig_type=std_logic lab=evb}
C {devices/lab_pin.sym} 3380 -1670 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -1610 0 1 {name=l75 sig_type=std_logic lab=ev}
C {sky130_fd_pr/nfet3_01v8.sym} 3320 -1440 0 0 {name=MEVN L=0.15 W=2 nf=1 body=vss ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3300 -1440 3260 -1440 {lab=evb}
N 3340 -1470 3380 -1470 {lab=ev}
N 3340 -1410 3380 -1410 {lab=vss}
C {devices/lab_pin.sym} 3260 -1440 0 0 {name=l76 sig_type=std_logic lab=evb}
C {devices/lab_pin.sym} 3380 -1470 0 1 {name=l77 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 3380 -1410 0 1 {name=l78 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3600 -1640 0 0 {name=MGP L=0.15 W=8 nf=1 body=vdd ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3580 -1640 3540 -1640 {lab=clk_p}
N 3620 -1670 3660 -1670 {lab=clkd}
N 3620 -1610 3660 -1610 {lab=g}
C {devices/lab_pin.sym} 3540 -1640 0 0 {name=l79 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 3660 -1670 0 1 {name=l80 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 3660 -1610 0 1 {name=l81 sig_type=std_logic lab=g}
C {sky130_fd_pr/nfet3_01v8.sym} 3600 -1440 0 0 {name=MGN L=0.15 W=4 nf=1 body=vss ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3580 -1440 3540 -1440 {lab=clk_pb}
N 3620 -1470 3660 -1470 {lab=clkd}
N 3620 -1410 3660 -1410 {lab=g}
C {devices/lab_pin.sym} 3540 -1440 0 0 {name=l82 sig_type=std_logic lab=clk_pb}
C {devices/lab_pin.sym} 3660 -1470 0 1 {name=l83 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 3660 -1410 0 1 {name=l84 sig_type=std_logic lab=g}
C {sky130_fd_pr/nfet3_01v8.sym} 3880 -1440 0 0 {name=MGD L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3860 -1440 3820 -1440 {lab=clk_p}
N 3900 -1470 3940 -1470 {lab=g}
N 3900 -1410 3940 -1410 {lab=vss}
C {devices/lab_pin.sym} 3820 -1440 0 0 {name=l85 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 3940 -1470 0 1 {name=l86 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3940 -1410 0 1 {name=l87 sig_type=std_logic lab=vss}

C {devices/capa.sym} 4100 -1640 0 0 {name=CWG m=1 value=6f}
N 4100 -1670 4140 -1670 {lab=g}
N 4100 -1610 4140 -1610 {lab=vss}
C {devices/lab_pin.sym} 4140 -1670 0 1 {name=l88 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 4140 -1610 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4300 -1640 0 0 {name=CWEV m=1 value=7f}
N 4300 -1670 4340 -1670 {lab=ev}
N 4300 -1610 4340 -1610 {lab=vss}
C {devices/lab_pin.sym} 4340 -1670 0 1 {name=l90 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 4340 -1610 0 1 {name=l91 sig_type=std_logic lab=vss}

T {MC1, MC2  clkb, clkd: 2/0.18 over 2/0.15, then 8/0.18 over 4/0.15. clkd drives the switches' pass gate, ev's NAND and D1, so g rises
on an edge of its own, 0.13 (ff) to 0.27 ns (ss) after the strobe's half-supply point (tune bench's waves; design failures, T14).
Every PMOS that sits off across the supply while clk is low has L >= 0.18:
a 0.15 um PMOS leaks 96 nA/um at ff, 100 C, 1.98 V; 0.18 um, 2.9 nA/um; 0.25 um, 0.01 nA/um (scratch .op, kit models).
MD1-MD4  D1, four 0.42/1 inverters: clk_e follows clkd by about 2.5 ns at ss and 1.4 ns at ff, the evaluation pulse, longer than
a 1 mV decision (1.6 ns at ss). MD5 inverts it (clk_eb). MD6 (L = 1.5) and MD7: D2, clk_p about 2.9 ns (ss) to 1.5 ns (ff) later,
by when MRS has restored s: the switches close on a StrongARM in its reset state, so the charge they return to inp and inn
cancels what they took when they opened.
MNA1-MNA4, MEVP, MEVN  ev = clkd and not clk_e (NAND, then 4/0.18 over 2/0.15 into the tail and six precharge gates):
ev rises 0.06 (ff) to 0.14 ns (ss) after g, once the switches have opened.
MGP, MGN, MGD  g = clkd while clk_p is low (8/0.15 and 4/0.15 pass gate), pulled low from clk_p: the switches open on
clkd's edge and close when clk_p rises.} 140 -1340 0 0 0.25 0.25 {}
T {CWG, CWEV  estimated wiring: g 40 um to both switches,
ev 50 um to the tail and six precharge gates,
at 0.15 fF/um (metal 1 and 2 with fringe)} 4060 -1560 0 0 0.25 0.25 {}

T {Sampling (inputs at the left)} 300 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -900 0 0 {name=MSP L=0.15 W=20 nf=2 body=inp ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 480 -900 440 -900 {lab=g}
N 520 -930 560 -930 {lab=inp}
N 520 -870 560 -870 {lab=gp}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l92 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 560 -930 0 1 {name=l93 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 560 -870 0 1 {name=l94 sig_type=std_logic lab=gp}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -900 0 0 {name=MSN L=0.15 W=20 nf=2 body=inn ad=2.9 pd=20.58 as=5.8 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 780 -900 740 -900 {lab=g}
N 820 -930 860 -930 {lab=inn}
N 820 -870 860 -870 {lab=gn}
C {devices/lab_pin.sym} 740 -900 0 0 {name=l95 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 860 -930 0 1 {name=l96 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 860 -870 0 1 {name=l97 sig_type=std_logic lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -660 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 500 -690 540 -690 {lab=gp}
N 500 -630 540 -630 {lab=vss}
C {devices/lab_pin.sym} 540 -690 0 1 {name=l98 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -660 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 800 -690 840 -690 {lab=gn}
N 800 -630 840 -630 {lab=vss}
C {devices/lab_pin.sym} 840 -690 0 1 {name=l100 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -660 0 0 {name=CB model=cap_mim_m3_1 W=16 L=16 MF=4 spiceprefix=X}
N 1060 -690 1100 -690 {lab=inn}
N 1060 -630 1100 -630 {lab=vss}
C {devices/lab_pin.sym} 1100 -690 0 1 {name=l102 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 -460 0 0 {name=CWGP m=1 value=3f}
N 500 -490 540 -490 {lab=gp}
N 500 -430 540 -430 {lab=vss}
C {devices/lab_pin.sym} 540 -490 0 1 {name=l104 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 540 -430 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 -460 0 0 {name=CWGN m=1 value=3f}
N 800 -490 840 -490 {lab=gn}
N 800 -430 840 -430 {lab=vss}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l106 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 -460 0 0 {name=CWINP m=1 value=4f}
N 300 -490 340 -490 {lab=inp}
N 300 -430 340 -430 {lab=vss}
C {devices/lab_pin.sym} 340 -490 0 1 {name=l108 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 340 -430 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1060 -460 0 0 {name=CWINN m=1 value=4f}
N 1060 -490 1100 -490 {lab=inn}
N 1060 -430 1100 -430 {lab=vss}
C {devices/lab_pin.sym} 1100 -490 0 1 {name=l110 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l111 sig_type=std_logic lab=vss}
T {MSP, MSN  PMOS switches 20/0.15, two fingers, each in an n-well of its own on its input (at 0.79 VDD an NMOS would not conduct):
with no body effect they take over from the NMOS beside them lower down: at ss, cold, the pair stays under 20 kOhm over vc's
whole swing, where hvt switches in wells on vdd reached 0.4 MOhm at 0.55 VDD and the hold node caught up with vc late by each
corner's own amount (scratch .op; design failures, T14). The held inputs equal vc - vth 55 ps (ff) to 0.3 ns (ss) before
g's half-supply point (scratch runs of the loop at the five corners).
CSP, CSN  MIM 7 x 7 um (0.1 pF): hold capacitors; with the input gates they take the StrongARM's
kickback (about 0.45 V common mode at the gates), which no longer reaches vth. More would lag vc more.
CB  MIM 4 x 16 x 16 um (2.1 pF) on inn: while the switches open, inn's source then looks like vc's
(2.4 pF) and the switches' charge splits alike on both sides (without CB: 1.45 mV of offset at ff).
It also holds inn's kick to a few mV. vth's own settling time grows to 12 kOhm x 2.4 pF = 29 ns.
CWINP, CWINN, CWGP, CWGN  estimated wiring: inp and inn 30 um, gp and gn 20 um, at 0.15 fF/um.} 300 -360 0 0 0.25 0.25 {}

T {StrongARM (halves A and B side by side; vdd at the top, vss at the bottom)} 1240 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -1100 0 0 {name=MRA L=0.5 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1280 -1100 1240 -1100 {lab=ev}
N 1320 -1130 1360 -1130 {lab=vdd}
N 1320 -1070 1360 -1070 {lab=oa}
C {devices/lab_pin.sym} 1240 -1100 0 0 {name=l112 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 1360 -1130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -1070 0 1 {name=l114 sig_type=std_logic lab=oa}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1520 -1100 0 0 {name=MPA L=0.18 W=3 nf=1 body=vdd ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 1500 -1100 1460 -1100 {lab=ob}
N 1540 -1130 1580 -1130 {lab=vdd}
N 1540 -1070 1580 -1070 {lab=oa}
C {devices/lab_pin.sym} 1460 -1100 0 0 {name=l115 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1580 -1130 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -1070 0 1 {name=l117 sig_type=std_logic lab=oa}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1900 -1100 0 1 {name=MPB L=0.18 W=3 nf=1 body=vdd ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 1920 -1100 1960 -1100 {lab=oa}
N 1880 -1130 1840 -1130 {lab=vdd}
N 1880 -1070 1840 -1070 {lab=ob}
C {devices/lab_pin.sym} 1960 -1100 0 1 {name=l118 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1840 -1130 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 -1070 0 0 {name=l120 sig_type=std_logic lab=ob}
C {sky130_fd_pr/pfet3_01v8.sym} 2120 -1100 0 1 {name=MRB L=0.5 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2140 -1100 2180 -1100 {lab=ev}
N 2100 -1130 2060 -1130 {lab=vdd}
N 2100 -1070 2060 -1070 {lab=ob}
C {devices/lab_pin.sym} 2180 -1100 0 1 {name=l121 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 2060 -1130 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -1070 0 0 {name=l123 sig_type=std_logic lab=ob}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1300 -900 0 0 {name=MRXA L=0.18 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 1280 -900 1240 -900 {lab=ev}
N 1320 -930 1360 -930 {lab=vdd}
N 1320 -870 1360 -870 {lab=xa}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l124 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 1360 -930 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -870 0 1 {name=l126 sig_type=std_logic lab=xa}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 -900 0 0 {name=MNA L=0.15 W=20 nf=4 body=vss ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 -900 1460 -900 {lab=ob}
N 1540 -930 1580 -930 {lab=oa}
N 1540 -870 1580 -870 {lab=xa}
C {devices/lab_pin.sym} 1460 -900 0 0 {name=l127 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1580 -930 0 1 {name=l128 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1580 -870 0 1 {name=l129 sig_type=std_logic lab=xa}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -900 0 1 {name=MNB L=0.15 W=20 nf=4 body=vss ad=2.9 pd=21.16 as=4.35 ps=31.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 -900 1960 -900 {lab=oa}
N 1880 -930 1840 -930 {lab=ob}
N 1880 -870 1840 -870 {lab=xb}
C {devices/lab_pin.sym} 1960 -900 0 1 {name=l130 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1840 -930 0 0 {name=l131 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1840 -870 0 0 {name=l132 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2120 -900 0 1 {name=MRXB L=0.18 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 2140 -900 2180 -900 {lab=ev}
N 2100 -930 2060 -930 {lab=vdd}
N 2100 -870 2060 -870 {lab=xb}
C {devices/lab_pin.sym} 2180 -900 0 1 {name=l133 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 2060 -930 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -870 0 0 {name=l135 sig_type=std_logic lab=xb}

C {sky130_fd_pr/nfet3_01v8.sym} 1520 -700 0 0 {name=MIA L=0.5 W=80 nf=10 body=vss ad=11.6 pd=82.9 as=13.92 ps=99.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 -700 1460 -700 {lab=gp}
N 1540 -730 1580 -730 {lab=xa}
N 1540 -670 1580 -670 {lab=s}
C {devices/lab_pin.sym} 1460 -700 0 0 {name=l136 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1580 -730 0 1 {name=l137 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1580 -670 0 1 {name=l138 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 -700 0 1 {name=MIB L=0.5 W=80 nf=10 body=vss ad=11.6 pd=82.9 as=13.92 ps=99.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1920 -700 1960 -700 {lab=gn}
N 1880 -730 1840 -730 {lab=xb}
N 1880 -670 1840 -670 {lab=s}
C {devices/lab_pin.sym} 1960 -700 0 1 {name=l139 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1840 -730 0 0 {name=l140 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1840 -670 0 0 {name=l141 sig_type=std_logic lab=s}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1700 -560 0 0 {name=MRS L=0.18 W=4 nf=1 body=vdd ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 1680 -560 1640 -560 {lab=ev}
N 1720 -590 1760 -590 {lab=vdd}
N 1720 -530 1760 -530 {lab=s}
C {devices/lab_pin.sym} 1640 -560 0 0 {name=l142 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 1760 -590 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -530 0 1 {name=l144 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -420 0 0 {name=MT L=0.15 W=3 nf=1 body=vss ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1680 -420 1640 -420 {lab=ev}
N 1720 -450 1760 -450 {lab=s}
N 1720 -390 1760 -390 {lab=vss}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l145 sig_type=std_logic lab=ev}
C {devices/lab_pin.sym} 1760 -450 0 1 {name=l146 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1760 -390 0 1 {name=l147 sig_type=std_logic lab=vss}

C {devices/capa.sym} 1260 -280 0 0 {name=CWOA m=1 value=2f}
N 1260 -310 1300 -310 {lab=oa}
N 1260 -250 1300 -250 {lab=vss}
C {devices/lab_pin.sym} 1300 -310 0 1 {name=l148 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1420 -280 0 0 {name=CWXA m=1 value=1.5f}
N 1420 -310 1460 -310 {lab=xa}
N 1420 -250 1460 -250 {lab=vss}
C {devices/lab_pin.sym} 1460 -310 0 1 {name=l150 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1460 -250 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 -280 0 0 {name=CWS m=1 value=2f}
N 1700 -310 1740 -310 {lab=s}
N 1700 -250 1740 -250 {lab=vss}
C {devices/lab_pin.sym} 1740 -310 0 1 {name=l152 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 -280 0 0 {name=CWXB m=1 value=1.5f}
N 1980 -310 2020 -310 {lab=xb}
N 1980 -250 2020 -250 {lab=vss}
C {devices/lab_pin.sym} 2020 -310 0 1 {name=l154 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2140 -280 0 0 {name=CWOB m=1 value=2f}
N 2140 -310 2180 -310 {lab=ob}
N 2140 -250 2180 -250 {lab=vss}
C {devices/lab_pin.sym} 2180 -310 0 1 {name=l156 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2180 -250 0 1 {name=l157 sig_type=std_logic lab=vss}
T {MIA, MIB  80/0.5, ten fingers each, separate instances (one mismatch draw each): 40 um^2,
0.81 mV sigma for the pair (kit's matching constant with its short-channel factors); wide, so the
pair's overdrive stays low at the high input common mode and its gain before the latch is high.
MT  3/0.15 tail: a weak tail lets s sit higher, so the pair's overdrive falls and the latch NMOS's
mismatch refers to the input at 0.18 instead of 0.30 (tail 8/0.15; scratch runs with a gate shift).
MNA, MNB  20/0.15, four fingers: the largest mismatch term after the pair, about 0.7 mV at the input.
With MIA 64 and MNA 16 um the offset sigma was 1.14 mV and q came 1.54 ns after clk at ss (1 mV);
with 80 and 20 um, 1.04 mV and 1.74 ns; 96 and 24 um gave 1.95 ns (scratch, before clkd, which now adds about 0.4 ns at ss):
the StrongARM must resolve within ev's pulse, about 2.5 ns at ss.
MPA, MPB  3/0.18: refer to the input at 0.01 to 0.02.
MRA, MRB  1/0.5: precharge of oa, ob; the long channel halves their mismatch, which reaches the input
through their turn-off. MRXA, MRXB  1/0.18: precharge of xa, xb (no measurable effect on the offset).
MRS  4/0.18: precharges s to vdd, so every reset ends in the same state within the pulse
(left to the pair, s creeps up for tens of ns and drags the gates).
CWOA ... CWOB  estimated wiring: oa, ob 15 um; xa, xb 10 um; s 15 um, at 0.15 fF/um.} 1240 -180 0 0 0.25 0.25 {}

T {Buffers, NOR latch and output} 2440 -1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -1040 0 0 {name=MBAP L=0.25 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2480 -1040 2440 -1040 {lab=oa}
N 2520 -1070 2560 -1070 {lab=vdd}
N 2520 -1010 2560 -1010 {lab=sa}
C {devices/lab_pin.sym} 2440 -1040 0 0 {name=l158 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2560 -1070 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2560 -1010 0 1 {name=l160 sig_type=std_logic lab=sa}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -860 0 0 {name=MBAN L=0.15 W=0.5 nf=1 body=vss ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2480 -860 2440 -860 {lab=oa}
N 2520 -890 2560 -890 {lab=sa}
N 2520 -830 2560 -830 {lab=vss}
C {devices/lab_pin.sym} 2440 -860 0 0 {name=l161 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 2560 -890 0 1 {name=l162 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 2560 -830 0 1 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2780 -1040 0 0 {name=MBBP L=0.25 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 2760 -1040 2720 -1040 {lab=ob}
N 2800 -1070 2840 -1070 {lab=vdd}
N 2800 -1010 2840 -1010 {lab=sb}
C {devices/lab_pin.sym} 2720 -1040 0 0 {name=l164 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2840 -1070 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2840 -1010 0 1 {name=l166 sig_type=std_logic lab=sb}
C {sky130_fd_pr/nfet3_01v8.sym} 2780 -860 0 0 {name=MBBN L=0.15 W=0.5 nf=1 body=vss ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2760 -860 2720 -860 {lab=ob}
N 2800 -890 2840 -890 {lab=sb}
N 2800 -830 2840 -830 {lab=vss}
C {devices/lab_pin.sym} 2720 -860 0 0 {name=l167 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 2840 -890 0 1 {name=l168 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2840 -830 0 1 {name=l169 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3100 -1100 0 0 {name=MS1P L=0.18 W=3 nf=1 body=vdd ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3080 -1100 3040 -1100 {lab=sb}
N 3120 -1130 3160 -1130 {lab=vdd}
N 3120 -1070 3160 -1070 {lab=n1}
C {devices/lab_pin.sym} 3040 -1100 0 0 {name=l170 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 3160 -1130 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3160 -1070 0 1 {name=l172 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3100 -960 0 0 {name=MS2P L=0.18 W=3 nf=1 body=vdd ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3080 -960 3040 -960 {lab=qbl}
N 3120 -990 3160 -990 {lab=n1}
N 3120 -930 3160 -930 {lab=ql}
C {devices/lab_pin.sym} 3040 -960 0 0 {name=l173 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 3160 -990 0 1 {name=l174 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3160 -930 0 1 {name=l175 sig_type=std_logic lab=ql}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 -800 0 0 {name=MS1N L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3080 -800 3040 -800 {lab=sb}
N 3120 -830 3160 -830 {lab=ql}
N 3120 -770 3160 -770 {lab=vss}
C {devices/lab_pin.sym} 3040 -800 0 0 {name=l176 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 3160 -830 0 1 {name=l177 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 3160 -770 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 -660 0 0 {name=MS2N L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3080 -660 3040 -660 {lab=qbl}
N 3120 -690 3160 -690 {lab=ql}
N 3120 -630 3160 -630 {lab=vss}
C {devices/lab_pin.sym} 3040 -660 0 0 {name=l179 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 3160 -690 0 1 {name=l180 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 3160 -630 0 1 {name=l181 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3400 -1100 0 0 {name=MR1P L=0.18 W=3 nf=1 body=vdd ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3380 -1100 3340 -1100 {lab=sa}
N 3420 -1130 3460 -1130 {lab=vdd}
N 3420 -1070 3460 -1070 {lab=n2}
C {devices/lab_pin.sym} 3340 -1100 0 0 {name=l182 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 3460 -1130 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3460 -1070 0 1 {name=l184 sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3400 -960 0 0 {name=MR2P L=0.18 W=3 nf=1 body=vdd ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 3380 -960 3340 -960 {lab=ql}
N 3420 -990 3460 -990 {lab=n2}
N 3420 -930 3460 -930 {lab=qbl}
C {devices/lab_pin.sym} 3340 -960 0 0 {name=l185 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 3460 -990 0 1 {name=l186 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3460 -930 0 1 {name=l187 sig_type=std_logic lab=qbl}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 -800 0 0 {name=MR1N L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3380 -800 3340 -800 {lab=sa}
N 3420 -830 3460 -830 {lab=qbl}
N 3420 -770 3460 -770 {lab=vss}
C {devices/lab_pin.sym} 3340 -800 0 0 {name=l188 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 3460 -830 0 1 {name=l189 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 3460 -770 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 -660 0 0 {name=MR2N L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3380 -660 3340 -660 {lab=ql}
N 3420 -690 3460 -690 {lab=qbl}
N 3420 -630 3460 -630 {lab=vss}
C {devices/lab_pin.sym} 3340 -660 0 0 {name=l191 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 3460 -690 0 1 {name=l192 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 3460 -630 0 1 {name=l193 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet3_01v8.sym} 3760 -1040 0 0 {name=MO1P L=0.25 W=4 nf=1 body=vdd ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 3740 -1040 3700 -1040 {lab=qbl}
N 3780 -1070 3820 -1070 {lab=vdd}
N 3780 -1010 3820 -1010 {lab=q}
C {devices/lab_pin.sym} 3700 -1040 0 0 {name=l194 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 3820 -1070 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -1010 0 1 {name=l196 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet3_01v8.sym} 3760 -860 0 0 {name=MO1N L=0.15 W=2 nf=1 body=vss ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 3740 -860 3700 -860 {lab=qbl}
N 3780 -890 3820 -890 {lab=q}
N 3780 -830 3820 -830 {lab=vss}
C {devices/lab_pin.sym} 3700 -860 0 0 {name=l197 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 3820 -890 0 1 {name=l198 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3820 -830 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 4040 -1040 0 0 {name=MO2P L=0.25 W=4 nf=1 body=vdd ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 4020 -1040 3980 -1040 {lab=ql}
N 4060 -1070 4100 -1070 {lab=vdd}
N 4060 -1010 4100 -1010 {lab=qd}
C {devices/lab_pin.sym} 3980 -1040 0 0 {name=l200 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 4100 -1070 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4100 -1010 0 1 {name=l202 sig_type=std_logic lab=qd}
C {sky130_fd_pr/nfet3_01v8.sym} 4040 -860 0 0 {name=MO2N L=0.15 W=2 nf=1 body=vss ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 4020 -860 3980 -860 {lab=ql}
N 4060 -890 4100 -890 {lab=qd}
N 4060 -830 4100 -830 {lab=vss}
C {devices/lab_pin.sym} 3980 -860 0 0 {name=l203 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 4100 -890 0 1 {name=l204 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 4100 -830 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3760 -660 0 0 {name=CWQ m=1 value=1.5f}
N 3760 -690 3800 -690 {lab=q}
N 3760 -630 3800 -630 {lab=vss}
C {devices/lab_pin.sym} 3800 -690 0 1 {name=l206 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3800 -630 0 1 {name=l207 sig_type=std_logic lab=vss}
T {MBAP/MBAN, MBBP/MBBN  1/0.25 over 0.5/0.15: sa = not oa, sb = not ob. In every reset both sit low,
so the latch loads oa and ob alike whatever q holds (wired straight to the StrongARM, a NAND
latch gave 14 mV of hysteresis in a scratch run).
MS1P ... MR2N  NOR latch, ql = nor(sb, qbl), qbl = nor(sa, ql); PMOS 3/0.18 in series, NMOS 1/0.15:
set by the buffer that rises, held through the precharge while both are low.
MO1P/MO1N  4/0.25 over 2/0.15: q = not qbl into the flip-flop's D pin and wire (12 fF, bench).
MO2P/MO2N  the same on ql (qd unused), so both latch nodes carry the same load.
CWQ  estimated wiring of q inside the cell, 10 um.} 2440 -560 0 0 0.25 0.25 {}
T {MSPN, MSNN  2/0.15 NMOS beside the PMOS switches, on gb: the hold capacitors follow inp from vss, where the PMOS is off,} 300 -680 0 0 0.25 0.25 {}
T {so the replica sees one fixed capacitance through its window rather than the last sample's charge (design failures, T9).} 300 -656 0 0 0.25 0.25 {}
T {At the strobe inp and inn sit near 0.79 VDD, where these NMOS are off: the PMOS alone samples.} 300 -632 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -760 0 0 {name=MSPN L=0.15 W=2 nf=1 body=vss ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -790 0 1 {name=l208 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l209 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l210 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -760 0 0 {name=MSNN L=0.15 W=2 nf=1 body=vss ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l211 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l212 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l213 sig_type=std_logic lab=gn}
T {MGIP, MGIN  1/0.15 and 0.5/0.15: gb = not g} 4420 -1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 4460 -1560 0 0 {name=MGIP L=0.15 W=1 nf=1 body=vdd ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4460 -1460 0 0 {name=MGIN L=0.15 W=0.5 nf=1 body=vss ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 -1590 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4440 -1560 0 0 {name=l215 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 4440 -1460 0 0 {name=l216 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 4480 -1430 0 1 {name=l217 sig_type=std_logic lab=vss}
N 4480 -1530 4480 -1510 {lab=gb}
N 4480 -1510 4480 -1490 {lab=gb}
C {devices/lab_wire.sym} 4480 -1510 0 1 {name=l218 sig_type=std_logic lab=gb}
