* two-level netlist with known gates on ck
.subckt leaf a ck y vdd vss
xn1 y ck mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xp1 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2
xn2 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf
.subckt top in clock out vdd vss
xa in clock n1 vdd vss leaf
xb n1 clock out vdd vss leaf
xc clock in
+ n2 vdd vss leaf
.ends top
