# foyer-span

foyer-span is a 4 Gb/s-per-wire die-to-die transmit and receive slice for
chiplets on a silicon interposer, in SKY130 1.8 V devices. A slice carries
eight data wires and a forwarded 2 GHz clock with half-rate clocking. Its last
transmit stage is a series-gated CML 2:1 select that is also the output
driver, fed by open-drain CML pre-drivers terminated at its gates and doubly
terminated at the pads. The receiver samples each wire with two current-mode
track-and-latch samplers on a deskewed copy of the forwarded clock. The driver
runs at 8 mA on the long route and at 4 mA on the short route, and the logic
keeps one set of trained codes for each mode.

The datasheet, doc/datasheet.rst, gives the slice's ports, register map and
operating conditions, every row of the specification with its figure, corner
and run, the energy per bit, the model's budget, the plots and the rows not
met.

## 1 Block diagram

One wire and the shared clock path are shown.

```
 word clock 125 MHz                   2 GHz clock in, 100 uA reference in
 32b -> [ser_32to16 RTL] -16b@250M-> [tx_tree16: 14 x tx_mux2] -> [tx_retimer x2] -> [tx_predrv x2] -+
                                       ^ 1G, 500M, 250M              ^ ck2g                            |
 [tx_clkbuf] -> [tx_cml_div2] -> [cml2cmos] -> [cmos_div2 x3]        |                                 v
      +-> [cml2cmos] -> ck2g -+-> [tx_clkrep] -> [tx_predrv] -> [tx_gate_term] -> [tx_select + 50 ohm] => pad, route, pad
                              +-> [tx_clkrep] -> [tx_predrv] + [tx_predrv x2, data tied] -> [tx_select] => forwarded clock

 pad => [rx_term] -> [rx_sampler even] -> [rx_latch] -+-> [rx_tree16: 14 x rx_demux2] -> [rx_fifo] -> [des_16to32 RTL]
                  -> [rx_sampler odd ] ---------------+        ^ the wire's own cmos_div2 chain
 clock pad => [rx_term] -> [rx_clkrcv] -> [rx_deskew, one per wire] -> sampler and demux clocks
```

### 1.1 Ports

The table below lists the slice's pins and the logic's ports that leave the
slice. The datasheet, section 2, gives every port with its bit fields.

| Pin or port | Block | Dir. | Meaning |
|---|---|---|---|
| ckinp, ckinn | tx_clock | in | 2 GHz clock, CML |
| iref | bias | in | 100 uA reference current |
| mode | tx_wire, tx_fwdclk, foyer_logic | in | driver mode at CMOS levels. High sets the select's tail to 8 mA for the long route, and low sets 4 mA for the short route. The logic synchronises it, loads that mode's codes and reports it to the far side. |
| en | tx_wire, tx_fwdclk | in | low turns the pre-drivers' tails off, so the pads rest at zero differential (electrical idle) |
| padp, padn | tx_wire, tx_fwdclk | out | transmit pads of a data wire and of the forwarded clock |
| padp, padn | rx_wire, rx_clock | in | receive pads, 50 ohm per side to vdd |
| d0 to d15, ck250, ck125 | tx_wire, tx_clock | in, out | 16-bit halves at 250 MHz from ser_32to16, and the 250 MHz and 125 MHz clocks |
| q0 to q15, ck250 | rx_wire | out | received 16-bit halves and the wire's own 250 MHz clock, into rx_fifo |
| code0 to code5, etrim, esign, otrim, osign | rx_wire | in | deskew code and sampler trims from the logic |
| clock, reset | foyer_logic | in | 125 MHz word clock, asynchronous reset |
| address, write_data, write_enable, read_data | foyer_logic | in, out | register bus (datasheet, section 5) |
| busy, done | foyer_logic | out | training runs, training has ended |
| tx_word, tx_idle, tx_marker | foyer_logic | out | transmit words, electrical idle and marker words of each wire |
| rx_word, rx_valid, fifo_overflow, fifo_underflow | foyer_logic | in | received words and the receive FIFOs' flags |
| trim_even, trim_odd, deskew | foyer_logic | out | codes of the present mode to the samplers and deskew lines |
| side_request[1:0] | foyer_logic | out | this side's request to the far transmitters: idle 01, PRBS7 11, marker 10 |
| side_report[1:0] | foyer_logic | out | this side's own transmit state: off 00 (in reset), idle 01, PRBS7 11, marker 10 |
| side_mode | foyer_logic | out | this side's driver mode, the synchronised mode pin |
| far_request[1:0] | foyer_logic | in | the far side's request to this side's transmitters, asynchronous, with 00 (far side in reset) taken as idle |
| far_report[1:0] | foyer_logic | in | the far side's report of its transmit state, asynchronous |
| far_mode | foyer_logic | in | the far side's driver mode, asynchronous |

The sideband outputs of one chiplet connect to the far inputs of the other.
Every far input bit passes a two-flop synchroniser on the word clock, and a
code is acted on only when it reads the same on two successive word clocks.

## 2 Results

Every figure below comes from ngspice on transistors, from the
peak-distortion model built from block runs, or from Icarus on the RTL, as its
source says. The output select tx_select is drawn (section 2.4), and every
bench that holds it simulates Magic's extraction of its layout, with its
parallel fingers merged and its termination heads from the extraction with
resistance, in place of its schematic: lane, model, tx_headroom, tx_timing and bias_startup of
signoff/lane.toml, and select of signoff/select.toml. Every other block is
simulated as its hand-written schematic with estimated wire loads. Rows of the
specification that are not met or not built stand in signoff/pending, which
CI prints.

### 2.1 Lane

The lane runs the whole transistor slice of one wire with the forwarded clock,
through pads and route, at one corner. At that corner the model bench's block
runs are made first, the peak-distortion model is built for each route, and
the RTL trains eight wires on it in Icarus. Wire 0 is the simulated wire, and
its trained deskew code and both samplers' trim codes set the lane deck. The
logic's words cross to and from the analog run through files at the 250 MHz
boundary: the RTL 32:16 stage with the logic's own PRBS7 generator runs in
Icarus and its halves drive the 16:2 tree as PWL through the kit's
standard-cell buffers, and the received 16-bit words are sampled at the
receive word clock's simulated edges and replayed into the RTL FIFO, 16:32
stage and the logic's PRBS7 checker. Each run starts from ngspice's transient
operating point over 30 ns, after a 6.25 ns probe of the same deck that times
the halves against its own ck250. The model then predicts the run's eye from the bits and
launch times at the run's own near-end pads, and its error against the
transistor eye is printed. A short run proves no low error rate, so the table
gives the count of bits compared.

The table below gives the lane's figures from the clean-clone run of .ci/run
on commit a464675 (`signoff run signoff/lane.toml`, bench lane), with the
select as its merged extraction (build/extracted/tx_select_merged.spice) and
every other block as its schematic. The CPU seconds were taken with the whole
configuration running on 8 cores.

| Figure | tt short | tt long | ss short | ss long | ff short | ff long |
|---|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 320 | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 |
| Eye height at the sampler input (mVppd) | 349.1 | 281.4 | 427.3 | 340.3 | 297.0 | 237.0 |
| Eye width at the sampler input (UI) | 0.985 | 0.947 | 0.989 | 0.955 | 0.989 | 0.949 |
| Model eye height, same bits (mVppd) | 349.2 | 270.5 | 424.4 | 344.9 | 295.7 | 219.8 |
| Model eye width, same bits (UI) | 0.896 | 0.877 | 0.841 | 0.822 | 0.931 | 0.895 |
| Model error, height / width (%) | 0.0 / 9.0 | 3.9 / 7.4 | 0.7 / 15.0 | 1.3 / 14.0 | 0.4 / 5.9 | 7.3 / 5.6 |
| Energy per bit, one eighth of the clock path, 8 mA (pJ) | 12.24 | 12.23 | 11.20 | 11.20 | 13.21 | 13.20 |
| Deskew code trained on the model | 25 | 24 | 17 | 17 | 17 | 16 |
| Trim codes trained on the model, even / odd | 0x00 / 0x40 | 0x00 / 0x40 | 0x00 / 0x40 | 0x40 / 0x40 | 0x00 / 0x40 | 0x00 / 0x40 |
| CPU seconds of the route, probe and phase run included | 1169 | 1392 | 1134 | 1239 | 1314 | 1459 |
| CPU seconds per UI of the route (512 UI) | 2.28 | 2.72 | 2.21 | 2.42 | 2.57 | 2.85 |

The model's block runs before the routes took 1020 (tt), 999 (ss), 1124 (ff) CPU s. The clock path's supply current was within 2 % per word clock by 4.00 ns on every route, before the receive logic left reset at 8 ns. Every half changed at least 253 ps inside the low phase of ck250 at the tree's input, the received words had at least 1810 ps of setup and 2089 ps of hold at the receive word clock, and the neighbours' crossings at the receive pad lay 1.5 ps (tt), 0.9 ps (ss), 0.8 ps (ff) from the victim's. The eye is folded over 462 bits of each run. The worst model errors were 7.3 % in height and 15.0 % in width.

Every route is within the 1800 CPU s and 3 CPU s per UI that the design
review allows (finding L2). The select is simulated as its extraction with
each group of parallel fingers merged into one instance (section 2.4), 8
instances in place of 400. With one device per finger the same routes took
1694 to 2201 CPU s (clean-clone run on commit 423f72b), and on the schematic
1047 to 1324 CPU s (commit 6b03c5b). The eye is higher than on the earlier
extraction (252.0 mVppd at tt on the long route) because the simulated
netlist now carries the termination's heads, 50.3 ohm at tt in place of 41.1.

The whole clean-clone run of .ci/run on commit a6d90b8 (the same design, with
the lane's configuration started first and the tests and the select's
configuration beside it) exited 0 in 3443 s (57.4 minutes) on 8 cores, with at
most 18.2 GB of the machine's 23.5 GB in use (`free`, sampled every 10 s). In
that run the routes took 1100 to 1496 CPU s (at most 2.92 CPU s per UI), the
lane bench's block runs 850 to 957 CPU s a corner, and the model bench 528 to
593 CPU s a corner, and the three faults of signoff/lane.toml took 830 s. Its
lane figures are those of the table above.

### 2.2 Model and training

The model bench (bench/model_bench.py) measures, at the corner, the select's
rising and falling edge responses at the sampler input through the long route
at an even and an odd serial position, each neighbour's crosstalk edges, the
sampler's offset, sensitivity and trim full scale (nominal devices), the
sampling clock's phase against the data from the lane deck's phase run, and the
deskew delays at nine codes, three lines to a deck, each deck stopping once
every line has switched, with the other codes taken by bit weight. The
eye rows use worst-case superposition of the edges. Noise of 1 mV rms at tt and
1.5 mV rms at ss and ff, random jitter of 1 ps rms, an idle offset of 7 mV and a
sampler aperture of 0.08 UI are stated, not simulated, so the timing margin at
1e-15 is an estimate. Wires 1 to 7 take stated skews and offsets from a fixed
seed. The table below gives its figures from the same clean-clone run (bench
model).

| Figure (long route, 8 mA, model) | tt | ss | ff |
|---|---|---|---|
| Eye height at the sampler input, worst case (mVppd) | 248.2 | 322.2 | 200.4 |
| Eye width at the sampler input, worst case (UI) | 0.837 | 0.792 | 0.870 |
| Timing margin at 1e-15, estimate (UI) | 0.640 | 0.561 | 0.669 |
| Crosstalk of both neighbours, worst case (mVppd) | 4.1 | 7.5 | 2.7 |
| Training of 8 wires on the model (word clocks) | 2989 | 2989 | 2989 |
| Wires trained without a failure flag | 8 | 8 | 8 |
| Deskew code of wire 0 | 24 | 17 | 16 |
| Noise assumed (mV rms) | 1 | 1.5 | 1.5 |
| Random jitter assumed (ps rms) | 1 | 1 | 1 |
| CPU seconds of the bench | 571 | 578 | 668 |

doc/eye_long_ss.png is the long route's eye at ss on the merged extraction
of the select, transistors beside the model's prediction of the same bits,
and doc/bathtub_long_ss.png the model's bathtub at ss, both from the run on
commit a464675. doc/eye_long_ss_schematic.png is the same eye on the
schematic, from `python3 bench/lane.py --corner ss --route long` on commit
b15b4bc. doc/training_trace.png is a training
trace of wire 0 made by tools/plot_training.py, the RTL on the behavioural PHY
in error-map mode with the logic bench's normal-case figures (seed 101, 8 mA,
104 mV trim full scale, 8 ps deskew step, 0.65 UI eyes), 2989 word clocks in
all. It shows the trim search of both samplers in both offset passes and each
sampler's errors and bits compared at every deskew code.

### 2.3 Blocks and logic

The table below gives the block and logic figures. "The clean-clone run" is
the run of .ci/run on commit a464675, in which every bench that holds the
select simulates its merged extraction.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Route loss at 2 GHz, short / long (dB) | 1.000 / 3.000 | | | channel/short.spice and long.spice, ngspice AC, route model |
| Far-end crosstalk at 2 GHz, each neighbour (dB) | -30.0 | | | the same AC run |
| Gate swing at the select, worst of 12 samples (mV) |  | 611 | 416 | the clean-clone run, bench tx_headroom, select extracted, mismatch |
| Select headroom, data / clock / tail pair, worst of 12 samples (mV) |  | 448 / 153 / 182 | 538 / 182 / 596 | the same runs |
| Static pad swing, 8 mA, worst of 12 samples (mVppd) |  | 433 | 310 | the same runs |
| Data at the select's gates ahead of the selecting edge (ps) |  | 57 | 134 | the clean-clone run, bench tx_timing, select extracted |
| Old data held after the select lets go (ps) |  | 67 | 27 | the same runs |
| 16:2 tree and retimers on the slice's clock path, bit errors of 128 | 0 | 0 | 0 | the clean-clone run, bench tx_tree, schematic |
| Even retimer setup / odd retimer hold (ps) | 213 / 4.8 | 210 / 7.4 | 214 / 2.6 | the same runs |
| ck2g duty-cycle error (ps) | -0.23 | -1.15 | 0.25 | `python3 tools/sim.py bench/blocks/tx_clock.sp --corner C`, schematic |
| Forwarded-clock receiver duty-cycle error / phase, worst (ps) | 0.3 / 0.0 | 4.1 / 0.2 | 0.3 / 0.0 | the clean-clone run, bench rx_clock, schematic, 400 and 250 mVppd |
| Deskew step, largest / range (ps) | 12.1 / 652 | 14.6 / 803 | 10.2 / 524 | the clean-clone run, bench deskew, schematic, 64 codes, shared clock loads |
| Receive capture / hold margin at the first demux stage (ps) |  | 217 / 245 | 218 / 218 | the clean-clone run, bench rx_timing, schematic, codes 0, 32, 63 |
| Bias outputs and select tails settled after a 1 ns supply ramp (ns) | 6.04 | 8.04 | 8.58 | the clean-clone run, bench bias_startup, select extracted, whole slice as load |
| Sampler residual offset after trim, worst of 12 samples (mV) | 1.78 | 1.59 | 1.11 | the clean-clone run, bench sampler, schematic, mismatch |
| Sampler trim range, smaller direction, worst of 12 samples (mV) | 78.9 | 80.6 | 77.8 | the same runs |
| Sampler raw offset, largest of 12 samples (mV) | 13.0 | 10.7 | 15.8 | the same runs |
| Word generator against a serial PRBS7, mismatches / bits | 0 / 4064 | | | the clean-clone run, bench prbs, RTL in Icarus |
| Logic bench: cases / failures / word clocks of the normal training | 14 / 0 / 2989 | | | the clean-clone run, bench logic, RTL in Icarus on the behavioural PHY |
| Outputs unknown after reset, of 458 | 0 | | | the clean-clone run, bench reset, RTL in Icarus |

### 2.4 Drawn select

tx_select is drawn by layout/tx_select.py (gdstk) and signed off by
`signoff run signoff/select.toml`, which runs Magic's DRC and extraction,
netgen's LVS and bench select, and plants two layout faults:
tests/faults/select_ref_diode.patch (the reference's diode link left off,
caught by LVS) and tests/faults/select_head_one_row.patch (each termination
head with one licon row instead of three, which passes DRC, LVS and the
capacitance-only extraction and is caught by the extraction with resistance,
`python3 tools/select_rc.py --check`). doc/select.rst describes the drawing,
its straps, the cut counts at each current transition, and the extraction.

Every bench simulates the select as build/extracted/tx_select_merged.spice,
which `make layout` writes: Magic's capacitance-only netlist with each group
of parallel fingers merged into one instance with `m=N` and `mult=N` (400
finger devices into 8 instances, every capacitor and junction area kept) by
tools/merge_fingers.py, and with each termination's heads and landing as the
resistor's `r` from the extraction with resistance (layout/tx_select_heads.txt,
`make select-rc`). tests/test_merge_fingers.py runs bench select at tt on
Magic's netlist and on the merged one and holds the worst edge within 0.1 ps
and the swing within 0.1 mV, and holds the merged netlist's termination within
2 % of the extraction with resistance at tt, ss and ff. The table below gives
the termination per pad from layout/tx_select_heads.txt (`make select-rc`,
extraction with resistance) and from a DC operating point of the merged
netlist and of the schematic.

| Termination (ohm) | tt | ss | ff |
|---|---|---|---|
| Extraction with resistance, padp / padn | 50.25 / 50.43 | 60.26 / 60.44 | 42.93 / 43.11 |
| Merged netlist that the benches simulate, padp / padn | 50.25 / 50.43 | 60.93 / 61.12 | 42.44 / 42.61 |
| Schematic | 50.36 | 61.01 | 42.56 |

The table below gives the select's own figures on the merged netlist from
`signoff run signoff/select.toml` on this revision (SIGNOFF PASS, both faults
caught), and on the schematic from `signoff sim signoff/select.toml select
--schematic --corner tt,ss,ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst 20-80 % pad edge, PRBS7 at 4 Gb/s, 200 fF and 50 ohm per pad, extracted (ps) | 46.19 | 64.81 | 36.31 |
| Pad swing, extracted (mVppd) | 409.8 | 461.5 | 375.7 |
| The same edge on the schematic without wire loads (ps) | 40.74 | 58.53 | 32.00 |
| Cell area (um2) | 3033.2 | | |
| Wiring capacitance from extraction, all nets / each pad (fF) | 554.6 / 99.5, 102.2 | | |
| Estimated wire loads it replaces, all / each pad (fF) | 70 / 20 | | |

## 3 Commands

The project needs the `signoff` command, which judges every row of the
specification; only the last line of `signoff run`, SIGNOFF PASS, means
signed off. It also needs ngspice 45, Icarus Verilog 13, Yosys with read_slang,
Magic and netgen, and the SKY130 kit (sky130A with sky130_fd_sc_hd) under
`$PDK_ROOT`. Both commands below first install the Python packages that the
project imports (requirements.txt, pinned) and stop with a message that names
any missing tool or kit.

Run the lane at the typical corner on both routes. It draws and extracts the
select, prints the bit errors, bits compared, eye and energy per bit, and
writes eye plots to build/lane/tt/:

    make lane

Run the tests and the sign-off of both configurations (signoff/select.toml,
then signoff/lane.toml), then print the pending list:

    make check

`make layout` draws the select into build/layout/, extracts it with Magic
through `signoff extract`, and merges its parallel fingers into
build/extracted/tx_select_merged.spice, the netlist that every bench
simulates. `make select-rc` extracts the select with resistance and rewrites
layout/tx_select_heads.txt, which must follow every change to the drawing.
`make layout-plot` redraws doc/select_layout.png, `make lane CORNER=ss` runs
another corner, `make model CORNER=ss` the model bench alone, and `make
crossed` each block's shortest bench at the crossed corners
(doc/crossed_corners.rst). `make tables` writes the gm/ID and delay tables
that the size comments cite.

## 4 Layout of the repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one leaf block per file, and the levels tx_tree16, rx_tree16, tx_clock, tx_wire, tx_fwdclk, rx_clock, rx_wire |
| rtl/ | ser_32to16, des_16to32, rx_fifo with Gray pointers, reset_sync, prbs7_gen, prbs7_chk, regs, train, the sideband between chiplets (sideband), the word alignment (align_wire, marker_word), the top foyer_logic, and foyer_top, which holds foyer_logic with the eight wires' 250 MHz stages and FIFOs for the flow |
| flow/ | the stock OpenROAD flow's script, configuration and constraints for foyer_top, and the plot of the routed logic |
| bench/ | the lane bench (lane.py) with its measurements and the logic's replay, the model bench (model_bench.py), the decks, runs and launch timing that both share (lane_decks.py), the training on the model (training.py), block benches, the logic, reset and PRBS benches, and the bench-side RTL |
| model/ | the peak-distortion model: edge superposition, worst case, budgets and bathtub |
| channel/ | the short and long routes as RLGC ladders, their fit and tests |
| tools/ | gm/ID and delay tables, model headers per corner, the standalone deck runner, the crossed-corner runs, the select's finger merge and extraction with resistance, the training trace, layout and block diagram plots |
| layout/ | the gdstk script of the drawn select, and its heads and terminations from the extraction with resistance (generated by `make select-rc`) |
| signoff/ | the sign-off configurations of the lane and the drawn select, the locked limits and the pending list |
| doc/ | the datasheet, review findings, design failures, register map, crossed corners, the drawn select, the channel, the block diagram, eye, bathtub, training and layout plots |
