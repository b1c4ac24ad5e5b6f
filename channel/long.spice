* ---------------------------------------------------------------------------
* long.spice    8 mm coupled interposer route, 3 dB at 2 GHz
* ---------------------------------------------------------------------------
.subckt chan_long inp inn outp outn a_inp a_inn a_outp a_outn b_inp b_inn b_outp b_outn

* neighbour a, line p
Rap10    a_inp   ap_1a   5.6756
Rap11    ap_1a   ap_1b   950.85m
Lap11    ap_1a   ap_1b   575.26p
Rap12    ap_1b   ap_1c   11.249
Lap12    ap_1b   ap_1c   296.69p
Lap1     ap_1c   ap_1    350p
Cap1     ap_1    0       73.22f
Rap1d    ap_1    ap_1d   1245.7
Cap1d    ap_1d   0       88.028f
Rap20    ap_1    ap_2a   5.6756
Rap21    ap_2a   ap_2b   950.85m
Lap21    ap_2a   ap_2b   575.26p
Rap22    ap_2b   ap_2c   11.249
Lap22    ap_2b   ap_2c   296.69p
Lap2     ap_2c   ap_2    350p
Cap2     ap_2    0       73.22f
Rap2d    ap_2    ap_2d   1245.7
Cap2d    ap_2d   0       88.028f
Rap30    ap_2    ap_3a   5.6756
Rap31    ap_3a   ap_3b   950.85m
Lap31    ap_3a   ap_3b   575.26p
Rap32    ap_3b   ap_3c   11.249
Lap32    ap_3b   ap_3c   296.69p
Lap3     ap_3c   ap_3    350p
Cap3     ap_3    0       73.22f
Rap3d    ap_3    ap_3d   1245.7
Cap3d    ap_3d   0       88.028f
Rap40    ap_3    ap_4a   5.6756
Rap41    ap_4a   ap_4b   950.85m
Lap41    ap_4a   ap_4b   575.26p
Rap42    ap_4b   ap_4c   11.249
Lap42    ap_4b   ap_4c   296.69p
Lap4     ap_4c   ap_4    350p
Cap4     ap_4    0       73.22f
Rap4d    ap_4    ap_4d   1245.7
Cap4d    ap_4d   0       88.028f

* neighbour a, line n
Ran10    a_inn   an_1a   5.6756
Ran11    an_1a   an_1b   950.85m
Lan11    an_1a   an_1b   575.26p
Ran12    an_1b   an_1c   11.249
Lan12    an_1b   an_1c   296.69p
Lan1     an_1c   an_1    350p
Can1     an_1    0       73.22f
Ran1d    an_1    an_1d   1245.7
Can1d    an_1d   0       88.028f
Ran20    an_1    an_2a   5.6756
Ran21    an_2a   an_2b   950.85m
Lan21    an_2a   an_2b   575.26p
Ran22    an_2b   an_2c   11.249
Lan22    an_2b   an_2c   296.69p
Lan2     an_2c   an_2    350p
Can2     an_2    0       73.22f
Ran2d    an_2    an_2d   1245.7
Can2d    an_2d   0       88.028f
Ran30    an_2    an_3a   5.6756
Ran31    an_3a   an_3b   950.85m
Lan31    an_3a   an_3b   575.26p
Ran32    an_3b   an_3c   11.249
Lan32    an_3b   an_3c   296.69p
Lan3     an_3c   an_3    350p
Can3     an_3    0       73.22f
Ran3d    an_3    an_3d   1245.7
Can3d    an_3d   0       88.028f
Ran40    an_3    an_4a   5.6756
Ran41    an_4a   an_4b   950.85m
Lan41    an_4a   an_4b   575.26p
Ran42    an_4b   an_4c   11.249
Lan42    an_4b   an_4c   296.69p
Lan4     an_4c   an_4    350p
Can4     an_4    0       73.22f
Ran4d    an_4    an_4d   1245.7
Can4d    an_4d   0       88.028f

* line p
Rp10     inp     p_1a    5.6756
Rp11     p_1a    p_1b    950.85m
Lp11     p_1a    p_1b    575.26p
Rp12     p_1b    p_1c    11.249
Lp12     p_1b    p_1c    296.69p
Lp1      p_1c    p_1     350p
Cp1      p_1     0       73.22f
Rp1d     p_1     p_1d    1245.7
Cp1d     p_1d    0       88.028f
Rp20     p_1     p_2a    5.6756
Rp21     p_2a    p_2b    950.85m
Lp21     p_2a    p_2b    575.26p
Rp22     p_2b    p_2c    11.249
Lp22     p_2b    p_2c    296.69p
Lp2      p_2c    p_2     350p
Cp2      p_2     0       73.22f
Rp2d     p_2     p_2d    1245.7
Cp2d     p_2d    0       88.028f
Rp30     p_2     p_3a    5.6756
Rp31     p_3a    p_3b    950.85m
Lp31     p_3a    p_3b    575.26p
Rp32     p_3b    p_3c    11.249
Lp32     p_3b    p_3c    296.69p
Lp3      p_3c    p_3     350p
Cp3      p_3     0       73.22f
Rp3d     p_3     p_3d    1245.7
Cp3d     p_3d    0       88.028f
Rp40     p_3     p_4a    5.6756
Rp41     p_4a    p_4b    950.85m
Lp41     p_4a    p_4b    575.26p
Rp42     p_4b    p_4c    11.249
Lp42     p_4b    p_4c    296.69p
Lp4      p_4c    p_4     350p
Cp4      p_4     0       73.22f
Rp4d     p_4     p_4d    1245.7
Cp4d     p_4d    0       88.028f

* line n
Rn10     inn     n_1a    5.6756
Rn11     n_1a    n_1b    950.85m
Ln11     n_1a    n_1b    575.26p
Rn12     n_1b    n_1c    11.249
Ln12     n_1b    n_1c    296.69p
Ln1      n_1c    n_1     350p
Cn1      n_1     0       73.22f
Rn1d     n_1     n_1d    1245.7
Cn1d     n_1d    0       88.028f
Rn20     n_1     n_2a    5.6756
Rn21     n_2a    n_2b    950.85m
Ln21     n_2a    n_2b    575.26p
Rn22     n_2b    n_2c    11.249
Ln22     n_2b    n_2c    296.69p
Ln2      n_2c    n_2     350p
Cn2      n_2     0       73.22f
Rn2d     n_2     n_2d    1245.7
Cn2d     n_2d    0       88.028f
Rn30     n_2     n_3a    5.6756
Rn31     n_3a    n_3b    950.85m
Ln31     n_3a    n_3b    575.26p
Rn32     n_3b    n_3c    11.249
Ln32     n_3b    n_3c    296.69p
Ln3      n_3c    n_3     350p
Cn3      n_3     0       73.22f
Rn3d     n_3     n_3d    1245.7
Cn3d     n_3d    0       88.028f
Rn40     n_3     n_4a    5.6756
Rn41     n_4a    n_4b    950.85m
Ln41     n_4a    n_4b    575.26p
Rn42     n_4b    n_4c    11.249
Ln42     n_4b    n_4c    296.69p
Ln4      n_4c    n_4     350p
Cn4      n_4     0       73.22f
Rn4d     n_4     n_4d    1245.7
Cn4d     n_4d    0       88.028f

* neighbour b, line p
Rbp10    b_inp   bp_1a   5.6756
Rbp11    bp_1a   bp_1b   950.85m
Lbp11    bp_1a   bp_1b   575.26p
Rbp12    bp_1b   bp_1c   11.249
Lbp12    bp_1b   bp_1c   296.69p
Lbp1     bp_1c   bp_1    350p
Cbp1     bp_1    0       73.22f
Rbp1d    bp_1    bp_1d   1245.7
Cbp1d    bp_1d   0       88.028f
Rbp20    bp_1    bp_2a   5.6756
Rbp21    bp_2a   bp_2b   950.85m
Lbp21    bp_2a   bp_2b   575.26p
Rbp22    bp_2b   bp_2c   11.249
Lbp22    bp_2b   bp_2c   296.69p
Lbp2     bp_2c   bp_2    350p
Cbp2     bp_2    0       73.22f
Rbp2d    bp_2    bp_2d   1245.7
Cbp2d    bp_2d   0       88.028f
Rbp30    bp_2    bp_3a   5.6756
Rbp31    bp_3a   bp_3b   950.85m
Lbp31    bp_3a   bp_3b   575.26p
Rbp32    bp_3b   bp_3c   11.249
Lbp32    bp_3b   bp_3c   296.69p
Lbp3     bp_3c   bp_3    350p
Cbp3     bp_3    0       73.22f
Rbp3d    bp_3    bp_3d   1245.7
Cbp3d    bp_3d   0       88.028f
Rbp40    bp_3    bp_4a   5.6756
Rbp41    bp_4a   bp_4b   950.85m
Lbp41    bp_4a   bp_4b   575.26p
Rbp42    bp_4b   bp_4c   11.249
Lbp42    bp_4b   bp_4c   296.69p
Lbp4     bp_4c   bp_4    350p
Cbp4     bp_4    0       73.22f
Rbp4d    bp_4    bp_4d   1245.7
Cbp4d    bp_4d   0       88.028f

* neighbour b, line n
Rbn10    b_inn   bn_1a   5.6756
Rbn11    bn_1a   bn_1b   950.85m
Lbn11    bn_1a   bn_1b   575.26p
Rbn12    bn_1b   bn_1c   11.249
Lbn12    bn_1b   bn_1c   296.69p
Lbn1     bn_1c   bn_1    350p
Cbn1     bn_1    0       73.22f
Rbn1d    bn_1    bn_1d   1245.7
Cbn1d    bn_1d   0       88.028f
Rbn20    bn_1    bn_2a   5.6756
Rbn21    bn_2a   bn_2b   950.85m
Lbn21    bn_2a   bn_2b   575.26p
Rbn22    bn_2b   bn_2c   11.249
Lbn22    bn_2b   bn_2c   296.69p
Lbn2     bn_2c   bn_2    350p
Cbn2     bn_2    0       73.22f
Rbn2d    bn_2    bn_2d   1245.7
Cbn2d    bn_2d   0       88.028f
Rbn30    bn_2    bn_3a   5.6756
Rbn31    bn_3a   bn_3b   950.85m
Lbn31    bn_3a   bn_3b   575.26p
Rbn32    bn_3b   bn_3c   11.249
Lbn32    bn_3b   bn_3c   296.69p
Lbn3     bn_3c   bn_3    350p
Cbn3     bn_3    0       73.22f
Rbn3d    bn_3    bn_3d   1245.7
Cbn3d    bn_3d   0       88.028f
Rbn40    bn_3    bn_4a   5.6756
Rbn41    bn_4a   bn_4b   950.85m
Lbn41    bn_4a   bn_4b   575.26p
Rbn42    bn_4b   bn_4c   11.249
Lbn42    bn_4b   bn_4c   296.69p
Lbn4     bn_4c   bn_4    350p
Cbn4     bn_4    0       73.22f
Rbn4d    bn_4    bn_4d   1245.7
Cbn4d    bn_4d   0       88.028f

* coupling between neighbouring lines
Canp1    an_1    p_1     66.78f
Kanp1    Lan1    Lp1     0.1
Canp2    an_2    p_2     66.78f
Kanp2    Lan2    Lp2     0.1
Canp3    an_3    p_3     66.78f
Kanp3    Lan3    Lp3     0.1
Canp4    an_4    p_4     66.78f
Kanp4    Lan4    Lp4     0.1
Cnbp1    n_1     bp_1    66.78f
Knbp1    Ln1     Lbp1    0.1
Cnbp2    n_2     bp_2    66.78f
Knbp2    Ln2     Lbp2    0.1
Cnbp3    n_3     bp_3    66.78f
Knbp3    Ln3     Lbp3    0.1
Cnbp4    n_4     bp_4    66.78f
Knbp4    Ln4     Lbp4    0.1

* The outer lines of the neighbour pairs take their coupling capacitance to
* ground, so every line of the route has about the same impedance.
Cape1    ap_1    0       66.78f
Cape2    ap_2    0       66.78f
Cape3    ap_3    0       66.78f
Cape4    ap_4    0       66.78f
Cbne1    bn_1    0       66.78f
Cbne2    bn_2    0       66.78f
Cbne3    bn_3    0       66.78f
Cbne4    bn_4    0       66.78f

* The lossless lines carry the delay the ladder leaves out. rel=10 keeps their
* breakpoints sparse in a long transient.
Tap      ap_4    0       a_outp  0       z0=50 td=22.427p rel=10
Tan      an_4    0       a_outn  0       z0=50 td=22.427p rel=10
Tp       p_4     0       outp    0       z0=50 td=22.427p rel=10
Tn       n_4     0       outn    0       z0=50 td=22.427p rel=10
Tbp      bp_4    0       b_outp  0       z0=50 td=22.427p rel=10
Tbn      bn_4    0       b_outn  0       z0=50 td=22.427p rel=10
.ends chan_long
