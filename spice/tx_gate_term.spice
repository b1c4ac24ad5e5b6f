* ---------------------------------------------------------------------------
* tx_gate_term.spice    pull-ups at the select's gates
* ---------------------------------------------------------------------------
.subckt tx_gate_term d0p d0n d1p d1n ckp ckn vdd vss

* ---------------------------------------------------------------------------
* Data pull-ups
* ---------------------------------------------------------------------------
* 205 ohm at tt (252 at ss, 171 at ff): 2.6 mA gives 530 mV at tt and 445 mV
* at ff, where 12 mismatch samples stay above 415 mV. Body 187 ohm plus two
* heads (r) of 18 licon and 18 mcon. The 6 um width keeps the poly mismatch
* at 1.0 %; at 3 um it was 2.2 % and set half the swing spread.
XRd0p  vdd  d0p  sky130_fd_pr__res_generic_po  w=6  l=23.1  r=17.9
XRd0n  vdd  d0n  sky130_fd_pr__res_generic_po  w=6  l=23.1  r=17.9
XRd1p  vdd  d1p  sky130_fd_pr__res_generic_po  w=6  l=23.1  r=17.9
XRd1n  vdd  d1n  sky130_fd_pr__res_generic_po  w=6  l=23.1  r=17.9

* ---------------------------------------------------------------------------
* Clock pull-ups and level shift
* ---------------------------------------------------------------------------
* 131 ohm at tt carries the whole 2.6 mA tail: 340 mV shift, body 95 ohm plus heads
XRshift  vdd    shift  sky130_fd_pr__res_generic_po  w=3  l=5.81  r=35.8
XRckp    shift  ckp    sky130_fd_pr__res_generic_po  w=6  l=23.1  r=17.9
XRckn    shift  ckn    sky130_fd_pr__res_generic_po  w=6  l=23.1  r=17.9

* Routing to the gates is carried by the pre-driver's outputs.

.ends tx_gate_term
