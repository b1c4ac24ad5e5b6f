* ---------------------------------------------------------------------------
* short.spice    1.5 mm interposer route, 1 dB at 2 GHz
* ---------------------------------------------------------------------------
.subckt chan_short inp inn outp outn

* line p
Rp10     inp     p_1a    3.7812
Rp11     p_1a    p_1b    748.83m
Lp11     p_1a    p_1b    315.55p
Rp12     p_1b    p_1c    2.6503
Lp12     p_1b    p_1c    196.57p
Lp1      p_1c    p_1     131.25p
Cp1      p_1     0       52.5f
Rp1d     p_1     p_1d    295.69
Cp1d     p_1d    0       50.176f
Rp20     p_1     p_2a    3.7812
Rp21     p_2a    p_2b    748.83m
Lp21     p_2a    p_2b    315.55p
Rp22     p_2b    p_2c    2.6503
Lp22     p_2b    p_2c    196.57p
Lp2      p_2c    p_2     131.25p
Cp2      p_2     0       52.5f
Rp2d     p_2     p_2d    295.69
Cp2d     p_2d    0       50.176f

* line n
Rn10     inn     n_1a    3.7812
Rn11     n_1a    n_1b    748.83m
Ln11     n_1a    n_1b    315.55p
Rn12     n_1b    n_1c    2.6503
Ln12     n_1b    n_1c    196.57p
Ln1      n_1c    n_1     131.25p
Cn1      n_1     0       52.5f
Rn1d     n_1     n_1d    295.69
Cn1d     n_1d    0       50.176f
Rn20     n_1     n_2a    3.7812
Rn21     n_2a    n_2b    748.83m
Ln21     n_2a    n_2b    315.55p
Rn22     n_2b    n_2c    2.6503
Ln22     n_2b    n_2c    196.57p
Ln2      n_2c    n_2     131.25p
Cn2      n_2     0       52.5f
Rn2d     n_2     n_2d    295.69
Cn2d     n_2d    0       50.176f

* The lossless lines carry the delay the ladder leaves out. rel=10 keeps their
* breakpoints sparse in a long transient.
Tp       p_2     0       outp    0       z0=50 td=2.7836p rel=10
Tn       n_2     0       outn    0       z0=50 td=2.7836p rel=10
.ends chan_short
