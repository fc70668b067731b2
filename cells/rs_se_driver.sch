v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=se_in}
C {ipin.sym} -300 -50 0 0 {name=p2 lab=ren}
C {ipin.sym} -300 0 0 0 {name=p3 lab=act}
C {opin.sym} -200 -100 0 0 {name=p4 lab=se}
C {iopin.sym} -300 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
T {NAND3, SE_IN ON TOP OF THE STACK} 160 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=se_in}
C {lab_pin.sym} 220 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l3 lab=gate_b}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l5 lab=ren}
C {lab_pin.sym} 520 -330 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l7 lab=gate_b}
C {lab_pin.sym} 520 -300 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l9 lab=act}
C {lab_pin.sym} 820 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l11 lab=gate_b}
C {lab_pin.sym} 820 -300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M4 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l13 lab=se_in}
C {lab_pin.sym} 220 -130 0 0 {name=l14 lab=gate_b}
C {lab_pin.sym} 220 -70 0 0 {name=l15 lab=stack_1}
C {lab_pin.sym} 220 -100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M5 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l17 lab=ren}
C {lab_pin.sym} 520 -130 0 0 {name=l18 lab=stack_1}
C {lab_pin.sym} 520 -70 0 0 {name=l19 lab=stack_2}
C {lab_pin.sym} 520 -100 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l21 lab=act}
C {lab_pin.sym} 820 -130 0 0 {name=l22 lab=stack_2}
C {lab_pin.sym} 820 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=vss}
T {3x stack at 2.5 um, fall near the rise; stack and pmos (2 um) widened from 1.5 and 1 um for the 9 fF of wire on gate_b in the drawn column} 160 -380 0 0 0.2 0.2 {}
T {TAPERED CHAIN, THREE INVERTERS} 1060 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M7 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l25 lab=gate_b}
C {lab_pin.sym} 1120 -330 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1120 -270 0 0 {name=l27 lab=chain_1}
C {lab_pin.sym} 1120 -300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M8 W=2.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l29 lab=gate_b}
C {lab_pin.sym} 1120 -130 0 0 {name=l30 lab=chain_1}
C {lab_pin.sym} 1120 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M9 W=10 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l33 lab=chain_1}
C {lab_pin.sym} 1420 -330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1420 -270 0 0 {name=l35 lab=chain_2}
C {lab_pin.sym} 1420 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M10 W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l37 lab=chain_1}
C {lab_pin.sym} 1420 -130 0 0 {name=l38 lab=chain_2}
C {lab_pin.sym} 1420 -70 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1420 -100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M11 W=20.4 L=0.15 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l41 lab=chain_2}
C {lab_pin.sym} 1720 -330 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1720 -270 0 0 {name=l43 lab=se}
C {lab_pin.sym} 1720 -300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M12 W=10.2 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l45 lab=chain_2}
C {lab_pin.sym} 1720 -130 0 0 {name=l46 lab=se}
C {lab_pin.sym} 1720 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -100 0 0 {name=l48 lab=vss}
T {2.5, 5 and 10.2 units of 2/1 um, the last in 12 fingers. The last stage is near the 11.6 units that make size picks for 16 amplifiers and the trunk (149.9 fF). The amplifiers' 0.84 um precharge devices took load off se, so the stage came down from 15.3 units to keep se where it was against the data wordline: 15.3 units would bring se 7 ps earlier at tt and take that much differential from the bitlines. With the schematic columns and 1 um precharge devices, a driver of 10.96 units drew 0.5 pJ a read more than one of 15.3 (energy bench at tt), since the amplifiers' precharge devices and tail conduct together while se slews. The first two stages are 2.5 and 1.3 times the first cut, as the drawn column hangs 8 and 11 fF of wire on their outputs: with 1 and 3.9 units se came 339 ps after se_in at tt with the extracted slice, against 231 ps in the schematic} 1060 -380 0 0 0.2 0.2 {}
