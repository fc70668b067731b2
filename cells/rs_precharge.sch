v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=pre_n}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=bl}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=blb}
C {iopin.sym} -400 -50 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pre_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {0.84/0.15, two fingers at minimum width: less gate on pre_n and less drain on the bitline. 2 um drew 0.3 pJ a read more than 1.25 um with its pre_n driver (energy bench at tt); the reads that follow writes in the read and strobe benches check the restore} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pre_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=blb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {matches M1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bl}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pre_n}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=blb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {0.42/0.15: equalizer, at minimum width} 640 40 0 0 0.2 0.2 {}
