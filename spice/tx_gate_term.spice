* ---------------------------------------------------------------------------
* tx_gate_term.spice    pull-ups at the select's gates
* ---------------------------------------------------------------------------
.subckt tx_gate_term d0p d0n d1p d1n ckp ckn vdd vss

* ---------------------------------------------------------------------------
* Data pull-ups
* ---------------------------------------------------------------------------
* 195 ohm at tt (241 at ss, 165 at ff): 2.7 mA gives 525 mV at tt and above 400 mV at ff,
* where 183 ohm left 399 mV. Body 159 ohm, plus two heads (r) of 9 licon and 9 mcon.
XRd0p  vdd  d0p  sky130_fd_pr__res_generic_po  w=3  l=9.70  r=35.8
XRd0n  vdd  d0n  sky130_fd_pr__res_generic_po  w=3  l=9.70  r=35.8
XRd1p  vdd  d1p  sky130_fd_pr__res_generic_po  w=3  l=9.70  r=35.8
XRd1n  vdd  d1n  sky130_fd_pr__res_generic_po  w=3  l=9.70  r=35.8

* ---------------------------------------------------------------------------
* Clock pull-ups and level shift
* ---------------------------------------------------------------------------
* 131 ohm at tt carries the whole 2.7 mA tail: 350 mV shift, body 95 ohm plus heads
XRshift  vdd    shift  sky130_fd_pr__res_generic_po  w=3  l=5.81  r=35.8
XRckp    shift  ckp    sky130_fd_pr__res_generic_po  w=3  l=9.70  r=35.8
XRckn    shift  ckn    sky130_fd_pr__res_generic_po  w=3  l=9.70  r=35.8

* Routing to the gates is carried by the pre-driver's outputs.

.ends tx_gate_term
