.subckt rusense clk q0 vss
xsa se bl blb out outb vss vss rs_sense_amp
.ends rusense
