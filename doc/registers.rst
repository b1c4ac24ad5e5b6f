.. ---------------------------------------------------------------------------
.. registers.rst    logic ports, register map and training
.. ---------------------------------------------------------------------------

=================================
foyer-span logic and registers
=================================

The logic of a slice runs on the 125 MHz word clock and serves eight data
wires. It contains a register block, a training sequencer, and for each wire a
PRBS7 generator and a self-synchronising checker. The top module is
foyer_logic. Training calibrates the offset of every sampler and then finds the
deskew code of every wire, and its codes are kept for each driver mode.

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
write_enable        in     1      writes write_data at the next rising clock edge
read_data           out    32     register at address, one clock after the address is applied
busy                out    1      training runs
done                out    1      training has ended, until the next start
tx_word             out    256    PRBS7 word of wire w at 32w + 31 : 32w, bit j sent at serial position j
tx_idle             out    8      electrical idle of the transmitter of wire w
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
sampler decides fewer ones. The trim and deskew outputs are registered from
the code set of the present mode, so a mode change reloads every code one word
clock after the synchronised mode changes.

2 Register map
==============

Every register is 32 bits wide. Unlisted addresses read as zero, and writes to
them are ignored. The table below gives the map.

=======  ==============  ======  ===========  ===========================================================
Address  Name            Access  Reset        Contents
=======  ==============  ======  ===========  ===========================================================
0x00     CONTROL         R/W     0            write 1 to bit 0 to start training, bit 0 reads busy
0x01     STATUS          R       0            see table 3
0x02     SAMPLER_FAIL    R       0            bit 2w flags the even sampler of wire w, bit 2w + 1 the odd
0x03     WIRE_FAIL       R       0            bit w flags the deskew of wire w
0x04     FIFO_FLAGS      R/W1C   0            bits 7:0 overflow, bits 15:8 underflow, one bit per wire
0x05     TRAINED         R       0            bit w set when training is done and wire w has no flag
0x06     TRAIN_CLOCKS    R       0            word clocks of the last training, bits 15:0, saturating
0x08     MIN_RUN         R/W     4            shortest error-free deskew run accepted, bits 5:0, in codes
0x09     TIMEOUT_FIRST   R/W     400          limit of the first offset pass in word clocks, bits 15:0
0x0A     TIMEOUT_DESKEW  R/W     3200         limit of the deskew sweep in word clocks, bits 15:0
0x0B     TIMEOUT_SECOND  R/W     400          limit of the second offset pass in word clocks, bits 15:0
0x0C     TX_IDLE         R/W     0xFF         bit w holds transmitter w in idle while training is not running
0x0D     MIN_BITS        R/W     512          fewest bits checked for a clean deskew code, bits 15:0
0x10+w   CODES_4MA       R/W     0x00200000   codes of wire w in mode 0 (4 mA), see table 4
0x18+w   CODES_8MA       R/W     0x00200000   codes of wire w in mode 1 (8 mA), see table 4
=======  ==============  ======  ===========  ===========================================================

The FIFO flags are sticky. A flag raised by the receive FIFO stays set until a
one is written to its bit. A start written while training runs is ignored, and
so are writes to the code registers, because training owns the codes of the
present mode until it ends. The mode must be held while training runs.

3 Status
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
10:8    phase: 0 idle, 1 first offset pass, 2 deskew, 3 second offset pass, 4 done
16      synchronised mode
======  ===========================================================================

A start clears every flag, the time-outs and TRAIN_CLOCKS.

4 Code registers
================

Each code register holds the codes of one wire in one mode, in the fields
below. Bus writes may go to either mode, while training writes the present one.

======  ==================================
Bits    Field
======  ==================================
5:0     even sampler trim magnitude
6       even sampler trim sign
13:8    odd sampler trim magnitude
14      odd sampler trim sign
21:16   deskew code, 32 after reset
======  ==================================

5 Training
==========

Training runs three phases in turn on every wire at once. Each phase has its
own time-out. A phase that reaches its limit sets its status bit, flags every
sampler (offset passes) or every wire (deskew), and training goes on with the
next phase.

The first offset pass holds every transmitter in electrical idle, so each
sampler sees zero differential input. For each sampler a successive
approximation sets the sign and then the magnitude bits from the top. Every
step waits 8 word clocks for the code to reach the sampler and the result to
come back, then counts the ones of 16 words, which are 256 decisions of each
sampler. At the zero code, more than 128 ones sets the sign high. A magnitude
bit is kept while the output stays on the side it had at the zero code. A
sampler that keeps every bit never crossed its threshold within the trim range,
so it is flagged and left at that end code.

The deskew sweep sends PRBS7 on every wire and steps the deskew code from 0 to
63. At each code the checker is held clear for 8 word clocks, and the sequencer
then counts 31 words. The checker takes one word more before the code is
judged, so on a clean stream it loads the first word, locks on the second and
has checked 960 bits. A code is good when the checker has locked, has checked
at least MIN_BITS bits and has counted no error on either sampler, and every
other code is bad. The default of 512 accepts a lock up to the 16th word. The
minimum is needed because a checker that locks in the last words of the dwell
has checked few bits or none, and such a code would otherwise count as good and
lengthen a neighbouring run. The wire is set to the middle of the longest run
of good codes that has a bad code on both sides, and the lower of the two
middle codes when the run is even. Of two runs of equal length the one at lower
codes is taken. A wire whose longest run is shorter than MIN_RUN, or which has
no such run, is flagged and keeps the deskew code it had before the sweep.

The second offset pass repeats the first at the trained deskew codes, so the
forwarded clock's crosstalk is trimmed at the phase used for data.

The phases take the word clocks below when no time-out fires.

====================  =================================  ============
Phase                 Word clocks                        Total
====================  =================================  ============
First offset pass     7 steps of 26                      182
Deskew sweep          64 codes of 41, and 1              2,625
Second offset pass    7 steps of 26                      182
Training                                                 2,989
====================  =================================  ============

The specification's limit for training is 20,000 word clocks.

6 PRBS7 generator and checker
=============================

Each wire has a generator and a checker of the PRBS7 x^7 + x + 1, run as
b[n] = b[n-6] xor b[n-7]. The generator sends its seed as the seven bits ahead
of the first word, and an all-zero seed is sent as all ones.

The checker synchronises itself on the received words. A received bit is good
when it equals the xor of the received bits 6 and 7 before it and those seven
bits are not all zero. The checker locks when a run of 32 good bits reaches the
end of a word, so on a clean stream it loads the first word, locks on the
second and counts from the third. From lock on it runs its own reference and
counts each wrong bit once, even and odd serial positions apart. Its counters
saturate, and a clear restarts the search. Training holds every checker clear
while a deskew code settles.

7 Benches
=========

The logic bench (bench/logic.py) runs foyer_logic in Icarus around a
behavioural eight-wire PHY (bench/rtl/phy_model.sv) that models sampler offset,
trim DAC, sensitivity, noise, clock crosstalk, idle mismatch and an eye per
wire, or an error map per sampler in place of the eyes. It prints every case,
every missed check, and the figures failures and cases. Its cases are listed
below.

==============  ===============================================================================
Case            Checked
==============  ===============================================================================
normal          8 wires train, trims within one LSB and 3 sigma, deskew within one step
offset_range    two offsets beyond the trim DAC are flagged at the end code, 6 wires train
slow_half_ui    a 0.5 UI eye at the slow 16 ps step trains every wire with the 4-code minimum
closed_eye      a wire with no eye and one with a 40 ps eye are flagged and keep code 32
min_run         a minimum of 10 codes flags every 0.5 UI eye at the slow step
second_pass     the second offset pass runs at the trained codes and moves the trims
deskew_timeout  a deskew limit of 1,000 word clocks fires and flags every wire
dead_receiver   with no received word every phase times out and every flag is set
mode_change     each driver mode trains its own codes and a mode change reloads them
registers       reset values, settings, sticky FIFO flags, code writes and idle ownership
write_phase     the write clock of wire 0 stepped 1 ns and back through rx_fifo loses no word
run_centre      deskew centre on error maps: ties, longer runs, unbounded runs, closed eyes
run_minimum     runs of exactly four codes train and runs of three are flagged
late_lock       late checker locks: codes with 0 and 480 bits checked are bad, 512 and 832 good
==============  ===============================================================================

The training of the model bench uses the same bench in its error-map mode
through bench/training.py. Its input gives an error map and a raw offset for
each sampler, the trim full scale, sensitivity, noise and seed, and it returns
the training's word clocks, the wires trained, every code and every flag.
Crosstalk and idle mismatch are zero unless given. A training that does not end
within the bench's limit of 30,000 word clocks raises an error.
