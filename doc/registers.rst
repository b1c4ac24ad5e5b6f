.. ---------------------------------------------------------------------------
.. registers.rst    logic ports, register map and training
.. ---------------------------------------------------------------------------

=================================
foyer-span logic and registers
=================================

The logic of a slice runs on the 125 MHz word clock and serves eight data
wires. It contains a register block, a training sequencer, a sideband to the
far chiplet, and for each wire a PRBS7 generator, a word aligner and a
self-synchronising checker. The top module is foyer_logic. Training calibrates
the offset of every sampler, finds the deskew code of every wire, and aligns
the words of all wires to each other. Its codes are kept for each driver mode.

1 Ports
=======

The table below lists the ports of foyer_logic. Wire w occupies the bit fields
given, counted from bit 0.

==================  =====  =====  ===================================================================
Port                Dir.   Bits   Function
==================  =====  =====  ===================================================================
clock               in     1      word clock, 125 MHz
reset               in     1      asynchronous, active high, released through a synchroniser
mode                in     1      driver mode, high for 8 mA, synchronised by two flip-flops
address             in     8      register address
write_data          in     32     register write data
write_enable        in     1      takes write_data at the next rising clock edge
read_data           out    32     register at address, two clocks after the address is applied
busy                out    1      training runs
done                out    1      training has ended, until the next start
side_request        out    2      request to the far transmitters, Gray code of table 2
side_report         out    2      state of the own transmitters, Gray code of table 2
side_mode           out    1      own driver mode, the synchronised mode input
far_request         in     2      far side's request to the own transmitters, asynchronous
far_report          in     2      far side's report of its transmitters, asynchronous
far_mode            in     1      far side's driver mode, asynchronous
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
==================  =====  =====  ===================================================================

A trim code is a sign and a 6-bit magnitude. A high sign raises the sampler's
decision threshold by the magnitude times one LSB of the trim DAC, so the
sampler decides fewer ones. Out of training the trim and deskew outputs are
registered from the code set of the present mode, so a mode change reloads
every code one word clock after the synchronised mode changes. While training
runs they carry the sequencer's working codes.

The reset release is synchronised separately for the register block, the
sequencer and each wire, so that no single release drives the whole slice, and
all of them leave reset on the same word clock edge. The checkers and the
sequencer's counting and result registers take the reset on a clock edge. Each
release follows the reset by two edges of the word clock, so these registers
are cleared before it.

2 Sideband
==========

Each direction between two chiplets carries a request and a report, two bits
each, and the driver mode. Every incoming bit passes a two-flop synchroniser on
the word clock, and a code is taken only when it reads the same on two
successive word clocks, because a change between idle and marker moves both
bits. The codes are given below.

=======  ===========================  ==================================
Code     Request                      Report
=======  ===========================  ==================================
00       taken as idle                off (in reset or without power)
01       idle                         idle
11       PRBS7                        PRBS7
10       markers                      markers
=======  ===========================  ==================================

The own transmitters leave reset in idle and follow only the far request. The
report gives what they send and reads off for four word clocks after reset,
until side_mode holds the mode input. A side that is not training requests
idle before its first training and after an abort, and PRBS7 after a training
that ended.

3 Register map
==============

Every register is 32 bits wide. Unlisted addresses read as zero, and writes to
them are ignored. The bus is registered before it is decoded, so a write takes
effect one clock after the edge that takes it, and a read returns its word two
clocks after the address is applied. A start is the exception, since training
starts on the edge that takes the write to CONTROL. The table below gives the
map.

=======  ==============  ======  ===========  ===========================================================
Address  Name            Access  Reset        Contents
=======  ==============  ======  ===========  ===========================================================
0x00     CONTROL         R/W     0            write 1 to bit 0 to start training, bit 0 reads busy
0x01     STATUS          R       0            see table 4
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
0x0C     SIDEBAND        R       see 5        sideband state, see table 5
0x0D     MIN_BITS        R/W     512          fewest bits checked for a clean deskew code, bits 15:0
0x0E     TIMEOUT_ALIGN   R/W     400          limit of the marker search in word clocks, bits 15:0
0x0F     TIMEOUT_WAIT    R/W     1000         word clocks of a wait for the far report before its flag
0x10+w   CODES_4MA       R/W     0x00200000   codes of wire w in mode 0 (4 mA), see table 6
0x18+w   CODES_8MA       R/W     0x00200000   codes of wire w in mode 1 (8 mA), see table 6
=======  ==============  ======  ===========  ===========================================================

The FIFO flags are sticky. A flag raised by the receive FIFO stays set until a
one is written to its bit. A start written while training runs is ignored, and
so are writes to the code registers. The phase limits count only word clocks
in which a word arrives, so a missing forwarded clock never times a phase out.

4 Status
========

The status register holds the fields below.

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
10:8    phase: 0 idle, 1 first offset pass, 2 deskew, 3 second offset pass,
        4 word alignment, 5 link, 6 done
11      waiting for the far report to match the request
12      a wait for an idle report outlasted TIMEOUT_WAIT
13      a wait for a PRBS7 report outlasted TIMEOUT_WAIT
14      a wait for a marker report outlasted TIMEOUT_WAIT
16      synchronised mode input
17      mode latched at the last start
18      far driver mode as last taken
======  ===========================================================================

A start clears every flag and TRAIN_CLOCKS. A training ends with done, or with
the aborted bit and neither busy nor done.

5 Sideband register
===================

The sideband register reads the fields below. After reset, with a far side
that reports idle in mode 1, it reads 0x1D5 when the mode input is high.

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

6 Code registers
================

Each code register holds the codes of one wire in one mode, in the fields
below. Bus writes may go to either mode, while a training writes the mode
latched at its start, and only when it ends.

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

7 Training
==========

Training runs five phases in turn on every wire at once, and each phase starts
with a request to the far transmitters. The order is given below.

=====  ====================  ==========  ==============================================
Phase  Name                  Request     Work
=====  ====================  ==========  ==============================================
1      first offset pass     idle        trim search of all 16 samplers
2      deskew                PRBS7       sweep of the 64 deskew codes
3      second offset pass    idle        trim search at the trained deskew codes
4      word alignment        markers     bit slip and word delay of each wire
5      link                  PRBS7       wait for the far report, then the codes are written
=====  ====================  ==========  ==============================================

A phase starts once the far report matches its request. While it runs, a
report that leaves the request starts the phase again from its beginning, and
a report that reads off starts the whole training again from phase 1, because
the far side was reset. A wait that outlasts TIMEOUT_WAIT sets its flag in
STATUS and goes on, so a far side released late is still trained. Each of the
phases 1 to 4 has its own limit, which sets its status bit when reached. The
offset passes then flag every sampler, the deskew sweep every wire, and the
marker search the wires without a marker, and training goes on with the next
phase.

The mode input and the far driver mode are latched at the start. Every result
stays in the sequencer's working codes, which drive the PHY while training
runs, and all of them are written into the latched mode's set at the end of
the link phase. A move of the synchronised mode input, or of the far driver
mode while the far side reports, aborts training with status bit 6, and both
sets keep the codes they held. Training each mode is a separate start. When no
word arrives on any wire for 64 word clocks, status bit 7 is set and the phase
holds, so no sampler or wire is flagged for a stopped forwarded clock, and
training goes on once the words return.

The first offset pass has every far transmitter in electrical idle, so each
sampler sees zero differential input. For each sampler a successive
approximation sets the sign and then the magnitude bits from the top. Every
step waits 10 word clocks for the code to reach the sampler and the result to
come back, then counts the ones of 16 words, which are 256 decisions of each
sampler. The ones of each word are registered before they are summed, and the
comparison with half the count is registered before the step decides. At the
zero code, more than 128 ones sets the sign high. A magnitude bit is kept while
the output stays on the side it had at the zero code. A sampler that keeps
every bit never crossed its threshold within the trim range, so it is flagged
and left at that end code.

The deskew sweep has the far transmitters sending PRBS7 and steps the deskew
code from 0 to 63. At each code the checker is held clear for 10 word clocks
and then takes exactly 32 words. On a clean stream it loads the first word,
locks on the second and has checked 960 bits. The checker's figures are
registered three word clocks after the last word and judged the clock after. A
code is good when the checker has locked, has checked at least MIN_BITS bits
and has counted no error on either sampler, and every other code is bad. The
default of 512 accepts a lock up to the 16th word. The minimum is needed
because a checker that locks in the last words of the dwell has checked few
bits or none, and such a code would otherwise count as good and lengthen a
neighbouring run. The wire is set to the middle of the longest run of good
codes that has a bad code on both sides, and the lower of the two middle codes
when the run is even. Of two runs of equal length the one at lower codes is
taken. A wire whose longest run is shorter than MIN_RUN, or which has no such
run, is flagged and keeps the deskew code it had before the sweep.

The second offset pass repeats the first at the trained deskew codes, so the
forwarded clock's crosstalk is trimmed at the phase used for data.

The phases take the word clocks below in the logic bench's normal case
(`python3 bench/logic.py`, RTL simulation around the behavioural PHY, which has
no process corner). The far side there follows a request after three word
clocks, so each wait but the first takes 12.

====================  ============================================  ============
Phase                 Word clocks                                   Total
====================  ============================================  ============
First offset pass     wait of 2, 7 steps of 29                      205
Deskew sweep          wait of 12, 64 codes of 47, and 1             3,021
Second offset pass    wait of 12, 7 steps of 29                     215
Word alignment        wait of 12, search of 3, choice of 11         26
Link                  wait of 12                                    12
Training                                                            3,479
====================  ============================================  ============

The search takes 36 word clocks in the bench's cases with rotations of up to
31 bits, and 401 when a wire finds no marker, since a limit fires one word
clock after it is reached. The specification's limit for training is 20,000
word clocks.

8 Word alignment
================

Each wire's words arrive rotated by 0 to 31 bits and up to three words late
against the other wires. In phase 4 the far generators repeat a cycle of eight
marker words, numbered 0 to 7, for as long as the request stands. Serial bits 0
to 11 of a marker word are ones, a run that PRBS7 never holds, and the word
number follows in bits 15:13 with its complement in bits 18:16. Bits 12 and 19
are zeros and bits 31:20 alternate, starting with a one at bit 20.

Each wire keeps its previous received word and takes a 32-bit word from the
64-bit window of the two at an offset of 0 to 31 bits. The offset is
registered ahead of the shifter, so a new bit slip code takes effect one word
clock after it is loaded. During the search the offset steps by one each word
clock. The word taken is compared in all 32 bits
with the marker whose number it carries, and the result is registered with the
word. A hit holds the offset,
and the next word taken at that offset must hit again with the same difference
between the word count and the marker number, which is the wire's phase. Every
window of a marker cycle at a wrong offset differs from every marker in at
least four bits. The bit slip of a wire is the offset found.

Once every wire has found its marker, or the limit has passed, the eight
target phases are tried in turn, and the one giving the smallest spread of word
delays is kept, the lower one on a tie. The word delay of a wire is its target
phase less its own phase, modulo 8, so a wire that is late gets a shorter
delay. A wire without a marker is flagged in ALIGN_FAIL and keeps its bit slip
and word delay.

The aligned word passes a delay line of 7 words and a register before the
checker. The line is made of three stages of one, two and four words, each
taken or passed by one bit of the word delay, and every stage moves every word
clock. After the word delay changes, the line passes words of the old setting
for up to 7 word clocks. The words of all trained wires then carry the words
sent in the same word clock. During the offset passes and the deskew sweep the
working bit slip and word delay are zero.

9 PRBS7 generator and checker
=============================

Each wire has a generator and a checker of the PRBS7 x^7 + x + 1, run as
b[n] = b[n-6] xor b[n-7]. The generator sends its seed as the seven bits ahead
of the first word, and an all-zero seed is sent as all ones. tx_word carries the
marker cycle, the same on every wire and starting at word 0, while the far side
requests markers, and the generator's words otherwise.

The checker synchronises itself on the received words. A received bit is good
when it equals the xor of the received bits 6 and 7 before it and those seven
bits are not all zero. The checker locks when a run of 32 good bits reaches the
end of a word, so on a clean stream it loads the first word, locks on the
second and counts from the third. From lock on it runs its own reference and
counts each wrong bit once, even and odd serial positions apart. The error mask
is registered, its ones are counted in the next word clock and added to the
counters in the one after, so the counters trail the words by two word clocks.
The counters saturate, and a clear restarts the search. In foyer_logic the bit
count has 11 bits, which hold one dwell of 32 words because the checker is
cleared at every deskew code, and each error count is a single saturating bit,
because the sequencer reads only whether an error was counted.

10 Benches
==========

The logic bench (bench/logic.py) runs two benches in Icarus and sums their
failures and cases. The first runs one foyer_logic around a behavioural
eight-wire PHY (bench/rtl/phy_model.sv) that models sampler offset, trim DAC,
sensitivity, noise, clock crosstalk, idle mismatch and an eye per wire, or an
error map per sampler in place of the eyes. Its far side follows the request
after three word clocks, reports what it sends, and delivers PRBS7 or markers
with a bit rotation and a word delay per wire. The second (bench/rtl/pair_bench.sv)
trains two foyer_logic instances through each other. The first bench's cases
are listed below, and every case that trains compares the aligned words of its
trained wires with the words sent.

===============  ===============================================================================
Case             Checked
===============  ===============================================================================
normal           8 wires train, trims within one LSB and 3 sigma, deskew within one step
offset_range     two offsets beyond the trim DAC are flagged at the end code, 6 wires train
slow_half_ui     a 0.5 UI eye at the slow 16 ps step trains every wire with the 4-code minimum
closed_eye       a wire with no eye and one with a 40 ps eye are flagged and keep code 32
min_run          a minimum of 10 codes flags every 0.5 UI eye at the slow step
second_pass      the second offset pass runs at the trained codes and moves the trims
deskew_timeout   a deskew limit of 1,000 word clocks fires and flags every wire
dead_receiver    without words the clock is flagged and nothing times out, then training ends
mode_change      each driver mode trains its own codes, slips and delays, and a change reloads them
abort_local      the mode input moved at deskew code 30 aborts, both sets unchanged
abort_far        the far driver mode alone moved at deskew code 30 aborts, both sets unchanged
abort_far_align  the far driver mode alone moved during alignment aborts, both sets unchanged
align_late7      rotations of 0, 1, 16 and 31 bits with wire 7 two words late
align_late06     the same rotations with wires 0 to 6 two words late
corrupt_marker   a wire whose markers have one bit flipped is flagged, the others align
far_restart      far side late by 1,200 word clocks, deaf at deskew code 30 and reset in phase 3
transmit         the transmitters follow the far request through PRBS7, markers and 00
registers        reset values, settings, sideband state, sticky FIFO flags and code writes
write_phase      the write clock of wire 0 stepped 1 ns and back through rx_fifo loses no word
run_centre       deskew centre on error maps: ties, longer runs, unbounded runs, closed eyes
run_minimum      runs of exactly four codes train and runs of three are flagged
late_lock        late checker locks: codes with 0 and 480 bits checked are bad, 512 and 832 good
===============  ===============================================================================

The training of the model bench uses the first bench in its error-map mode
through bench/training.py. Its input gives an error map and a raw offset for
each sampler, the trim full scale, sensitivity, noise and seed, and it returns
the training's word clocks, the wires trained, every code and every flag,
alignment flags included. Crosstalk and idle mismatch are zero unless given. A
training that does not end within the bench's limit of 30,000 word clocks
raises an error.
