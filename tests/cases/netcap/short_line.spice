.subckt pair out0 outb0 vss
C0 out0 vss
.ends pair
