* Bench drivers of kit transistors, so that every input sees a real source impedance and real edges

* SOURCE INVERTER
.subckt tb_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tb_inv

* NON-INVERTING DRIVER
.subckt tb_buf in out vdd vss
x1 in mid vdd vss tb_inv
x2 mid out vdd vss tb_inv
.ends tb_buf
