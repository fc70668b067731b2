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
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=4.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=wl}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {fan-out near 4 into 32 access gates and 9.6 fF of wire} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=sel}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=wl}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {skewed for a fast rise, the fall is not timed} 40 140 0 0 0.2 0.2 {}
