v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=wen}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=din}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=bl}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=blb}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {DIN INVERTER} -20 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=din}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=din_b}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {drives one stack gate} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=din_b}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=din}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
T {half of M1} 40 -60 0 0 0.2 0.2 {}
T {BLB PULL-DOWN} 280 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=blb}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=wen}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=mid_blb}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vss}
T {wen on the bitline side, off in a read} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=mid_blb}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=din}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {stack of 2 beats the cell pull-up} 340 140 0 0 0.2 0.2 {}
T {BL PULL-DOWN} 680 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l17 lab=bl}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=wen}
C {lab_pin.sym} 720 -70 0 0 {name=l19 lab=mid_bl}
C {lab_pin.sym} 720 -100 0 0 {name=l20 lab=vss}
T {matches M3} 740 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=mid_bl}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=din_b}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=vss}
T {matches M4} 740 140 0 0 0.2 0.2 {}
