v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=sel}
C {opin.sym} -400 -150 0 0 {name=p2 lab=wl}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -50 0 0 {name=p4 lab=vss}
T {THREE INVERTERS AT RATIO 2.7 INTO 16 CELLS AND 10 FF OF WIRE, AS MAKE SIZE PICKS} -20 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=sel_b}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {unit inverter, fan-out near 2.7 on the NAND3} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=sel_b}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {half of M1} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M3 W=5.4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=sel_b}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=wl_b}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
T {2.7 times M1} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=2.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=sel_b}
C {lab_pin.sym} 320 70 0 0 {name=l14 lab=wl_b}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {2.7 times M2} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M5 W=14.5 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=wl_b}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=wl}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vdd}
T {2.7 times M3, into 74 fF} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 W=7.2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=wl_b}
C {lab_pin.sym} 620 70 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
T {2.7 times M4} 640 140 0 0 0.2 0.2 {}
