* two columns, hand-written
.subckt pair out0 outb0 out1 outb1 vss
X0 out0 outb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 out0 vss 2f
C1 outb0 vss 1.5e-15
C2 out0 outb0 0.5f
C3 out1 vss 1e-15
C4 outb1 vss 3000a
C5 out1 outb1 0.25f
.ends pair
