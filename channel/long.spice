* ---------------------------------------------------------------------------
* long.spice    8 mm coupled interposer route, 3 dB at 2 GHz
* ---------------------------------------------------------------------------
.subckt chan_long inp inn outp outn a_inp a_inn a_outp a_outn b_inp b_inn b_outp b_outn

* neighbour a, line p
Rap10    a_inp   ap_1a   2.8371
Rap11    ap_1a   ap_1b   469.65m
Lap11    ap_1a   ap_1b   289.7p
Rap12    ap_1b   ap_1c   5.9743
Lap12    ap_1b   ap_1c   153.18p
Lap1     ap_1c   ap_1    310.33p
Cap1     ap_1    0       174.4f
Rap1d    ap_1    ap_1d   1249.4
Cap1d    ap_1d   0       88.176f
Rap20    ap_1    ap_2a   5.6741
Rap21    ap_2a   ap_2b   939.31m
Lap21    ap_2a   ap_2b   579.41p
Rap22    ap_2b   ap_2c   11.949
Lap22    ap_2b   ap_2c   306.36p
Lap2     ap_2c   ap_2    620.66p
Cap2     ap_2    0       174.4f
Rap2d    ap_2    ap_2d   1249.4
Cap2d    ap_2d   0       88.176f
Rap30    ap_2    ap_3a   5.6741
Rap31    ap_3a   ap_3b   939.31m
Lap31    ap_3a   ap_3b   579.41p
Rap32    ap_3b   ap_3c   11.949
Lap32    ap_3b   ap_3c   306.36p
Lap3     ap_3c   ap_3    620.66p
Cap3     ap_3    0       174.4f
Rap3d    ap_3    ap_3d   1249.4
Cap3d    ap_3d   0       88.176f
Rap40    ap_3    ap_4a   5.6741
Rap41    ap_4a   ap_4b   939.31m
Lap41    ap_4a   ap_4b   579.41p
Rap42    ap_4b   ap_4c   11.949
Lap42    ap_4b   ap_4c   306.36p
Lap4     ap_4c   ap_4    620.66p
Cap4     ap_4    0       174.4f
Rap4d    ap_4    ap_4d   1249.4
Cap4d    ap_4d   0       88.176f
Rap50    ap_4    a_outpa 2.8371
Rap51    a_outpa a_outpb 469.65m
Lap51    a_outpa a_outpb 289.7p
Rap52    a_outpb a_outpc 5.9743
Lap52    a_outpb a_outpc 153.18p
Lap5     a_outpc a_outp  310.33p

* neighbour a, line n
Ran10    a_inn   an_1a   2.8371
Ran11    an_1a   an_1b   469.65m
Lan11    an_1a   an_1b   289.7p
Ran12    an_1b   an_1c   5.9743
Lan12    an_1b   an_1c   153.18p
Lan1     an_1c   an_1    310.33p
Can1     an_1    0       174.4f
Ran1d    an_1    an_1d   1249.4
Can1d    an_1d   0       88.176f
Ran20    an_1    an_2a   5.6741
Ran21    an_2a   an_2b   939.31m
Lan21    an_2a   an_2b   579.41p
Ran22    an_2b   an_2c   11.949
Lan22    an_2b   an_2c   306.36p
Lan2     an_2c   an_2    620.66p
Can2     an_2    0       174.4f
Ran2d    an_2    an_2d   1249.4
Can2d    an_2d   0       88.176f
Ran30    an_2    an_3a   5.6741
Ran31    an_3a   an_3b   939.31m
Lan31    an_3a   an_3b   579.41p
Ran32    an_3b   an_3c   11.949
Lan32    an_3b   an_3c   306.36p
Lan3     an_3c   an_3    620.66p
Can3     an_3    0       174.4f
Ran3d    an_3    an_3d   1249.4
Can3d    an_3d   0       88.176f
Ran40    an_3    an_4a   5.6741
Ran41    an_4a   an_4b   939.31m
Lan41    an_4a   an_4b   579.41p
Ran42    an_4b   an_4c   11.949
Lan42    an_4b   an_4c   306.36p
Lan4     an_4c   an_4    620.66p
Can4     an_4    0       174.4f
Ran4d    an_4    an_4d   1249.4
Can4d    an_4d   0       88.176f
Ran50    an_4    a_outna 2.8371
Ran51    a_outna a_outnb 469.65m
Lan51    a_outna a_outnb 289.7p
Ran52    a_outnb a_outnc 5.9743
Lan52    a_outnb a_outnc 153.18p
Lan5     a_outnc a_outn  310.33p

* line p
Rp10     inp     p_1a    2.8371
Rp11     p_1a    p_1b    469.65m
Lp11     p_1a    p_1b    289.7p
Rp12     p_1b    p_1c    5.9743
Lp12     p_1b    p_1c    153.18p
Lp1      p_1c    p_1     310.33p
Cp1      p_1     0       174.4f
Rp1d     p_1     p_1d    1249.4
Cp1d     p_1d    0       88.176f
Rp20     p_1     p_2a    5.6741
Rp21     p_2a    p_2b    939.31m
Lp21     p_2a    p_2b    579.41p
Rp22     p_2b    p_2c    11.949
Lp22     p_2b    p_2c    306.36p
Lp2      p_2c    p_2     620.66p
Cp2      p_2     0       174.4f
Rp2d     p_2     p_2d    1249.4
Cp2d     p_2d    0       88.176f
Rp30     p_2     p_3a    5.6741
Rp31     p_3a    p_3b    939.31m
Lp31     p_3a    p_3b    579.41p
Rp32     p_3b    p_3c    11.949
Lp32     p_3b    p_3c    306.36p
Lp3      p_3c    p_3     620.66p
Cp3      p_3     0       174.4f
Rp3d     p_3     p_3d    1249.4
Cp3d     p_3d    0       88.176f
Rp40     p_3     p_4a    5.6741
Rp41     p_4a    p_4b    939.31m
Lp41     p_4a    p_4b    579.41p
Rp42     p_4b    p_4c    11.949
Lp42     p_4b    p_4c    306.36p
Lp4      p_4c    p_4     620.66p
Cp4      p_4     0       174.4f
Rp4d     p_4     p_4d    1249.4
Cp4d     p_4d    0       88.176f
Rp50     p_4     outpa   2.8371
Rp51     outpa   outpb   469.65m
Lp51     outpa   outpb   289.7p
Rp52     outpb   outpc   5.9743
Lp52     outpb   outpc   153.18p
Lp5      outpc   outp    310.33p

* line n
Rn10     inn     n_1a    2.8371
Rn11     n_1a    n_1b    469.65m
Ln11     n_1a    n_1b    289.7p
Rn12     n_1b    n_1c    5.9743
Ln12     n_1b    n_1c    153.18p
Ln1      n_1c    n_1     310.33p
Cn1      n_1     0       174.4f
Rn1d     n_1     n_1d    1249.4
Cn1d     n_1d    0       88.176f
Rn20     n_1     n_2a    5.6741
Rn21     n_2a    n_2b    939.31m
Ln21     n_2a    n_2b    579.41p
Rn22     n_2b    n_2c    11.949
Ln22     n_2b    n_2c    306.36p
Ln2      n_2c    n_2     620.66p
Cn2      n_2     0       174.4f
Rn2d     n_2     n_2d    1249.4
Cn2d     n_2d    0       88.176f
Rn30     n_2     n_3a    5.6741
Rn31     n_3a    n_3b    939.31m
Ln31     n_3a    n_3b    579.41p
Rn32     n_3b    n_3c    11.949
Ln32     n_3b    n_3c    306.36p
Ln3      n_3c    n_3     620.66p
Cn3      n_3     0       174.4f
Rn3d     n_3     n_3d    1249.4
Cn3d     n_3d    0       88.176f
Rn40     n_3     n_4a    5.6741
Rn41     n_4a    n_4b    939.31m
Ln41     n_4a    n_4b    579.41p
Rn42     n_4b    n_4c    11.949
Ln42     n_4b    n_4c    306.36p
Ln4      n_4c    n_4     620.66p
Cn4      n_4     0       174.4f
Rn4d     n_4     n_4d    1249.4
Cn4d     n_4d    0       88.176f
Rn50     n_4     outna   2.8371
Rn51     outna   outnb   469.65m
Ln51     outna   outnb   289.7p
Rn52     outnb   outnc   5.9743
Ln52     outnb   outnc   153.18p
Ln5      outnc   outn    310.33p

* neighbour b, line p
Rbp10    b_inp   bp_1a   2.8371
Rbp11    bp_1a   bp_1b   469.65m
Lbp11    bp_1a   bp_1b   289.7p
Rbp12    bp_1b   bp_1c   5.9743
Lbp12    bp_1b   bp_1c   153.18p
Lbp1     bp_1c   bp_1    310.33p
Cbp1     bp_1    0       174.4f
Rbp1d    bp_1    bp_1d   1249.4
Cbp1d    bp_1d   0       88.176f
Rbp20    bp_1    bp_2a   5.6741
Rbp21    bp_2a   bp_2b   939.31m
Lbp21    bp_2a   bp_2b   579.41p
Rbp22    bp_2b   bp_2c   11.949
Lbp22    bp_2b   bp_2c   306.36p
Lbp2     bp_2c   bp_2    620.66p
Cbp2     bp_2    0       174.4f
Rbp2d    bp_2    bp_2d   1249.4
Cbp2d    bp_2d   0       88.176f
Rbp30    bp_2    bp_3a   5.6741
Rbp31    bp_3a   bp_3b   939.31m
Lbp31    bp_3a   bp_3b   579.41p
Rbp32    bp_3b   bp_3c   11.949
Lbp32    bp_3b   bp_3c   306.36p
Lbp3     bp_3c   bp_3    620.66p
Cbp3     bp_3    0       174.4f
Rbp3d    bp_3    bp_3d   1249.4
Cbp3d    bp_3d   0       88.176f
Rbp40    bp_3    bp_4a   5.6741
Rbp41    bp_4a   bp_4b   939.31m
Lbp41    bp_4a   bp_4b   579.41p
Rbp42    bp_4b   bp_4c   11.949
Lbp42    bp_4b   bp_4c   306.36p
Lbp4     bp_4c   bp_4    620.66p
Cbp4     bp_4    0       174.4f
Rbp4d    bp_4    bp_4d   1249.4
Cbp4d    bp_4d   0       88.176f
Rbp50    bp_4    b_outpa 2.8371
Rbp51    b_outpa b_outpb 469.65m
Lbp51    b_outpa b_outpb 289.7p
Rbp52    b_outpb b_outpc 5.9743
Lbp52    b_outpb b_outpc 153.18p
Lbp5     b_outpc b_outp  310.33p

* neighbour b, line n
Rbn10    b_inn   bn_1a   2.8371
Rbn11    bn_1a   bn_1b   469.65m
Lbn11    bn_1a   bn_1b   289.7p
Rbn12    bn_1b   bn_1c   5.9743
Lbn12    bn_1b   bn_1c   153.18p
Lbn1     bn_1c   bn_1    310.33p
Cbn1     bn_1    0       174.4f
Rbn1d    bn_1    bn_1d   1249.4
Cbn1d    bn_1d   0       88.176f
Rbn20    bn_1    bn_2a   5.6741
Rbn21    bn_2a   bn_2b   939.31m
Lbn21    bn_2a   bn_2b   579.41p
Rbn22    bn_2b   bn_2c   11.949
Lbn22    bn_2b   bn_2c   306.36p
Lbn2     bn_2c   bn_2    620.66p
Cbn2     bn_2    0       174.4f
Rbn2d    bn_2    bn_2d   1249.4
Cbn2d    bn_2d   0       88.176f
Rbn30    bn_2    bn_3a   5.6741
Rbn31    bn_3a   bn_3b   939.31m
Lbn31    bn_3a   bn_3b   579.41p
Rbn32    bn_3b   bn_3c   11.949
Lbn32    bn_3b   bn_3c   306.36p
Lbn3     bn_3c   bn_3    620.66p
Cbn3     bn_3    0       174.4f
Rbn3d    bn_3    bn_3d   1249.4
Cbn3d    bn_3d   0       88.176f
Rbn40    bn_3    bn_4a   5.6741
Rbn41    bn_4a   bn_4b   939.31m
Lbn41    bn_4a   bn_4b   579.41p
Rbn42    bn_4b   bn_4c   11.949
Lbn42    bn_4b   bn_4c   306.36p
Lbn4     bn_4c   bn_4    620.66p
Cbn4     bn_4    0       174.4f
Rbn4d    bn_4    bn_4d   1249.4
Cbn4d    bn_4d   0       88.176f
Rbn50    bn_4    b_outna 2.8371
Rbn51    b_outna b_outnb 469.65m
Lbn51    b_outna b_outnb 289.7p
Rbn52    b_outnb b_outnc 5.9743
Lbn52    b_outnb b_outnc 153.18p
Lbn5     b_outnc b_outn  310.33p

* coupling between neighbouring lines
Canp1    an_1    p_1     73.865f
Canp2    an_2    p_2     73.865f
Canp3    an_3    p_3     73.865f
Canp4    an_4    p_4     73.865f
Kanp1    Lan1    Lp1     0.1
Kanp2    Lan2    Lp2     0.1
Kanp3    Lan3    Lp3     0.1
Kanp4    Lan4    Lp4     0.1
Kanp5    Lan5    Lp5     0.1
Cnbp1    n_1     bp_1    73.865f
Cnbp2    n_2     bp_2    73.865f
Cnbp3    n_3     bp_3    73.865f
Cnbp4    n_4     bp_4    73.865f
Knbp1    Ln1     Lbp1    0.1
Knbp2    Ln2     Lbp2    0.1
Knbp3    Ln3     Lbp3    0.1
Knbp4    Ln4     Lbp4    0.1
Knbp5    Ln5     Lbp5    0.1

* The outer lines of the neighbour pairs take their coupling capacitance to
* ground, so every line of the route has about the same impedance.
Cape1    ap_1    0       73.865f
Cape2    ap_2    0       73.865f
Cape3    ap_3    0       73.865f
Cape4    ap_4    0       73.865f
Cbne1    bn_1    0       73.865f
Cbne2    bn_2    0       73.865f
Cbne3    bn_3    0       73.865f
Cbne4    bn_4    0       73.865f
.ends chan_long
