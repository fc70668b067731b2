.subckt pair out0 outb0 vss
X0 out0 outb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
