v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jb_modesw.sch  Narrow-mode transmission gate at the virtual ground} 80 -960 0 0 0.6 0.6 {}
T {Closes when en is low (narrow mode): MN1 takes the inverted pin, MP1 the pin itself.} 80 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} 160 -200 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 1320 -500 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 240 -400 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 80 -800 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 80 0 0 1 {name=p5 lab=vss}

N 80 -800 1100 -800 {lab=vdd}
N 1100 -800 1440 -800 {lab=vdd}
N 80 0 1200 0 {lab=vss}
N 1200 0 1440 0 {lab=vss}

N 240 -400 380 -400 {lab=en}
N 380 -450 380 -400 {lab=en}
N 380 -400 380 -350 {lab=en}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -450 0 0 {name=MIP L=0.15 W=2 nf=1 body=vdd ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -350 0 0 {name=MIN L=0.15 W=1 nf=1 body=vss ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 420 -480 420 -510 {lab=vdd}
N 420 -510 390 -510 {lab=vdd}
C {devices/lab_pin.sym} 390 -510 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 420 -320 420 -290 {lab=vss}
N 420 -290 390 -290 {lab=vss}
C {devices/lab_pin.sym} 390 -290 0 0 {name=l2 sig_type=std_logic lab=vss}
N 420 -420 420 -400 {lab=enb}
N 420 -400 420 -380 {lab=enb}
N 420 -400 500 -400 {lab=enb}
N 500 -400 580 -400 {lab=enb}
C {devices/lab_wire.sym} 500 -400 0 0 {name=l3 sig_type=std_logic lab=enb}
T {MIP, MIN  static inverter, minimum size:} 240 -150 0 0 0.25 0.25 {}
T {0.23 pF of MN1 gate settles in ns} 240 -126 0 0 0.25 0.25 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 2 1 {name=MN1 L=0.35 W=80 nf=16 ad=11.6 pd=84.64 as=13.05 ps=95.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 1 {name=MP1 L=0.35 W=98 nf=14 ad=14.21 pd=102.06 as=16.24 ps=116.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 620 -400 750 -400 {lab=b}
N 880 -400 750 -400 {lab=b}
N 750 -400 750 -500 {lab=b}
N 620 -430 620 -500 {lab=b}
N 880 -430 880 -500 {lab=b}
N 620 -500 750 -500 {lab=b}
N 750 -500 880 -500 {lab=b}
N 880 -500 1100 -500 {lab=b}
N 1100 -500 1200 -500 {lab=b}
N 1200 -500 1320 -500 {lab=b}
N 620 -370 620 -200 {lab=a}
N 880 -370 880 -200 {lab=a}
N 160 -200 620 -200 {lab=a}
N 620 -200 880 -200 {lab=a}
N 920 -400 950 -400 {lab=en}
C {devices/lab_pin.sym} 950 -400 0 1 {name=l4 sig_type=std_logic lab=en}
T {MN1  80/0.35, 16 fingers of 5 um, body on b in its own p-well.} 480 -760 0 0 0.25 0.25 {}
T {MP1  98/0.35, 14 fingers of 7 um (the model stops at 100 um),} 480 -736 0 0 0.25 0.25 {}
T {body on b in its own n-well: no body effect, and it holds R_on} 480 -712 0 0 0.25 0.25 {}
T {where MN1 is mobility-limited, hot. In the filter 54 Ohm at ss,} 480 -688 0 0 0.25 0.25 {}
T {1.62 V, 100 C and 49 Ohm at -20 C (at most 65 Ohm,} 480 -664 0 0 0.25 0.25 {}
T {with 3.25 pF of bank B behind it).} 480 -640 0 0 0.25 0.25 {}

C {devices/capa.sym} 1100 -650 2 0 {name=CPW m=1 value=51f}
N 1100 -680 1100 -800 {lab=vdd}
N 1100 -620 1100 -500 {lab=b}
T {CPW  p-well to deep n-well, 130 um^2} 1120 -760 0 0 0.25 0.25 {}
T {and 49 um at 0.9 V reverse, estimated} 1120 -736 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 -250 0 0 {name=CNW m=1 value=34f}
N 1200 -500 1200 -280 {lab=b}
N 1200 -220 1200 0 {lab=vss}
T {CNW  n-well of MP1 to substrate,} 1180 -150 0 1 0.25 0.25 {}
T {164 um^2 and 54 um at 0.9 V} 1180 -126 0 1 0.25 0.25 {}
T {reverse, estimated} 1180 -102 0 1 0.25 0.25 {}
C {devices/capa.sym} 1440 -400 0 0 {name=CDNW m=1 value=72f}
N 1440 -800 1440 -430 {lab=vdd}
N 1440 -370 1440 0 {lab=vss}
T {CDNW  deep n-well to} 1420 -330 0 1 0.25 0.25 {}
T {substrate, 244 um^2 at} 1420 -306 0 1 0.25 0.25 {}
T {zero bias, estimated} 1420 -282 0 1 0.25 0.25 {}
