.subckt pair out0 outb0 vss
C0 out0 vss 2f
C1 outb0 vss one
.ends pair
