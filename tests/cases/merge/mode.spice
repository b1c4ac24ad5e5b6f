* mode, extracted by Magic
.subckt mode ibias mode tailb moden pad vdd vss
X18 ibias mode tailb vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.28 ps=2.28 w=2 l=0.15
X22 vss moden tailb vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X73 vss mode moden vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X173 vdd mode moden vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X334 tailb mode ibias vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.58 ps=4.58 w=2 l=0.15
X5 vdd pad sky130_fd_pr__res_generic_po w=12 l=8.8
Cw0 mode tailb 1.5e-16
.ends mode
