.subckt rs_timing rep_en vdd vss
.ends rs_timing
