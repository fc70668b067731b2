v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=out}
C {ipin.sym} -300 -50 0 0 {name=p2 lab=outb}
C {opin.sym} -200 -100 0 0 {name=p3 lab=q}
C {iopin.sym} -300 100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vss}
T {INPUT INVERTERS} 160 -420 0 0 0.3 0.3 {}
T {Both inverters sit in the same state while the amplifier precharges, so out and outb
see equal loads whatever the latch holds. The amplifier is very sensitive to unequal
output loads: in a transient run at tt, 1 fF more on outb moved its offset past 40 mV.} 160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=outb}
C {lab_pin.sym} 220 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -270 0 0 {name=l3 lab=set}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=outb}
C {lab_pin.sym} 220 -130 0 0 {name=l6 lab=set}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l9 lab=out}
C {lab_pin.sym} 520 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l11 lab=reset}
C {lab_pin.sym} 520 -300 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l13 lab=out}
C {lab_pin.sym} 520 -130 0 0 {name=l14 lab=reset}
C {lab_pin.sym} 520 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l16 lab=vss}
T {2/0.15 and 1/0.15: 2:1 keeps the threshold below the common-mode dip of out and outb. Against 2.5/1.26 it saves 0.04 pJ a read for 12 ps more from out to q (energy and strobe benches at tt). 3 um here with a 4.5 um q pull-up took about 100 ps off out to q at ss_1v62_m40 with the drawn column's wiring, but read energy has less room than access} 160 -380 0 0 0.2 0.2 {}
T {NOR LATCH, STATE HIGH AFTER OUTB FELL} 760 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l17 lab=state}
C {lab_pin.sym} 820 -330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -270 0 0 {name=l19 lab=series_a}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l21 lab=set}
C {lab_pin.sym} 1120 -330 0 0 {name=l22 lab=series_a}
C {lab_pin.sym} 1120 -270 0 0 {name=l23 lab=state_b}
C {lab_pin.sym} 1120 -300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l25 lab=set}
C {lab_pin.sym} 820 -130 0 0 {name=l26 lab=state_b}
C {lab_pin.sym} 820 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l29 lab=state}
C {lab_pin.sym} 1120 -130 0 0 {name=l30 lab=state_b}
C {lab_pin.sym} 1120 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l33 lab=state_b}
C {lab_pin.sym} 1420 -330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1420 -270 0 0 {name=l35 lab=series_b}
C {lab_pin.sym} 1420 -300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l37 lab=reset}
C {lab_pin.sym} 1720 -330 0 0 {name=l38 lab=series_b}
C {lab_pin.sym} 1720 -270 0 0 {name=l39 lab=state}
C {lab_pin.sym} 1720 -300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l41 lab=reset}
C {lab_pin.sym} 1420 -130 0 0 {name=l42 lab=state}
C {lab_pin.sym} 1420 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l45 lab=state_b}
C {lab_pin.sym} 1720 -130 0 0 {name=l46 lab=state}
C {lab_pin.sym} 1720 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1720 -100 0 0 {name=l48 lab=vss}
T {set and reset devices wide, feedback devices at 0.5 um to lighten set, reset and state_b} 760 -380 0 0 0.2 0.2 {}
T {Q DRIVER, Q = NOR(STATE_B, RESET)} 1960 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l49 lab=reset}
C {lab_pin.sym} 2020 -330 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 2020 -270 0 0 {name=l51 lab=series_q}
C {lab_pin.sym} 2020 -300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M14 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 0 {name=l53 lab=state_b}
C {lab_pin.sym} 2320 -330 0 0 {name=l54 lab=series_q}
C {lab_pin.sym} 2320 -270 0 0 {name=l55 lab=q}
C {lab_pin.sym} 2320 -300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l57 lab=state_b}
C {lab_pin.sym} 2020 -130 0 0 {name=l58 lab=q}
C {lab_pin.sym} 2020 -70 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 -100 0 0 {name=l61 lab=reset}
C {lab_pin.sym} 2320 -130 0 0 {name=l62 lab=q}
C {lab_pin.sym} 2320 -70 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2320 -100 0 0 {name=l64 lab=vss}
T {Reset pulls q low one gate after out falls. Series pull-up of 3 um for 10 fF: 4 um drew 0.1 pJ a read more (energy bench at tt)} 1960 -380 0 0 0.2 0.2 {}
