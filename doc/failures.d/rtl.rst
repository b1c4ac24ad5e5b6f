.. ---------------------------------------------------------------------------
.. rtl.rst    failures met on the logic and its d_cosim glue
.. ---------------------------------------------------------------------------

Logic and d_cosim
=================

FIFO started reading too late
-----------------------------

The first rx_fifo started reading when its synchronised write pointer showed
four words. Each two-flop synchroniser hides about two words, so four words
seen by the reader meant six held, and the writer then saw its read pointer
two words late as well. With the write edge on the read edge the writer found
the FIFO full and dropped a word, flagged as overflow, in one of the 18 start
phases of the phase-sweep bench. The reader now starts at a synchronised count
of two, which is four words held at the first read. The fill then sits two
words clear of both ends, and the sweep passes at every phase. A scratch sweep
of plus or minus 3 ns, beyond the bench's 1 ns, also passed without a flag.

Two d_cosim instances in one netlist
------------------------------------

The first demo deck had one d_cosim instance for the transmit logic and one
for the receive logic. ivlng loads Icarus's libvvp, whose engine runs once per
process, so the second instance printed "This VVP simulation has already run
and can not be reused" and ngspice ended with a segmentation fault. Both
blocks now sit under one top module (lane_logic) in a single instance,
and the lane needs the same for all its wires. Each port of that top must be
32 bits or fewer, since ivlng passes a port's value as one 32-bit word.

Checker line missing from the ngspice log
-----------------------------------------

prbs7_check prints its counts from a final block. In batch mode ngspice quit
without removing the d_cosim instance, so Icarus never finished and the line
never appeared. The deck now ends its control block with ``remcirc``, which
ends the Icarus run and prints the line.

Demo judged failed by tools/sim.py
----------------------------------

tools/sim.py counts any line that starts with "error" as a failure. The
operating-point listing of a node named ``errored``, and then a measure named
``errored_end``, made a clean run exit with status 1. The status nodes are now
``status_*`` and the measures ``end_*``.

Missing measure passed silently
-------------------------------

An ngspice ``if`` on a vector that does not exist only warns and takes the
false branch, so a mistyped measure name let the demo pass. The deck now sets
a verdict of zero, raises it only when every measure is present and good, and
prints the failure line otherwise.

Asynchronous reset without an edge
-----------------------------------

A testbench that held reset high from time zero, with no edge, never fired the
asynchronous resets. A FIFO whose write clock first ticked after the release
kept unknown pointers and overflow flag. Every testbench now raises reset
1 ps after time zero, and the demo deck raises it at 0.5 ns, after ivlng has
set every input to zero.
