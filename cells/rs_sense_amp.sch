v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=se}
C {ipin.sym} -300 -50 0 0 {name=p2 lab=bl}
C {ipin.sym} -300 0 0 0 {name=p3 lab=blb}
C {opin.sym} -200 -100 0 0 {name=p4 lab=out}
C {opin.sym} -200 -50 0 0 {name=p5 lab=outb}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p7 lab=vss}
T {PMOS LATCH PAIR} 160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=out}
C {lab_pin.sym} 220 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l3 lab=outb}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l5 lab=outb}
C {lab_pin.sym} 520 -330 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l7 lab=out}
C {lab_pin.sym} 520 -300 0 0 {name=l8 lab=vdd}
T {1/0.15: its mismatch barely reaches the input (gate-shift run at tt), and it only holds the high side up, so it is kept small to lighten out and outb} 160 -380 0 0 0.2 0.2 {}
T {PRECHARGE, OFF WHILE SE IS HIGH} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l9 lab=se}
C {lab_pin.sym} 820 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l11 lab=outb}
C {lab_pin.sym} 820 -300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l13 lab=se}
C {lab_pin.sym} 1120 -330 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1120 -270 0 0 {name=l15 lab=out}
C {lab_pin.sym} 1120 -300 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l17 lab=se}
C {lab_pin.sym} 1420 -330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1420 -270 0 0 {name=l19 lab=pair_bl}
C {lab_pin.sym} 1420 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l21 lab=se}
C {lab_pin.sym} 1720 -330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1720 -270 0 0 {name=l23 lab=pair_blb}
C {lab_pin.sym} 1720 -300 0 0 {name=l24 lab=vdd}
T {0.84/0.15 (two fingers at minimum width) on out and outb and on the pair drains, for less load on se: they reset the amplifier within the 3 ns with se low of the offset bench, less than a 5 ns cycle leaves, but not within 1 ns, and 2 um on the pair drains drew 0.2 pJ a read more (energy bench at tt)} 760 -380 0 0 0.2 0.2 {}
T {NMOS LATCH PAIR} 160 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 W=5 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=out}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=pair_bl}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M4 W=5 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l29 lab=outb}
C {lab_pin.sym} 520 -30 0 0 {name=l30 lab=out}
C {lab_pin.sym} 520 30 0 0 {name=l31 lab=pair_blb}
C {lab_pin.sym} 520 0 0 0 {name=l32 lab=vss}
T {5/0.15 in 4 fingers, as drawn: its mismatch reaches the input at gain 0.9, so it is sized by read energy against offset (3.1 mV sigma at 12 um, 3.4 mV at 8 um, offset bench at tt); 6 um drew 0.15 pJ a read more (energy bench at tt). The short channel takes gate load off out and outb, which the drawn column already loads with 11 fF of wire each} 160 -80 0 0 0.2 0.2 {}
T {INPUT PAIR} 160 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1 W=16 L=0.35 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l33 lab=bl}
C {lab_pin.sym} 220 270 0 0 {name=l34 lab=pair_bl}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M2 W=16 L=0.35 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l37 lab=blb}
C {lab_pin.sym} 520 270 0 0 {name=l38 lab=pair_blb}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=vss}
T {16/0.35 in 8 fingers of 2 um, as drawn: its channel noise is most of the latch noise power (0.94, 1.05 and 1.14 mV rms at tt, ss_1v62_m40 and sf_1v62_125, noise bench), and 18 um drew 0.2 pJ a read more (energy bench at tt)} 160 220 0 0 0.2 0.2 {}
T {TAIL} 160 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M11 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l41 lab=se}
C {lab_pin.sym} 220 570 0 0 {name=l42 lab=tail}
C {lab_pin.sym} 220 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l44 lab=vss}
T {3/0.15 in 2 fingers: sets the pair's overdrive and the resolution time, and loads se. 3.5 um drew about 0.1 pJ a read more (energy bench at tt), and 2.5 um gave 3.489 ns of access at ss_1v62_m40 against 3.463 ns (read bench, extracted slice)} 160 520 0 0 0.2 0.2 {}
