v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=wl}
C {iopin.sym} -600 -350 0 0 {name=p2 lab=rbl}
C {iopin.sym} -600 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -250 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=M1 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l1 lab=rbl}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=wl}
C {lab_pin.sym} -280 -70 0 0 {name=l3 lab=q}
C {lab_pin.sym} -280 -100 0 0 {name=l4 lab=vss}
T {same as the bitcell access} -360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=q}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
T {same as the bitcell, held off} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {same as the bitcell pull-down, held on} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M4 W=0.42 L=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=q}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vdd}
T {same as the bitcell} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=q}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
T {same as the bitcell} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M6 W=0.42 L=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 720 -70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -100 0 0 {name=l24 lab=vss}
T {kept for the wordline load} 740 -180 0 0 0.2 0.2 {}
T {The qb side is tied to vdd, so q is held low through M3 exactly as in a data cell that reads a 0 on the bl side. Tying q straight to vss would skip M3 and give a larger current than a data cell.} -360 100 0 0 0.2 0.2 {}
