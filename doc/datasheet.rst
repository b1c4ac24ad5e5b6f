.. ---------------------------------------------------------------------------
.. datasheet.rst    foyer-span slice datasheet
.. ---------------------------------------------------------------------------

foyer-span die-to-die slice
===========================

1 Description
-------------

foyer-span is a transmit and receive slice for die-to-die links between
chiplets on a silicon interposer, built from SKY130 1.8 V devices. A slice
carries eight data wires at 4 Gb/s each and one forwarded 2 GHz clock.
Clocking is half rate, so each edge of the 2 GHz clock carries one bit.

The last transmit stage is a series-gated CML 2:1 select that is also the
output driver. Open-drain CML pre-drivers, terminated at the select's gates,
drive its clock and data, and its output is doubly terminated by a 50 ohm
back-termination per side and by the far-end load. The forwarded clock leaves
through a copy of the same select with its data tied, so clock and data see
the same driver delay. Each receive wire samples its pads with two
current-mode track-and-latch samplers, one on each edge of its own deskewed
copy of the forwarded clock, and each sampler has a current-DAC offset trim.

The driver has two modes. The 8 mA mode serves the long route and the 4 mA
mode the short route. The logic runs on the 125 MHz word clock. It trains the
sampler offsets, the deskew code and the word alignment of every wire, keeps
one set of codes for each driver mode, and paces its training with the far
chiplet through a sideband of Gray-coded requests and reports.

The table below summarises the slice.

==================================  ===============================================================
Parameter                           Value
==================================  ===============================================================
Data wires                          8, and one forwarded clock
Data rate                           4 Gb/s per wire, 32 Gb/s per slice
Forwarded clock                     2 GHz, half rate
Word clock                          125 MHz, one 32-bit word per wire
Supply                              1.8 V +-5 %
Temperature                         -40 to 105 C
Driver modes                        8 mA for the long route, 4 mA for the short route
Routes                              1.5 mm with 1 dB of loss at 2 GHz, 8 mm with 3 dB at 2 GHz
Reference current                   100 uA
Devices                             SKY130 1.8 V, nfet_01v8_lvt where speed needs it
==================================  ===============================================================

1.1 Block diagram
~~~~~~~~~~~~~~~~~

The diagram below shows one data wire, the shared clock path and the logic.
The logic serves all eight wires, and every wire has its own 16:2 tree,
pre-drivers, select, samplers, deskew line and 2:16 tree.

.. figure:: block_diagram.png
   :width: 100%

   Block diagram of the slice, drawn by tools/block_diagram.py.

The 16:2 tree is 14 tx_mux2 cells and the 2:16 tree is 14 rx_demux2 cells.
The select's clock comes from ck2g through a replica of the retimer's
clock-to-output path (tx_clkrep), so the retimer's delay cancels at every
corner. The even sampler's decision passes a CMOS latch that is open while
the deskewed clock is low, so both streams change just after its falling edge.
Each wire's receive FIFO has eight entries with Gray pointers and carries the
wire's words from its own divided clock into the common 250 MHz domain.

2 Ports
-------

2.1 Analog pins
~~~~~~~~~~~~~~~

The slice is built from the SPICE levels tx_clock, tx_wire, tx_fwdclk,
rx_clock, rx_wire and bias. The table below lists the pins that leave them,
without the supply pins vdd and vss and the bias lines between them. Every
differential signal is a p/n pair.

=======================  ===================  ====  ==========================================================================
Pin                      Level                Dir.  Function
=======================  ===================  ====  ==========================================================================
ckinp, ckinn             tx_clock             in    2 GHz clock, CML
iref                     bias                 in    100 uA reference current, mirrored to every tail
ck250, ck250b            tx_clock             out   250 MHz clock of the serialisers
ck125, ck125b            tx_clock             out   125 MHz word clock of the logic
d0 to d15                tx_wire              in    16-bit half word at 250 MHz from ser_32to16, CMOS levels
padp, padn               tx_wire              out   transmit pads of one data wire
padp, padn               tx_fwdclk            out   forwarded-clock pads
en                       tx_wire, tx_fwdclk   in    high to transmit, low turns the pre-drivers' tails off (electrical idle)
mode                     tx_wire, tx_fwdclk   in    driver mode, CMOS levels: high for 8 mA (long route), low for 4 mA (short route)
padp, padn               rx_clock             in    forwarded-clock receive pads, 50 ohm per side to vdd
ck, ckb                  rx_clock             out   received clock, to every wire's deskew line
padp, padn               rx_wire              in    receive pads of one data wire, 50 ohm per side to vdd
code0 to code5           rx_wire              in    deskew code, 64 codes
etrim0 to etrim5, esign  rx_wire              in    even sampler trim magnitude and sign
otrim0 to otrim5, osign  rx_wire              in    odd sampler trim magnitude and sign
q0 to q15                rx_wire              out   received 16-bit half word
ck250                    rx_wire              out   the wire's own divided 250 MHz clock, write clock of its receive FIFO
=======================  ===================  ====  ==========================================================================

In electrical idle both data pairs of the select share its tail, so the pads
rest at zero differential at their working common mode. The mode pin of the
transmit levels carries the same driver mode as the logic's mode input. The
logic synchronises its own copy, loads that mode's codes and reports the mode
to the far side.

2.2 Logic ports
~~~~~~~~~~~~~~~

The top module of the logic is foyer_logic, with WIRES = 8. The table below
lists its ports. Wire w occupies the bit fields given, counted from bit 0.

==================  =====  =====  ===========================================================================
Port                Dir.   Bits   Function
==================  =====  =====  ===========================================================================
clock               in     1      word clock, 125 MHz
reset               in     1      asynchronous, active high, released through a synchroniser
mode                in     1      driver mode, high for 8 mA, synchronised by two flip-flops
address             in     8      register address
write_data          in     32     register write data
write_enable        in     1      takes write_data at the next rising clock edge
read_data           out    32     register at address, two clocks after the address is applied
busy                out    1      training runs
done                out    1      training has ended, until the next start
side_request        out    2      this side's request to the far transmitters, Gray code
side_report         out    2      the state of this side's own transmitters, Gray code
side_mode           out    1      this side's driver mode, the synchronised mode input
far_request         in     2      the far side's request to this side's transmitters, asynchronous
far_report          in     2      the far side's report of its transmitters, asynchronous
far_mode            in     1      the far side's driver mode, asynchronous
tx_word             out    256    word of wire w at 32w + 31 : 32w, bit j sent at serial position j
tx_idle             out    8      electrical idle of the transmitter of wire w
tx_marker           out    8      tx_word of wire w carries alignment markers
trim_even           out    56     even sampler trim of wire w at 7w + 6 : 7w, sign in the top bit
trim_odd            out    56     odd sampler trim, the same layout
deskew              out    48     deskew code of wire w at 6w + 5 : 6w
rx_word             in     256    received word of wire w, even serial positions from the even sampler
rx_valid            in     8      rx_word of wire w holds a new word
fifo_overflow       in     8      overflow flag of the receive FIFO of wire w
fifo_underflow      in     8      underflow flag of the receive FIFO of wire w
==================  =====  =====  ===========================================================================

The sideband outputs of one chiplet connect to the far inputs of the other.
Every far input bit passes a two-flop synchroniser on the word clock, and a
code is taken only when it reads the same on two successive word clocks,
because a change between idle and marker moves both bits. The codes are
listed below.

=========  ==============================  =======================================
Code       Request                         Report
=========  ==============================  =======================================
00         taken as idle                   off (in reset, or without power)
01         idle                            idle
11         PRBS7                           PRBS7
10         markers                         markers
=========  ==============================  =======================================

The flow's top module, foyer_top, holds foyer_logic with the eight wires'
ser_32to16, des_16to32 and rx_fifo, so that the 250 MHz stages, the eight
write clocks and the Gray-pointer crossings are timed with the logic.

3 Operating conditions
----------------------

The slice is specified over 1.8 V +-5 % and -40 to 105 C. Its circuits are
simulated at the three corners below, which reach both ends of the
temperature range. The poly resistor moves with its sheet corner and its
temperature coefficient, so every termination, load and swing moves with the
last column.

======  =======  ======  ===========  ========================  ====================
Corner  Process  VDD     Temperature  Resistors and capacitors  res_generic_po
======  =======  ======  ===========  ========================  ====================
tt      typical  1.80 V  27 C         typical                   1.00 x
ss      slow     1.71 V  105 C        high                      1.24 x
ff      fast     1.89 V  -40 C        low                       0.82 x
======  =======  ======  ===========  ========================  ====================

Trained deskew codes hold only near the supply and temperature at which
training ran, and nothing tracks them afterwards, so training must be repeated
once either has moved far from those conditions (section 10).

The benches supply the 2 GHz clock through 50 ohm per side with 30 ps edges,
and the 100 uA reference. Each route is a differential RLGC ladder with skin
effect and dielectric loss, and every pad carries 200 fF of pad and ESD
capacitance. The long route is coupled at -30 dB of far-end crosstalk at
2 GHz to a neighbour pair on each side, which the benches drive with their own
PRBS7 and the select's swing and edges. The routes are bench models, and no
compliance with any standard is claimed.

4 Operation
-----------

4.1 Data path
~~~~~~~~~~~~~

Each wire takes one 32-bit word per word clock from the logic. ser_32to16
splits it into two 16-bit halves at 250 MHz, and the 16:2 tree turns the
halves into two 2 Gb/s streams, which the two retimers launch on the falling
and rising edges of ck2g. The select passes one stream while its clock is
high and the other while it is low, so the pads carry 4 Gb/s. On the receive
side the even sampler decides on the rising edge of the wire's deskewed clock
and the odd sampler on the falling edge. The 2:16 tree, clocked by the wire's own divider
chain, gathers 16 bits at 250 MHz, and the receive FIFO and des_16to32 return
a 32-bit word per word clock. Bit j of a word is sent at serial position j.

4.2 Driver modes
~~~~~~~~~~~~~~~~

The mode pin sets the select's tail. The tail mirror is split into two equal
halves of 79 fingers. With mode high a pass device ties the second half's gate
to the mirror's gate line, and the tail carries 8 mA. With mode low a clamp
holds that gate at vss, so the tail carries 4 mA and the pad swing halves. No
mode switch carries DC current, and none sits in the tail's path. The forwarded
clock's select follows the same pin. The 8 mA mode serves the long route and
the 4 mA mode the short route. The lane's sign-off runs the short route at
4 mA after a change from 8 mA inside its run, so that the change itself is
judged (section 6.4).

The logic keeps one set of trim, deskew, bit-slip and word-delay codes for
each mode. A change of the synchronised mode input reloads every code from the
new mode's set one word clock later, and each mode is trained by a separate
start.

Bench select runs PRBS7 in each mode and then moves the mode pin, with the
clock still running. The switch time runs from the mode pin's 50 % crossing
until the select's ground current, averaged over each clock period, stays
within 1 % of its final value, and it is resolved to one clock period
(0.5 ns). The table below gives the bench's figures on the schematic (``signoff
sim signoff/select.toml select --schematic --corner C``) and on the merged
extraction of the drawing with its mode devices (the clean-clone CI run on
commit 16a889f, ``signoff run signoff/select.toml``), both with ``python3 bench/edge.py
--start 5e-9 --modes`` as the post command.

=================================  =========  =========  =========  =========  =========  =========
Figure (bench select)              Schematic  Schematic  Schematic  Extracted  Extracted  Extracted
                                   tt         ss         ff         tt         ss         ff
=================================  =========  =========  =========  =========  =========  =========
Worst edge at 8 mA (ps)            40.53      58.33      31.86      46.28      64.88      36.34
Worst edge at 4 mA (ps)            51.01      71.36      38.88      59.47      81.24      44.97
Pad swing at 8 mA (mVppd)          405.5      458.0      370.0      410.1      462.4      375.6
Pad swing at 4 mA (mVppd)          206.5      237.9      186.5      210.9      243.5      189.9
Ground current at 8 mA (mA)        7.778      7.542      7.908      7.769      7.476      7.975
Ground current at 4 mA (mA)        3.990      3.919      4.052      3.988      3.889      4.089
Switch time, 8 to 4 mA (ns)        0.5        1.5        2.0        3.0        1.5        2.5
Switch time, 4 to 8 mA (ns)        6.0        7.5        4.5        6.0        8.0        4.5
=================================  =========  =========  =========  =========  =========  =========

The change to 8 mA is the slower one, because the switched half's gate takes
its charge from the mirror's gate line, which the reference current then
recharges. The specification sets no limit on the edge at 4 mA, and row
select_edge (at most 70 ps) applies to the 8 mA edge only. The 4 mA edge is
slower because the data and clock pairs keep their 8 mA size, so their source
nodes recharge at every clock crossing with half the current. Drawn output
select, section 7, describes the mode devices and gives their headroom in both
modes.

4.3 Training
~~~~~~~~~~~~

Training is started by a write to the CONTROL register and runs five phases
in turn on all eight wires at once. Each phase starts with a request to the
far transmitters and begins its work once the far report matches the request.
The phases are listed below.

=====  ==================  ==========  ==============================================================================
Phase  Name                Request     Work
=====  ==================  ==========  ==============================================================================
1      first offset pass   idle        binary search of each sampler's trim sign and magnitude, 256 decisions a step
2      deskew              PRBS7       all 64 codes, middle of the longest error-free run with errors on both sides
3      second offset pass  idle        the offset search repeated at the trained deskew codes
4      word alignment      markers     bit slip (0 to 31) and word delay (0 to 7) of every wire
5      link                PRBS7       wait for the far report, then every code is written into the mode's set
=====  ==================  ==========  ==============================================================================

A sampler whose output does not change sign anywhere in the trim range is
flagged and left at its end code. A wire whose longest error-free deskew run
is shorter than MIN_RUN codes is flagged and keeps its code. A wire that
finds no marker is flagged and keeps its bit slip and word delay. Phases 1 to
4 each have a limit in word clocks, which sets a status bit when it is
reached, and training goes on with the other samplers and wires. The second
offset pass trims the forwarded clock's crosstalk at the phase used for data.

In phase 4 the far generators repeat a cycle of eight marker words for as long
as the request stands. A marker word starts with twelve ones, a run that PRBS7
never holds, and carries its word number and the number's complement. Each
wire takes a 32-bit word from a 64-bit window of two received words at every
bit offset in turn and compares all 32 bits with the marker of the number it
carries. The word delays are then chosen to give the smallest spread across
the wires, so that the aligned words of all wires carry the words sent in the
same word clock.

The driver mode and the far side's driver mode are latched at the start.
Every result stays in the sequencer's working codes, which drive the PHY while
training runs, and all of them are written into the latched mode's set at the
end of phase 5. Each mode is trained by a separate start.

4.4 Two chiplets
~~~~~~~~~~~~~~~~

Two chiplets train each other, and neither leaves reset at a known time. A
side's transmitters leave reset idle and follow only the far side's request,
so both sides can calibrate at once. The report gives what the transmitters
send, and it reads off for four word clocks after reset, until side_mode holds
the mode input. A side that is not training requests idle before its first
training and after an abort, and PRBS7 after a training that ended.

While a phase runs, a far report that leaves its request starts the phase
again, and a far report that reads off starts the whole training again from
phase 1, because the far side was reset. A wait that outlasts TIMEOUT_WAIT
sets its flag in STATUS and goes on, so a far side released late is still
trained. When no word arrives on any wire for 64 word clocks, a status bit
flags the missing forwarded clock and the phase holds, so no sampler or wire
is flagged for it. The phase limits count only word clocks in which a word
arrives.

Training aborts with a status bit when the synchronised mode input moves, or
when the far driver mode moves while the far side reports. Both code sets are
then left as they were before the start.

5 Register map
--------------

Every register is 32 bits wide. The bus is registered before it is decoded,
so a write takes effect one word clock after the edge that takes it, and a
read returns its word two word clocks after the address is applied. A start is
the exception, since training starts on the edge that takes the write to
CONTROL. Unlisted addresses read as zero, and writes to them are ignored. The
table below gives the map.

=======  ==============  ======  ===========  ===========================================================
Address  Name            Access  Reset        Contents
=======  ==============  ======  ===========  ===========================================================
0x00     CONTROL         R/W     0            write 1 to bit 0 to start training, bit 0 reads busy
0x01     STATUS          R       0            status fields, listed below
0x02     SAMPLER_FAIL    R       0            bit 2w flags the even sampler of wire w, bit 2w + 1 the odd
0x03     WIRE_FAIL       R       0            bit w flags the deskew of wire w
0x04     FIFO_FLAGS      R/W1C   0            bits 7:0 overflow, bits 15:8 underflow, one bit per wire
0x05     TRAINED         R       0            bit w set when training is done and wire w has no flag
0x06     TRAIN_CLOCKS    R       0            word clocks of the last training, bits 15:0, saturating
0x07     ALIGN_FAIL      R       0            bit w flags wire w, which found no marker
0x08     MIN_RUN         R/W     4            shortest error-free deskew run accepted, bits 5:0, in codes
0x09     TIMEOUT_FIRST   R/W     400          limit of the first offset pass in word clocks, bits 15:0
0x0A     TIMEOUT_DESKEW  R/W     3200         limit of the deskew sweep in word clocks, bits 15:0
0x0B     TIMEOUT_SECOND  R/W     400          limit of the second offset pass in word clocks, bits 15:0
0x0C     SIDEBAND        R       see below    sideband state, listed below
0x0D     MIN_BITS        R/W     512          fewest bits checked for a clean deskew code, bits 15:0
0x0E     TIMEOUT_ALIGN   R/W     400          limit of the marker search in word clocks, bits 15:0
0x0F     TIMEOUT_WAIT    R/W     1000         word clocks of a wait for the far report before its flag
0x10+w   CODES_4MA       R/W     0x00200000   codes of wire w in mode 0 (4 mA), listed below
0x18+w   CODES_8MA       R/W     0x00200000   codes of wire w in mode 1 (8 mA), listed below
=======  ==============  ======  ===========  ===========================================================

The FIFO flags are sticky, and a one written to a flag's bit clears it. A
start written while training runs is ignored, and so are writes to the code
registers. A start clears every flag and TRAIN_CLOCKS. The status register
holds the fields below.

======  ===========================================================================
Bits    Field
======  ===========================================================================
0       busy
1       done
2       first offset pass timed out
3       deskew sweep timed out
4       second offset pass timed out
5       marker search timed out, with at least one wire flagged in ALIGN_FAIL
6       aborted, because the mode input or the far driver mode moved
7       forwarded clock missing, no word arrived for 64 word clocks
10:8    phase: 0 idle, 1 to 5 as in section 4.3, 6 done
11      waiting for the far report to match the request
12      a wait for an idle report outlasted TIMEOUT_WAIT
13      a wait for a PRBS7 report outlasted TIMEOUT_WAIT
14      a wait for a marker report outlasted TIMEOUT_WAIT
16      synchronised mode input
17      mode latched at the last start
18      far driver mode as last taken
======  ===========================================================================

A training ends with done, or with the aborted bit and neither busy nor done.
The sideband register reads the fields below.

======  ===========================================================================
Bits    Field
======  ===========================================================================
1:0     side_request
3:2     side_report
5:4     far report as taken, after the synchroniser and two equal reads
6       synchronised mode input
7       far driver mode as taken
8       the far report matches the request
======  ===========================================================================

Each code register holds the codes of one wire in one mode, in the fields
below. Bus writes may go to either mode, while a training writes the mode
latched at its start, and only when it ends. Out of training the PHY takes the
codes of the present mode's set, so a mode change reloads every code one word
clock after the synchronised mode input moves. A trim code is a sign and a
6-bit magnitude, and a high sign raises the sampler's decision threshold by the
magnitude times one LSB of its trim DAC.

======  ==================================
Bits    Field
======  ==================================
5:0     even sampler trim magnitude
6       even sampler trim sign
13:8    odd sampler trim magnitude
14      odd sampler trim sign
21:16   deskew code, 32 after reset
28:24   bit slip, 0 to 31
31:29   word delay, 0 to 7
======  ==================================

The document foyer-span logic and registers gives the training steps, the
word alignment and the checker in full.

6 Results against the specification
-----------------------------------

Every row of the specification is judged by ``signoff run`` on the
configuration that holds it, and only a last line of SIGNOFF PASS means signed
off. Each figure below names its run and its source. A run named by a commit
is the clean-clone run of CI on that commit, in which ``signoff run`` ran both
configurations. The clean-clone CI run on commit 16a889f ended with SIGNOFF
PASS for the select's configuration and SIGNOFF OPEN for the lane's, which is
not signed off. In the lane's configuration 47 of the 48 rows were met and
the three faults were caught, and row setup_slack_slow missed with -0.281 ns
(section 10). The run took 4070 s (67.8 minutes) on 8 cores, with at most
18.6 GB in use. A figure named by a short run name comes from a run on this
revision that is listed below its table. The sources are listed below.

======================  ==========================================================================
Source                  Meaning
======================  ==========================================================================
transistors, extracted  ngspice on the transistors, with the select as its merged extraction
                        (parallel fingers merged, termination heads from the extraction with
                        resistance) and every other block as its schematic with estimated wire
                        loads
transistors, schematic  ngspice on the hand-written schematics with estimated wire loads
model                   the peak-distortion model, built from block runs at the same corner that
                        held the extracted select
RTL                     the logic in Icarus
stock flow              the logic through the kit's stock OpenROAD flow
======================  ==========================================================================

6.1 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives every row of the specification's limits for the lane
configuration (signoff/lane.limits.toml) at the corners where the row
applies. A stretch row is printed and gates nothing. The bit-error rows give
the bits compared, because a short run proves no low error rate.

======================  =======================================================  ===============  ===================  ===================  ===================  ======================  =======
Row                     Figure                                                   Limit            tt                   ss                   ff                   Source                  Run
======================  =======================================================  ===============  ===================  ===================  ===================  ======================  =======
prbs_typical            PRBS7 bit errors, every route                            at most 0        0 of 2 x 288                                                   transistors, extracted  16a889f
prbs_corners            PRBS7 bit errors, every route                            at most 0        0 of 2 x 288         0 of 2 x 288         0 of 2 x 288         transistors, extracted  16a889f
prbs_bits               bits compared on the shorter run of the two routes       at least 254     288                  288                  288                  transistors, extracted  16a889f
eye_height              eye height at the sampler input, long route, 8 mA        at least 150 mV  281.5                340.8                237.0                transistors, extracted  16a889f
eye_width               eye width at the sampler input, long route, 8 mA (UI)    at least 0.5     0.947                0.953                0.949                transistors, extracted  16a889f
offset_residual         residual sampler offset after trim, worst of 12 (mV)     at most 8        1.78                 1.59                 1.11                 transistors, schematic  16a889f
trim_range              trim range, smaller direction, worst of 12 (mV)          at least 40      78.9                 80.6                 77.8                 transistors, schematic  16a889f
deskew_step             largest deskew step (ps)                                 at most 25       12.1                 14.6                 10.2                 transistors, schematic  16a889f
deskew_range            deskew range, lowest to highest code (ps)                at least 300     652                  803                  524                  transistors, schematic  16a889f
energy_long             energy per bit, long route, 8 mA (pJ)                    at most 28       12.42                                                          transistors, extracted  16a889f
energy_short            energy per bit, short route, 4 mA (pJ)                   at most 24       10.31                                                          transistors, extracted  16a889f
energy_short_stretch    the same, stretch (pJ)                                   at most 14       10.31                                                          transistors, extracted  16a889f
model_height_agreement  model eye height against the transistors, worst route    at most 20 %     1.2                  1.9                  0.7                  model, transistors      16a889f
model_width_agreement   model eye width against the transistors, worst route     at most 20 %     0.5                  1.8                  0.8                  model, transistors      16a889f
model_eye_height        eye height, long route, 8 mA, worst case (mVppd)         at least 150     263.9                326.3                218.6                model                   16a889f
model_eye_width         eye width, long route, 8 mA, worst case (UI)             at least 0.5     0.919                0.898                0.929                model                   16a889f
training_clocks         training of 8 wires by the logic (word clocks)           at most 20,000   3479                 3479                 3479                 model, RTL              16a889f
wires_trained           wires trained without a failure flag                     at least 8       8                    8                    8                    model, RTL              16a889f
timing_margin_stretch   timing margin at 1e-15, long route, 8 mA (UI, estimate)  at least 0.3     0.721                0.666                0.727                model                   16a889f
logic_failures          failed checks of the logic bench                         at most 0        0                                                              RTL                     16a889f
logic_cases             cases of the logic bench                                 at least 3       32                                                             RTL                     16a889f
reset_unknowns          outputs unknown after reset                              at most 0        0 of 471                                                       RTL                     16a889f
prbs_reference          word generator against a serial PRBS7, mismatches        at most 0        0 of 4064                                                      RTL                     16a889f
prbs_reference_bits     bits compared against the serial reference               at least 4064    4064                                                           RTL                     16a889f
flow_violations         detailed-route violations                                at most 0        0                                                              stock flow              16a889f
flow_derate             on-chip variation derate (%)                             at least 5       5                                                              stock flow              16a889f
setup_slack_slow        worst setup slack, slow corner, routed (ns)              at least 0       -0.281, fails                                                  stock flow              16a889f
hold_slack_slow         worst hold slack, slow corner, routed (ns)               at least 0       +0.222                                                         stock flow              16a889f
setup_slack_fast        worst setup slack, fast corner, routed (ns)              at least 0       +1.085                                                         stock flow              16a889f
hold_slack_fast         worst hold slack, fast corner, routed (ns)               at least 0       +0.083                                                         stock flow              16a889f
======================  =======================================================  ===============  ===================  ===================  ===================  ======================  =======

Row model_width_agreement failed at ss in the CI run on commit 2416898, where
the model's eye on the short route at 4 mA, after a change from 8 mA, was
22.1 % narrower than the transistors' eye. The model took the select's ripple
at each clock crossing as intersymbol interference, and that ripple weighs
twice as much against the 4 mA swing. The model now takes the ripple as
periodic in the clock (section 8), and in the CI run on commit 16a889f it errs
by at most 1.9 % in height and 1.8 % in width, both on the long route at ss
(section 6.4). The short route runs at 4 mA after a change from 8 mA, so
energy_short and energy_short_stretch are 4 mA figures.

Bench flow runs ``python3 flow/flow.py``, which takes foyer_top through the
kit's stock OpenROAD flow for sky130hd to a routed layout and times that
layout at both corners, and it is in the lane configuration with a limit of
90 minutes. The flow rows above come from bench flow in the CI run on commit
16a889f, which took 41.1 minutes of wall time on four threads beside the rest
of the configuration, with 5,955 CPU s. foyer_top had 27,299 cells after
synthesis and a design area of 435,085 um2 at 36 % utilisation. The last run
of the same command alone on the same RTL gave the same six figures in
35.6 minutes, with 7,008 CPU s and at most 2.73 GB in use. Five of the six
flow rows are met, and row setup_slack_slow is not (section 10). In the run
alone the worst path of the 250 MHz stages and FIFOs, from the deserialiser's
word toggle into its word, had +0.053 ns of setup slack at the slow corner.
The antenna repair runs after global routing with a 30 % margin and is skipped
after detailed routing, so the 17 nets left over the antenna ratios in both
runs are printed (antenna_violations) and judged by no row.

The RTL rows and the flow rows are held at one corner, because an RTL
simulation has no process corner and the flow times its own slow and fast
corners in one run. The flow's slow corner takes the kit's cell library
sky130_fd_sc_hd__ss_100C_1v60 and its fast corner sky130_fd_sc_hd__ff_n40C_1v95,
both with the derate of row flow_derate.
The energy rows are held at tt, where the specification states them.

6.2 Drawn select
~~~~~~~~~~~~~~~~

The select's own configuration (signoff/select.toml) requires zero DRC errors
and an LVS match of the drawn tx_select, and holds the row below on the
extracted netlist.

===========  ===============================================================================  ============  ======  ======  ======  ==========  ========
Row          Figure                                                                           Limit         tt      ss      ff      Source      Run
===========  ===============================================================================  ============  ======  ======  ======  ==========  ========
select_edge  worst 20-80 % pad edge, PRBS7 at 4 Gb/s, 8 mA, 200 fF and 50 ohm per pad (ps)    at most 70    46.28   64.88   36.34   extracted   16a889f
===========  ===============================================================================  ============  ======  ======  ======  ==========  ========

6.3 Rows of the project's own
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane configuration also holds the rows below, which the project set for
the cases of the design review. The headroom rows take the worst of 12
fixed-seed mismatch samples.

=========================  ===================================================================  ============  ===================  ===================  ===================  ======================  =======
Row                        Figure                                                               Limit         tt                   ss                   ff                   Source                  Run
=========================  ===================================================================  ============  ===================  ===================  ===================  ======================  =======
select_headroom_data       data pair Vds less Vdsat in the select, 8 mA (mV)                    at least 50                        447                  539                  transistors, extracted  16a889f
select_headroom_clock      clock pair Vds less Vdsat in the select, 8 mA (mV)                   at least 50                        151                  181                  transistors, extracted  16a889f
select_headroom_tail       tail mirror Vds less Vdsat in the select, 8 mA (mV)                  at least 50                        187                  601                  transistors, extracted  16a889f
select_gate_swing          pre-driver swing at the select's gates (mV)                          at least 400                       611                  416                  transistors, extracted  16a889f
select_headroom_data_4ma   data pair Vds less Vdsat in the select, 4 mA (mV)                    at least 50                        531                  588                  transistors, extracted  16a889f
select_headroom_clock_4ma  clock pair Vds less Vdsat in the select, 4 mA (mV)                   at least 50                        190                  200                  transistors, extracted  16a889f
select_headroom_tail_4ma   tail mirror Vds less Vdsat in the select, 4 mA (mV)                  at least 50                        259                  658                  transistors, extracted  16a889f
select_data_margin         data at 90 % at the select's gates ahead of the selecting edge (ps)  at least 50                        57                   134                  transistors, extracted  16a889f
select_data_hold           old data held at 90 % after the select lets go of it (ps)            at least 15                        67                   27                   transistors, extracted  16a889f
rx_clock_duty              forwarded-clock receiver duty-cycle error, 400 and 250 mVppd (ps)    at most 10    0.3                  4.1                  0.3                  transistors, schematic  16a889f
rx_clock_phase             ckb rise less ck rise less half a period (ps)                        at most 10    0.0                  0.2                  0.0                  transistors, schematic  16a889f
tree_bits                  16:2 tree and retimers, bit errors                                   at most 0     0 of 128             0 of 128             0 of 128             transistors, schematic  16a889f
retimer_setup              tree output ahead of the even retimer's ck2g fall (ps)               at least 150  212.6                211.3                213.8                transistors, schematic  16a889f
retimer_hold               tree output after the odd retimer's ck2g rise (ps)                   at least -15  4.7                  7.7                  2.8                  transistors, schematic  16a889f
receive_capture_margin     data change ahead of the first demux stage's edge (ps)               at least 100                       217                  218                  transistors, schematic  16a889f
receive_hold_margin        previous capturing edge ahead of the data change (ps)                at least 100                       245                  218                  transistors, schematic  16a889f
bias_startup               bias outputs and select tails within 1 % after a 1 ns ramp (ns)      at most 10    6.10                 8.26                 8.95                 transistors, extracted  16a889f
mode_change_errors         PRBS7 bit errors, short route, after its change from 8 to 4 mA       at most 0     0 of 288             0 of 288             0 of 288             transistors, extracted  16a889f
mode_change_bits           bits compared, short route, all after the change                     at least 254  288                  288                  288                  transistors, extracted  16a889f
mode_change_settle         pads' common mode within 2 % of the 4 mA level after it (ns)         at most 4     1.0                  3.0                  2.0                  transistors, extracted  16a889f
=========================  ===================================================================  ============  ===================  ===================  ===================  ======================  =======

Row bias_startup failed at ss in the CI run on commit 2416898, where the bias
outputs and select tails settled in 10.05 ns against at most 10 ns. The time
is set by the select tails, because the switched half of each tail charges
through the mode pass behind the pin. The CI run on commit a464675, before the
select's mode devices were drawn, gave 6.04, 8.04 and 8.58 ns at tt, ss and
ff. The start-up boosts of the select's bias pins (XNneed7 and XNneed11) now
compare with 36 uA in place of 34 uA (w 8 um in place of 7.5 um, l 1 um),
which gave the 6.10, 8.26 and 8.95 ns above in the CI run on commit a5ff822.
At w 9 um ``signoff sim signoff/lane.toml bias_startup --corner C``, on the
blocks' schematics with the select's merged extraction, gave 7.88, 8.65 and
9.55 ns. ngspice on the decks of those runs, with only the boost's width
edited, gave 6.06, 9.28 and 8.71 ns at w 7.75 um, 6.51, 8.15 and 9.13 ns at
w 8.25 um, and 8.16 and 9.26 ns at ss and ff at w 8.5 um.

Row tree_bits failed at tt in the CI run on commit 42de40e, with 128 bit
errors of 128. The tx_tree bench drove its words from sources on fixed times,
while the dividers start in one of eight phases that the bias block's start-up
sets. After the select's start-up boosts were widened, the first word change
fell 106 ps before a first-level capture at tt, under the bench's 300 ps
bound. The words now pass a master-slave sample and hold clocked by ck250 and
a 600 ps line, as the serialiser's flops would. In the CI run on commit
a5ff822 each word launched 602.6 to 609.2 ps after a ck250 rise, with at least
1383.6 ps of margin to the first capture, and the tree rows above were met at
every corner. The retimer figures are within 1.4 ps of those of the CI run on
commit 2416898. foyer-span design failures, section 15, gives the cause and
the fix.

The mode-change rows judge the short route's run, which starts at 8 mA and
changes to 4 mA (section 6.4). The retimer hold row allows -15 ps because the
odd retimer keeps its old bit to about -40 ps. The receive timing rows are
taken at deskew codes 0, 32 and 63.

6.4 Lane per route
~~~~~~~~~~~~~~~~~~

The lane bench runs the whole transistor slice of one wire with the forwarded
clock, through pads and route, at one corner, with the deskew and trim codes
that the logic trained on the model. The long route's neighbours are driven.
The long route runs in the 8 mA mode, and the short route in the 4 mA mode
after a change from 8 mA inside its run, described below. The table below
gives the figures of the CI run on commit 16a889f for each route.

=================================================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                                             tt short     tt long      ss short     ss long      ff short     ff long
=================================================  ===========  ===========  ===========  ===========  ===========  ===========
PRBS7 bit errors / bits compared                   0 / 288      0 / 288      0 / 288      0 / 288      0 / 288      0 / 288
Eye height at the sampler input (mVppd)            178.4        281.5        219.5        340.8        152.1        237.0
Eye width at the sampler input (UI)                0.972        0.947        0.975        0.953        0.980        0.949
Model eye height, same bits (mVppd)                179.0        285.0        221.8        347.3        152.3        238.6
Model eye width, same bits (UI)                    0.969        0.942        0.970        0.936        0.980        0.956
Model error, height / width (%)                    0.4 / 0.3    1.2 / 0.5    1.0 / 0.5    1.9 / 1.8    0.1 / 0.1    0.7 / 0.8
Energy per bit, one eighth of the clock path (pJ)  10.31        12.42        9.57         11.33        11.38        13.21
Deskew code trained on the model                   25           49           36           37           47           17
Trim codes trained on the model, even / odd        0x00 / 0x00  0x40 / 0x40  0x00 / 0x40  0x40 / 0x40  0x00 / 0x40  0x40 / 0x00
CPU seconds of the route                           1241         1270         1184         1123         1477         1332
CPU seconds per UI (632 UI short, 584 UI long)     1.96         2.17         1.87         1.92         2.34         2.28
=================================================  ===========  ===========  ===========  ===========  ===========  ===========

The figures come from ``signoff run signoff/lane.toml``, bench lane
(transistors, extracted). The eye is folded over the bits of each run after
its first 48 UI, 534 bits on the long route and 558 on the short route, and
the model predicts the eye of the same bits from their launch times at the
run's near-end pads. The CPU seconds of a route include its probe and its
phase run, and the short route's also the phase run of its 8 mA start. Every
route is within the 1,800 CPU s and 3 CPU s per UI allowed for one route. The
model's block runs before the routes took 1247 (tt), 1411 (ss) and 1334 (ff)
CPU s.

The short route's run crosses a mode change. It starts in the 8 mA mode with
the codes trained on the model for that mode, and 56 UI after its first half
leaves, the mode pin of both selects and the receive codes change together to
the 4 mA mode and its own codes, as the logic's registers reload them. The
receive logic leaves reset 16 UI after the change, so every bit compared and
the eye and energy windows lie after it. In the CI run there were 0 errors in
288 bits at every corner, and the pads' common mode was within 2 % of its
4 mA level 1.0 (tt), 3.0 (ss) and 2.0 ns (ff) after the change, resolved to
1 ns, the span over which it is judged (rows mode_change_errors,
mode_change_bits and mode_change_settle, section 6.3). The ratio of the pads'
common-mode drops must lie within 20 % of the ratio of the two modes' tails,
0.4 to 0.6 for a change from 8 to 4 mA and 1.6 to 2.4 for one from 4 to 8 mA.
The table below gives the change's further figures from the CI run.

=====================================================  ============  ============  ===========  ======================  =======
Figure (short route)                                   tt            ss            ff           Source                  Run
=====================================================  ============  ============  ===========  ======================  =======
Mode pin falls, from the run's start (ns)              17.17         16.44         19.96        transistors, extracted  16a889f
Receive logic leaves reset (ns)                        21.17         20.44         23.96        transistors, extracted  16a889f
Deskew code at 8 mA before the change                  32            18            48           transistors, extracted  16a889f
Trim codes at 8 mA before the change, even / odd       0x00 / 0x40   0x00 / 0x40   0x00 / 0x40  transistors, extracted  16a889f
Pads' common-mode drop at 8 mA / 4 mA (mV)             107.3 / 52.6  128.9 / 65.9  92.7 / 46.5  transistors, extracted  16a889f
Pads' common-mode drop, 4 mA over 8 mA                 0.490         0.511         0.502        transistors, extracted  16a889f
Clock path's current within 2 % after the change (ns)  0.0           4.0           0.0          transistors, extracted  16a889f
=====================================================  ============  ============  ===========  ======================  =======

6.5 Further characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives figures that no row judges.

=====================================================  =============  =============  =============  ==========================  =========
Figure                                                 tt             ss             ff             Source                      Run
=====================================================  =============  =============  =============  ==========================  =========
Back-termination per pad, padp / padn (ohm)            50.25 / 50.43  60.26 / 60.44  42.93 / 43.11  extraction with resistance  select-rc
Static pad swing at 8 mA, worst of 12 samples (mVppd)                 448            326            transistors, extracted      16a889f
Pad swing, PRBS7 at 4 Gb/s, 8 mA (mVppd)               410.1          462.4          375.6          transistors, extracted      16a889f
ck2g duty-cycle error (ps)                             -0.23          -1.15          0.25           transistors, schematic      tx_clock
Sampler raw offset, largest of 12 samples (mV)         13.0           10.7           15.8           transistors, schematic      16a889f
Route loss at 2 GHz, short / long (dB)                 1.000 / 3.000                                route model                 route AC
Far-end crosstalk at 2 GHz, each neighbour (dB)        -30.0                                        route model                 route AC
Static pad swing at 4 mA, worst of 12 samples (mVppd)                 227            164            transistors, extracted      16a889f
Worst 20-80 % pad edge at 4 mA, PRBS7 at 4 Gb/s (ps)   59.47          81.24          44.97          transistors, extracted      16a889f
Select cell area (um2)                                 3033.2                                       drawn layout                16a889f
=====================================================  =============  =============  =============  ==========================  =========

The runs not named by a commit are ``make select-rc`` (select-rc), which
takes Magic's extraction with resistance of the drawn select, ``python3
tools/sim.py bench/blocks/tx_clock.sp --corner C`` at each corner (tx_clock),
and ngspice AC runs of the route netlists with 50 ohm per side and no pads
(route AC). The routes are bench models with no corner dependence. Drawn
output select, section 3, describes the extraction, and Interposer routes,
section 4, the routes' response.

7 Energy per bit
----------------

Energy per bit is the lane's mean supply current over the counted window,
times VDD, over 4 Gb/s, for one wire with one eighth of the shared clock path.
The shared clock path holds the clock buffer and dividers, the forwarded
clock's driver, the clock receiver, the bias and the other seven wires' clock
loads. The table below gives the measured totals.

===============================================  =====  =====  =====  ======================  ==========
Route and mode (pJ/bit)                          tt     ss     ff     Source                  Run
===============================================  =====  =====  =====  ======================  ==========
Long route, 8 mA                                 12.42  11.33  13.21  transistors, extracted  16a889f
Short route, 4 mA                                10.31  9.57   11.38  transistors, extracted  16a889f
Short route, 8 mA, before the 4 mA mode existed  12.24  11.20  13.21  transistors, extracted  a464675
===============================================  =====  =====  =====  ======================  ==========

energy_short is the short route's figure at 4 mA at tt, 10.31 pJ/bit, within
the 24 pJ/bit of the row and the 14 pJ/bit of its stretch row, and
energy_long is 12.42 pJ/bit, within its 28 pJ/bit. In each of these runs the
short route's energy window lies after its change from 8 mA.

The select's tail draws its current through its back-termination and through
the far-end termination on the receive wire's supply, so the 4 mA mode lowers
both groups. From the long route at 8 mA to the short route at 4 mA the
transmit wire's current falls by 2.47 mA and the receive wire's by 1.73 mA.
The shared clock path holds the forwarded clock's select, which follows the
same mode pin. The table below splits the energy per bit at tt of the CI run
on commit 16a889f by the lane bench's three supply groups, from the mean
currents that it prints (current_txd, current_rxd and current_clock of each
route), with one eighth of the shared clock path's current.

===================================  ======================  ======================
Supply group (tt)                    Long route, 8 mA        Short route, 4 mA
===================================  ======================  ======================
Transmit wire                        13.02 mA, 5.86 pJ/bit   10.55 mA, 4.75 pJ/bit
Receive wire                         10.39 mA, 4.68 pJ/bit   8.66 mA, 3.90 pJ/bit
One eighth of the shared clock path  4.18 mA, 1.88 pJ/bit    3.71 mA, 1.67 pJ/bit
Total                                27.59 mA, 12.42 pJ/bit  22.92 mA, 10.31 pJ/bit
===================================  ======================  ======================

The table below gives the plan's energy budget per wire at tt, an estimate
made before any circuit existed and not a measurement. Its block groups do not
match the bench's supply groups.

===============================================================  =====================  ===================
Block group (plan's estimate, tt)                                8 mA, long route       4 mA, short route
===============================================================  =====================  ===================
tx_select                                                        14.4 mW                7.2 mW
Three pre-drivers at 2.7 mA                                      14.6 mW                14.6 mW
16:2 tree, retimers and clock replica                            3.5 mW                 3.5 mW
Two samplers with slave latches and CML-to-CMOS stages           6 mW                   6 mW
Deskew line                                                      3 mW                   3 mW
2:16 tree and dividers                                           2 mW                   2 mW
One eighth of the shared clock path (45 mW in all)               5.6 mW                 5.6 mW
Total                                                            49.1 mW, 12.3 pJ/bit   41.9 mW, 10.5 pJ/bit
===============================================================  =====================  ===================

The measured totals at tt, 12.42 and 10.31 pJ/bit, are within 2 % of the
plan's 12.3 and 10.5 pJ/bit. The logic's power is not
included in either table.

8 Link model
------------

The peak-distortion model is built at each corner from block runs: the
select's rising and falling edge responses at the sampler input through the
long route at an even and an odd serial position, each neighbour's crosstalk
edges, the sampler's offset, sensitivity and trim full scale, the sampling
clock's phase against the data, and the deskew delays. The eye rows use
worst-case superposition of the edges, so the select's unequal rising and
falling edges appear in the eye.

Every steady level at the sampler input dips at each clock crossing where the
select hands over between equal bits, by an amount in proportion to the
level, so the ripple is periodic in the clock and not intersymbol
interference. The model measures it over one clock period, two UI with one
profile for each half, from the last two clock periods of the victim's edge
records. The measurement fails when the records are too short for two settled
periods, when their tail moves by more than 1 % of the swing, or when the high
level's ripple does not mirror the low level's. The ripple is taken out of the
records and added back bit by bit in the waveform, wherever a bit equals the
one before, and in the worst case as a two-bit term, the worse of the two
halves. A synthetic record with a two-half ripple and first-order intersymbol
interference, whose eye is known in closed form (338.0 mV, 0.983 UI), gives
that eye within 0.1 mV and 0.001 UI, and a ripple added back with the wrong
sign or phase, or not at all, misses it by 16 to 22 mV (tests/test_model.py,
section "Select ripple at the clock crossings").

The model does not simulate noise or jitter. It states the figures below, so
every bit-error rate and the timing margin that it gives are estimates.

===================================================  ===========  ===========  ===========
Assumed by the model                                 tt           ss           ff
===================================================  ===========  ===========  ===========
Gaussian noise at the sampler input (mV rms)         1            1.5          1.5
Random jitter of the sampling time (ps rms)          1            1            1
Offset left by calibration in idle (mV)              7            7            7
Sampler aperture (UI)                                0.08         0.08         0.08
===================================================  ===========  ===========  ===========

The offset left by calibration in idle stands for the transmit pair's
mismatch (3 sigma) and is applied with either sign. A transmit duty-cycle
error of 0.04 UI is taken from the plan's budget where the odd-position edges
cannot be measured. The table below gives the model's figures for the long
route at 8 mA from the clean-clone CI run on commit 16a889f (bench model).

===================================================  =====  =====  =====
Figure (long route, 8 mA, model)                     tt     ss     ff
===================================================  =====  =====  =====
Eye height at the sampler input, worst case (mVppd)  263.9  326.3  218.6
Eye width at the sampler input, worst case (UI)      0.919  0.898  0.929
Crosstalk of both neighbours, worst case (mVppd)     3.9    7.5    2.9
Timing margin at 1e-15, estimate (UI)                0.721  0.666  0.727
Deskew code of wire 0                                49     37     17
Training of 8 wires on the model (word clocks)       3479   3479   3479
CPU seconds of the model bench                       510    553    547
===================================================  =====  =====  =====

The deskew code of wire 0 lies about one UI above the 24 (tt) and 17 (ss) of
the CI run on commit 2416898, because wire 0's error maps now hold two
error-free runs of codes one UI apart, and at tt and ss the later run is one
code longer. Before the model took the ripple as periodic, that run gave the
figures below for the same route.

===================================================  =====  =====  =====
Figure (long route, 8 mA, model, commit 2416898)     tt     ss     ff
===================================================  =====  =====  =====
Eye height at the sampler input, worst case (mVppd)  248.6  322.8  200.6
Eye width at the sampler input, worst case (UI)      0.837  0.792  0.869
Timing margin at 1e-15, estimate (UI)                0.639  0.562  0.669
===================================================  =====  =====  =====

The model bench prints a voltage and a timing budget at each corner. The
voltage budget carries the ripple as a line of its own, taken like every
voltage line at the eye's best sampling time. The settled swing
(swing_long_mv) is the level just before the select's dip sets in, 318.4 mV
at tt, where it was the record's last sample (351.1 mV) before. The table
below gives the voltage budget at tt from the model bench of the CI run on
commit a5ff822.

==========================================================  =======
Voltage budget, long route, 8 mA, tt (model)                mVppd
==========================================================  =======
Settled swing at the sampler input                          318.4
Intersymbol interference, worst-case superposition          34.8
Select ripple at the clock crossings, worst case            0.0
Crosstalk of the neighbours, worst-case superposition       3.9
Opening after interference, ripple and crosstalk            279.7
Threshold with the 7 mV idle offset, to the eye middle      14.8
Sampler sensitivity                                         1.0
Eye height at the sampler, worst case                       263.9
Noise at 1e-15, 2 x 7.94 x 1 mV rms                         15.9
Vertical margin at 1e-15, estimate                          248.0
==========================================================  =======

The timing margin is the eye width at an estimated bit-error rate of 1e-15
less the deskew quantisation, the sampler aperture and the duty-cycle
allowances. Wires 1 to 7 of the model's training take stated skews and
offsets from a fixed seed.

9 Plots
-------

The figures below show the eye, the bathtub, the training, the routes and the
layouts. Each caption names the run that made it and its source.

.. figure:: eye_long_ss.png
   :width: 100%

   Eye at the sampler input, long route, ss, 8 mA, folded over 462 bits:
   transistors with the extracted select (left) beside the model's prediction
   of the same bits (right). Lane bench in the run on commit a464675.

.. figure:: eye_long_ss_schematic.png
   :width: 100%

   The same eye with the select as its schematic, from ``python3
   bench/lane.py --corner ss --route long`` on commit b15b4bc (transistors,
   schematic, beside the model).

.. figure:: bathtub_long_ss.png
   :width: 70%

   Estimated bit-error rate against the sampling time, long route, ss, 8 mA,
   with 1.5 mV rms noise and 1 ps rms jitter assumed. Model bench in the run
   on commit a464675, whose block runs held the extracted select. The width at
   1e-15 is taken before the deskew quantisation and the timing allowances.

.. figure:: training_trace.png
   :width: 100%

   Training trace of wire 0: the trim search of both samplers in both offset
   passes, and each sampler's errors and bits compared at every deskew code.
   Made by tools/plot_training.py from the RTL in Icarus on the behavioural
   PHY in error-map mode, with the logic bench's normal case (seed 101, 8 mA,
   104 mV trim full scale, 8 ps deskew step, 0.65 UI eyes), 2989 word clocks
   in all (RTL and behavioural model, before word alignment and the sideband).

.. figure:: channel_loss.png
   :width: 70%

   Differential insertion loss of both routes with their target lines, and
   the long route's far-end crosstalk from each neighbour. Made by
   channel/plot_loss.py from ngspice AC runs of the route netlists, 50 ohm per
   side, no pads (route model).

.. figure:: select_layout.png
   :width: 70%

   The drawn tx_select with each device group named, made by
   tools/layout_plot.py from the GDS of layout/tx_select.py (``make
   layout-plot``).

.. figure:: flow_layout.png
   :width: 70%

   The routed foyer_top from the kit's stock OpenROAD flow, drawn by
   flow/layout_plot.py from the routed GDS of the last run of ``python3
   flow/flow.py`` on this revision's RTL (stock flow, routed layout).

10 Rows not met
---------------

The rows and parts below are not met or not built. Each stands in the
pending list of the lane configuration (signoff/pending), which CI prints, and
while one stands no release is cut.

=========================  ====================================================================================
Item                       Reason
=========================  ====================================================================================
setup_slack_slow           Worst setup slack at the slow corner, -0.281 ns on the routed layout with the 5 %
                           derate, from bench flow in the CI run on commit 16a889f, as in the last run of
                           python3 flow/flow.py alone on the same RTL. The worst path runs from align_wire's
                           bit-slip select through the funnel shifter and the 32-bit marker compare into
                           align.marked, and the path from the sequencer's phase into the enables of its
                           working trims follows at -0.264 ns. Both need one more pipeline stage, which moves
                           the timing of the marker search and of the offset search and has not been run.
                           Earlier routed runs gave -8.66 ns on the logic before the cut and -0.517 ns on its
                           first cut.
crossed-corners            Each block's shortest bench ran once at the four crossed corners on the schematic,
                           and every run finished. The bias outputs and select tails settle in 16.4 ns at slow
                           and cold, 18.6 ns at fast and hot and 10.9 ns at fast with resistors and capacitors
                           high, against the 10 ns of row bias_startup. A reference split per output line
                           brought slow and cold to 9.3 ns but missed ss (11.5 ns). At fast and hot the figure
                           is set by a transmit data latch that leaves its symmetric power-up state at about
                           19 ns.
finding-bias-per-wire      The bias block serves one wire. Wires 1 to 7 need their own bias cells with start-up
                           paths, and row bias_startup has not been run with the slice's eight wires as load.
case-deskew-drift          Fails. The receive clock path's delay moves with supply and temperature while the
                           data path's does not, so a wire trained at one end of the specified supply or
                           temperature range loses its eye at the other end. Nothing tracks the drift after
                           training.
case-idle-offset           The sampler bench trims from an idle transmitter modelled as a bench source with
                           50 ohm per side, not from an idle tx_select with its pair mismatch.
finding-mult-mismatch      The schematics' multiplied devices carry m without mult, so their mismatch is that of
                           one finger. Only the merged select carries mult.
=========================  ====================================================================================

Rows bias_startup, which failed at ss in the CI run on commit 2416898, and
tree_bits, which failed at tt in the CI run on commit 42de40e, are met at every
corner in the CI runs on commits a5ff822 and 16a889f (section 6.3). Row
model_width_agreement, which failed at ss in the CI run on commit 2416898, and
every other row of bench lane, which failed without a figure in the CI run on
commit a5ff822, are met at every corner in the CI run on commit 16a889f
(sections 6.1 and 6.4). The model takes the select's ripple as periodic, and
the short route runs at 4 mA after a change from 8 mA, so energy_short is the
4 mA figure (sections 6.4 and 7).
