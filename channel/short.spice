* ---------------------------------------------------------------------------
* short.spice    1.5 mm interposer route, 1 dB at 2 GHz
* ---------------------------------------------------------------------------
.subckt chan_short inp inn outp outn

* line p
Rp10     inp     p_1a    3.778
Rp11     p_1a    p_1b    720.36m
Lp11     p_1a    p_1b    318.6p
Rp12     p_1b    p_1c    8.3729
Lp12     p_1b    p_1c    145.99p
Lp1      p_1c    p_1     262.5p
Cp1      p_1     0       105f
Rp1d     p_1     p_1d    1223.2
Cp1d     p_1d    0       64.477f
Rp20     p_1     outpa   3.778
Rp21     outpa   outpb   720.36m
Lp21     outpa   outpb   318.6p
Rp22     outpb   outpc   8.3729
Lp22     outpb   outpc   145.99p
Lp2      outpc   outp    262.5p
Cp2      outp    0       105f
Rp2d     outp    outpd   1223.2
Cp2d     outpd   0       64.477f

* line n
Rn10     inn     n_1a    3.778
Rn11     n_1a    n_1b    720.36m
Ln11     n_1a    n_1b    318.6p
Rn12     n_1b    n_1c    8.3729
Ln12     n_1b    n_1c    145.99p
Ln1      n_1c    n_1     262.5p
Cn1      n_1     0       105f
Rn1d     n_1     n_1d    1223.2
Cn1d     n_1d    0       64.477f
Rn20     n_1     outna   3.778
Rn21     outna   outnb   720.36m
Ln21     outna   outnb   318.6p
Rn22     outnb   outnc   8.3729
Ln22     outnb   outnc   145.99p
Ln2      outnc   outn    262.5p
Cn2      outn    0       105f
Rn2d     outn    outnd   1223.2
Cn2d     outnd   0       64.477f
.ends chan_short
