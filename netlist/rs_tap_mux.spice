* rs_tap_mux: code decoder and the first three levels of the balanced 8:1 mux, the same in both lines
.subckt rs_tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 c0 c1 c2 half0_b half1_b vdd vss
xdecode c0 c1 c2 s0 s1 s2 s3 s4 s5 s6 s7 vdd vss rs_code_decoder

* SELECT GATES
xselect0 tap0 s0 chosen0_b vdd vss rs_mux_select
xselect1 tap1 s1 chosen1_b vdd vss rs_mux_select
xselect2 tap2 s2 chosen2_b vdd vss rs_mux_select
xselect3 tap3 s3 chosen3_b vdd vss rs_mux_select
xselect4 tap4 s4 chosen4_b vdd vss rs_mux_select
xselect5 tap5 s5 chosen5_b vdd vss rs_mux_select
xselect6 tap6 s6 chosen6_b vdd vss rs_mux_select
xselect7 tap7 s7 chosen7_b vdd vss rs_mux_select

* MERGE TREE
* Every tap passes NAND2, NAND2 and NOR2, each input at the same position of
* a balanced gate. Each line adds its own output NAND2 for its load.
xmerge0 chosen0_b chosen1_b pair0 vdd vss rs_mux_nand
xmerge1 chosen2_b chosen3_b pair1 vdd vss rs_mux_nand
xmerge2 chosen4_b chosen5_b pair2 vdd vss rs_mux_nand
xmerge3 chosen6_b chosen7_b pair3 vdd vss rs_mux_nand
xhalf0 pair0 pair1 half0_b vdd vss rs_mux_nor
xhalf1 pair2 pair3 half1_b vdd vss rs_mux_nor
.ends rs_tap_mux
