* ---------------------------------------------------------------------------
* through_pair.spice    near-zero route for the pad bench
* ---------------------------------------------------------------------------
.subckt through_pair inp inn outp outn
rp      inp     outp    1m
rn      inn     outn    1m
.ends through_pair
