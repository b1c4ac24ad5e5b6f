* ---------------------------------------------------------------------------
* rc_pair.spice    RC low-pass pair with a known response
* ---------------------------------------------------------------------------
.subckt rc_pair inp inn outp outn
rp      inp     outp    50
cp      outp    0       1.5p
rn      inn     outn    50
cn      outn    0       1.5p
.ends rc_pair
