# foyer-span

foyer-span is a 4 Gb/s-per-wire die-to-die transmit and receive slice for
chiplets on a silicon interposer, in SKY130 1.8 V devices. A slice carries
eight data wires and a forwarded 2 GHz clock with half-rate clocking. Its last
transmit stage is a series-gated CML 2:1 select that is also the output
driver, fed by open-drain CML pre-drivers terminated at its gates and doubly
terminated at the pads. The receiver samples each wire with two current-mode
track-and-latch samplers on a deskewed copy of the forwarded clock. The driver
runs at 8 mA on the long route and at 4 mA on the short route, and the logic
keeps one set of trained codes for each mode. The lane's sign-off runs the
long route at 8 mA and the short route at 4 mA, after a switch from 8 mA
inside the short route's run (section 2.1).

The datasheet, foyer-span die-to-die slice, gives the slice's ports, register
map and operating conditions, every row of the specification with its figure,
corner and run, the energy per bit, the model's budget, the plots and the rows
not met.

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
| address, write_data, write_enable, read_data | foyer_logic | in, out | register bus, registered before its decode, so a read returns its word two word clocks after the address and a write takes effect one word clock after the edge that takes it (datasheet, section 5) |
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

The figures come from the clean-clone run of .ci/run on commit 16a889f, which
ran the lane's configuration (`signoff run -j 9 signoff/lane.toml`) beside the
tests and the select's configuration, unless a table names another run. 861
tests passed. The select's configuration ended SIGNOFF PASS, with both faults
caught in 258 s. The lane's ended SIGNOFF OPEN, which is not signed off. 47 of
its 48 rows were met and its three faults were caught in 581 s, and row
setup_slack_slow missed with -0.281 ns against at least 0 and stands in
signoff/pending (section 2.5). The run took 4070 s (67.8 minutes) on 8 cores,
with at most 18.6 GB of the machine's 23.5 GB in use (`free`, sampled every
20 s). Each of the lane's six routes took 1123 to 1477 CPU s, within the
review's budget of 1,800 CPU s for one route (section 2.1).

The clean-clone run on commit a5ff822 had ended SIGNOFF FAIL for the lane,
because at every corner the RTL replay of the long route's received words
printed unknown counts (`prbs_check bits=x`), and bench logic passed its limit
of 10 minutes in its pair bench. The lane's receive logic now holds the
checker's reset through a synchroniser on clk125 (foyer-span design failures,
section 15), and bench logic's limit is 30 minutes.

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

The configured lane runs the long route in the 8 mA mode and the short route
in the 4 mA mode, which it reaches by a mode change inside its run
(bench/lane_decks.py sets the short route to 4 mA, and bench/lane.py starts
it at 8 mA). The short route's run starts in the 8 mA mode with the codes that
the logic trained on the model for that mode, and 56 UI after its first half
leaves, the mode pin of both selects and the receive codes change to the 4 mA
mode and its own codes. The receive logic leaves reset 16 UI later, so every
bit compared and the eye and energy windows lie in the 4 mA mode, and the run
lasts 632 UI. The long route runs in the 8 mA mode for 584 UI. The short
route's figures and energy_short are therefore 4 mA figures. On commit
42de40e the short route ran at 8 mA, because the model's eye width at 4 mA
had failed row model_width_agreement at ss (below), and it now runs at 4 mA
again with the model that takes the select's ripple as periodic
(section 2.2).

The table below gives the lane's figures from the CI run (bench lane), with the
select as its merged extraction (build/extracted/tx_select_merged.spice) and
every other block as its schematic. The CPU seconds were taken with the whole
configuration running on 8 cores beside the tests.

| Figure | tt short, 4 mA | tt long, 8 mA | ss short, 4 mA | ss long, 8 mA | ff short, 4 mA | ff long, 8 mA |
|---|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 | 0 / 288 |
| Eye height at the sampler input (mVppd) | 178.4 | 281.5 | 219.5 | 340.8 | 152.1 | 237.0 |
| Eye width at the sampler input (UI) | 0.972 | 0.947 | 0.975 | 0.953 | 0.980 | 0.949 |
| Model eye height, same bits (mVppd) | 179.0 | 285.0 | 221.8 | 347.3 | 152.3 | 238.6 |
| Model eye width, same bits (UI) | 0.969 | 0.942 | 0.970 | 0.936 | 0.980 | 0.956 |
| Model error, height / width (%) | 0.4 / 0.3 | 1.2 / 0.5 | 1.0 / 0.5 | 1.9 / 1.8 | 0.1 / 0.1 | 0.7 / 0.8 |
| Energy per bit, one eighth of the clock path (pJ) | 10.31 | 12.42 | 9.57 | 11.33 | 11.38 | 13.21 |
| Deskew code trained on the model | 25 | 49 | 36 | 37 | 47 | 17 |
| Trim codes trained on the model, even / odd | 0x00 / 0x00 | 0x40 / 0x40 | 0x00 / 0x40 | 0x40 / 0x40 | 0x00 / 0x40 | 0x40 / 0x00 |
| CPU seconds of the route, probe and phase runs included (cpu_seconds_short, cpu_seconds_long) | 1241 | 1270 | 1184 | 1123 | 1477 | 1332 |
| CPU seconds per UI of the route (632 UI short, 584 UI long) | 1.96 | 2.17 | 1.87 | 1.92 | 2.34 | 2.28 |

Every route is within the 1,800 CPU s and 3 CPU s per UI that the design
review allows for one route (finding L2). The most was 1477 CPU s and 2.34 CPU s
per UI, on the short route at ff. The lane bench's model block runs before the
routes took 1247 (tt), 1411 (ss) and 1334 (ff) CPU s. The clock path's supply
current was within 2 % per word clock by 4.00 ns on every route but the short
route at ff, where it was within 2 % from the start. Every half changed at
least 254 ps inside the low phase of ck250 at the tree's input, the received
words had at least 1811 ps of setup and 2090 ps of hold at the receive word
clock, and the neighbours' crossings at the receive pad lay 1.5 ps (tt),
0.9 ps (ss) and 0.6 ps (ff) from the victim's. The eye is folded over 534 bits
of the long route's run and 558 of the short route's. The worst model errors
were 1.9 % in height and 1.8 % in width, both on the long route at ss.

The CI run on commit 2416898, before the model took the select's ripple as
periodic, gave model errors of up to 6.9 % in height and 22.1 % in width, and
the width error on the short route at ss failed row model_width_agreement.
The model's eye width was narrower than the transistors' on every route,
because the model took the select's ripple at each clock crossing as
intersymbol interference, and that ripple weighs twice as much against the
4 mA swing as against the 8 mA swing (section 2.2).

The table below gives the mode change of the short route's run in the CI run,
which rows mode_change_errors, mode_change_bits and mode_change_settle judge.
The pads' common mode is judged in spans of 1 ns, so its settling is resolved
to 1 ns. The ratio of the common-mode drops must lie within 20 % of the ratio
of the two modes' tails, 0.4 to 0.6 for a change from 8 to 4 mA and 1.6 to 2.4
for one from 4 to 8 mA.

| Figure (short route) | tt | ss | ff |
|---|---|---|---|
| Bit errors / bits compared, all after the change | 0 / 288 | 0 / 288 | 0 / 288 |
| Mode pin falls, in the run (ns) | 17.17 | 16.44 | 19.96 |
| Receive logic leaves reset, in the run (ns) | 21.17 | 20.44 | 23.96 |
| Deskew code and trim codes, even / odd, at 8 mA before the change | 32, 0x00 / 0x40 | 18, 0x00 / 0x40 | 48, 0x00 / 0x40 |
| Pads' common-mode drop at 8 mA / 4 mA (mV) | 107.3 / 52.6 | 128.9 / 65.9 | 92.7 / 46.5 |
| Ratio of the drops, 4 mA over 8 mA | 0.490 | 0.511 | 0.502 |
| Pads' common mode within 2 % of its 4 mA level after the change (ns, at most 4) | 1.0 | 3.0 | 2.0 |
| Clock path's current within 2 % per word clock after the change (ns) | 0.0 | 4.0 | 0.0 |

Energy per bit is the mean supply current over the counted window, times VDD,
over 4 Gb/s, with one eighth of the shared clock path. energy_short is the
4 mA figure, 10.31 pJ/bit at tt in the CI run, within the 24 pJ/bit of row
energy_short and the 14 pJ/bit of its stretch row, and energy_long is
12.42 pJ/bit (transistors, select extracted). The short route at 8 mA gave
12.24 pJ/bit at tt in the CI run on commit a464675. The table below splits
both figures at tt by the lane bench's three supply groups (current_txd,
current_rxd and current_clock of each route), with one eighth of the clock
path's current for each wire, since the clock path serves eight wires.

| Supply group, tt | Long route, 8 mA | Short route, 4 mA |
|---|---|---|
| Transmit wire | 13.02 mA, 5.86 pJ/bit | 10.55 mA, 4.75 pJ/bit |
| Receive wire | 10.39 mA, 4.68 pJ/bit | 8.66 mA, 3.90 pJ/bit |
| One eighth of the shared clock path | 4.18 mA (33.47 / 8), 1.88 pJ/bit | 3.71 mA (29.67 / 8), 1.67 pJ/bit |
| Total | 27.59 mA, 12.42 pJ/bit | 22.92 mA, 10.31 pJ/bit |

The select's tail draws its current through its back-termination and through
the far-end termination on the receive wire's supply, so the 4 mA mode lowers
both wire groups, and the clock path holds the forwarded clock's select, which
follows the same mode pin.

The select is simulated as its extraction with each group of parallel fingers
merged into one instance (section 2.4), 13 instances in place of 411 fingers.
With one device per finger the routes of the first drawing took 1694 to
2201 CPU s (clean-clone run on commit 423f72b), and on the schematic 1047 to
1324 CPU s (commit 6b03c5b), both before the 4 mA mode and on 512 UI runs.
The eye is higher than on the first extraction (252.0 mVppd at tt on the long
route) because the simulated netlist carries the termination's heads, 50.3 ohm
at tt in place of 41.1.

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
seed. The table below gives its figures from the CI run (bench model), with
the select's ripple taken as periodic (below).

| Figure (long route, 8 mA, model) | tt | ss | ff |
|---|---|---|---|
| Eye height at the sampler input, worst case (mVppd) | 263.9 | 326.3 | 218.6 |
| Eye width at the sampler input, worst case (UI) | 0.919 | 0.898 | 0.929 |
| Timing margin at 1e-15, estimate (UI) | 0.721 | 0.666 | 0.727 |
| Crosstalk of both neighbours, worst case (mVppd) | 3.9 | 7.5 | 2.9 |
| Training of 8 wires on the model (word clocks) | 3479 | 3479 | 3479 |
| Wires trained without a failure flag | 8 | 8 | 8 |
| Deskew code of wire 0 | 49 | 37 | 17 |
| Noise assumed (mV rms) | 1 | 1.5 | 1.5 |
| Random jitter assumed (ps rms) | 1 | 1 | 1 |
| CPU seconds of the bench | 510 | 553 | 547 |

The deskew code of wire 0 lies about one UI above the 24 (tt) and 17 (ss) of
the CI run on commit 2416898. With the ripple taken as periodic, wire 0's
error maps hold two error-free runs of codes one UI apart, and at tt and ss the
later run is one code longer, so the training takes its middle.

Every steady level at the sampler input dips at each clock crossing where the
select hands over between equal bits, by an amount in proportion to the
level. The model measures this ripple over one clock period, two UI with one
profile for each half, from the last two clock periods of the victim's edge
records. The measurement fails when the records are too short for two
settled periods, when their tail moves by more than 1 % of the swing, or when
the high level's ripple does not mirror the low level's. The ripple is taken
out of the records and added back bit by bit in the waveform, wherever a bit
equals the one before, and in the worst case as a two-bit term, the worse of
the two halves. tests/test_model.py, section "Select ripple at the clock
crossings", builds a synthetic record with a two-half ripple and first-order
intersymbol interference, whose eye is known in closed form (338.0 mV,
0.983 UI). The model gives that eye within 0.1 mV and 0.001 UI, and a ripple
added back with the wrong sign or phase, or not at all, misses it by 16 to
22 mV.

The table below gives the model's worst case for the long route at 8 mA before
and after that change. The figures before come from the CI run on commit
2416898, and those after from the CI run (bench model).

| Figure (long route, 8 mA, model) | tt | ss | ff |
|---|---|---|---|
| Eye height at the sampler input, worst case, before / after (mVppd) | 248.6 / 263.9 | 322.8 / 326.3 | 200.6 / 218.6 |
| Eye width at the sampler input, worst case, before / after (UI) | 0.837 / 0.919 | 0.792 / 0.898 | 0.869 / 0.929 |
| Timing margin at 1e-15, estimate, before / after (UI) | 0.639 / 0.721 | 0.562 / 0.666 | 0.669 / 0.727 |

The model bench prints a voltage and a timing budget at each corner. The
voltage budget has a line for the ripple, taken like every voltage line at
the eye's best sampling time. The settled swing (swing_long_mv) is the level
just before the select's dip sets in, 318.4 mV at tt, where it was the
record's last sample (351.1 mV) before. The table below gives the voltage
budget at tt from the model bench in the CI run on commit a5ff822.

| Voltage budget, long route, tt (model) | mVppd |
|---|---|
| Settled swing at the sampler input | 318.4 |
| Intersymbol interference, worst-case superposition | 34.8 |
| Select ripple at the clock crossings, worst case | 0.0 |
| Crosstalk of the neighbours, worst-case superposition | 3.9 |
| Opening after interference, ripple and crosstalk | 279.7 |
| Threshold with the 7 mV idle offset, to the eye middle | 14.8 |
| Sampler sensitivity | 1.0 |
| Eye height at the sampler, worst case | 263.9 |
| Noise at 1e-15, 2 x 7.94 x 1 mV rms | 15.9 |
| Vertical margin at 1e-15, estimate | 248.0 |

doc/eye_long_ss.png is the long route's eye at ss on the merged extraction
of the select, transistors beside the model's prediction of the same bits,
and doc/bathtub_long_ss.png the model's bathtub at ss, both from the run on
commit a464675, before the select's mode devices. doc/eye_long_ss_schematic.png
is the same eye on the schematic, from `python3 bench/lane.py --corner ss
--route long` on commit b15b4bc. doc/training_trace.png is a training
trace of wire 0 made by tools/plot_training.py, the RTL on the behavioural PHY
in error-map mode with the logic bench's normal-case figures (seed 101, 8 mA,
104 mV trim full scale, 8 ps deskew step, 0.65 UI eyes), 2989 word clocks in
all, made before the word alignment and the sideband were added. It shows the
trim search of both samplers in both offset passes and each sampler's errors
and bits compared at every deskew code.

### 2.3 Blocks and logic

The table below gives the block and logic figures. In the CI run every bench
that holds the select simulates its merged extraction.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Route loss at 2 GHz, short / long (dB) | 1.000 / 3.000 | | | channel/short.spice and long.spice, ngspice AC, route model |
| Far-end crosstalk at 2 GHz, each neighbour (dB) | -30.0 | | | the same AC run |
| Gate swing at the select, worst of 12 samples (mV) |  | 611 | 416 | the CI run, bench tx_headroom, select extracted, mismatch |
| Select headroom at 8 mA, data / clock / tail pair, worst of 12 samples (mV) |  | 447 / 151 / 187 | 539 / 181 / 601 | the same runs |
| Select headroom at 4 mA, data / clock / tail pair, worst of 12 samples (mV) |  | 531 / 190 / 259 | 588 / 200 / 658 | the same runs |
| Static pad swing at 8 mA / 4 mA, worst of 12 samples (mVppd) |  | 448 / 227 | 326 / 164 | the same runs |
| Data at the select's gates ahead of the selecting edge (ps) |  | 57 | 134 | the CI run, bench tx_timing, select extracted |
| Old data held after the select lets go (ps) |  | 67 | 27 | the same runs |
| 16:2 tree and retimers on the slice's clock path, bit errors of 128 | 0 | 0 | 0 | the CI run, bench tx_tree, schematic |
| Word launch after the ck250 rise / margin to the tree's first capture (ps) | 605.5 / 1411.9 | 609.2 / 1383.6 | 602.6 / 1429.4 | the same runs |
| Even retimer setup / odd retimer hold (ps) | 212.6 / 4.7 | 211.3 / 7.7 | 213.8 / 2.8 | the same runs |
| ck2g duty-cycle error (ps) | -0.23 | -1.15 | 0.25 | `python3 tools/sim.py bench/blocks/tx_clock.sp --corner C`, schematic |
| Forwarded-clock receiver duty-cycle error / phase, worst (ps) | 0.3 / 0.0 | 4.1 / 0.2 | 0.3 / 0.0 | the CI run, bench rx_clock, schematic, 400 and 250 mVppd |
| Deskew step, largest / range (ps) | 12.1 / 652 | 14.6 / 803 | 10.2 / 524 | the CI run, bench deskew, schematic, 64 codes, shared clock loads |
| Receive capture / hold margin at the first demux stage (ps) |  | 217 / 245 | 218 / 218 | the CI run, bench rx_timing, schematic, codes 0, 32, 63 |
| Bias outputs and select tails settled after a 1 ns supply ramp (ns, at most 10) | 6.10 | 8.26 | 8.95 | the CI run, bench bias_startup, select extracted, whole slice as load |
| Sampler residual offset after trim, worst of 12 samples (mV) | 1.78 | 1.59 | 1.11 | the CI run, bench sampler, schematic, mismatch |
| Sampler trim range, smaller direction, worst of 12 samples (mV) | 78.9 | 80.6 | 77.8 | the same runs |
| Sampler raw offset, largest of 12 samples (mV) | 13.0 | 10.7 | 15.8 | the same runs |
| Word generator against a serial PRBS7, mismatches / bits | 0 / 4064 | | | the CI run, bench prbs, RTL in Icarus |
| Logic bench, single instance and pair: cases / failures / word clocks of the normal training | 32 / 0 / 3479 | | | the CI run, bench logic, RTL in Icarus on the behavioural PHY |
| Outputs unknown after reset, of 471 | 0 | | | the CI run, bench reset, RTL in Icarus |
| Generic cells of foyer_logic, default parameters | 21,884 | | | Yosys `synth -top foyer_logic -noabc; stat` on this revision (40,022 on commit 42de40e) |
| Placed trial, worst setup slack register to register / worst setup slack from the bus input / worst hold slack (ns) | +0.51 / +0.19 / +0.47 | | | foyer_logic alone at the first cut of the logic, before the register bus and the popcounts were registered, Yosys to the library ss_100C_1v60, OpenROAD placement and repair at 30 % utilisation, ideal 8 ns clock, 5 % derate (section 2.5 gives the routed foyer_top) |

Row bias_startup failed at ss in the CI run on commit 2416898, with 10.05 ns
against at most 10 ns, and is met at every corner in the CI run. The time is
set by the select tails, because the switched half of each tail charges
through the mode pass behind the pin. The CI run on commit a464675, before the
select's mode devices were drawn, gave 6.04, 8.04 and 8.58 ns at tt, ss and
ff. The start-up boosts of the select's bias pins (XNneed7 and XNneed11 in
spice/bias.spice) now compare with 36 uA in place of 34 uA (w 8 um in place of
7.5 um, l 1 um), which gave the 6.10, 8.26 and 8.95 ns of the table. At w 9 um
`signoff sim signoff/lane.toml bias_startup --corner C`, on the blocks'
schematics with the select's merged extraction, gave 7.88, 8.65 and 9.55 ns.
ngspice on the decks of those runs, with only the boost's width edited, gave
6.06, 9.28 and 8.71 ns at w 7.75 um, 6.51, 8.15 and 9.13 ns at w 8.25 um, and
8.16 ns at ss and 9.26 ns at ff at w 8.5 um.

Row tree_bits failed at tt in the CI run on commit 42de40e, with 128 bit
errors of 128. The tx_tree bench drove its words from sources on fixed times,
while the dividers start in one of eight phases that the bias block's
start-up sets, and after the select's start-up boosts were widened the first
word change fell 106 ps before a first-level capture at tt, under the bench's
300 ps bound. The words now pass a master-slave sample and hold clocked by
ck250 and a 600 ps line, so each word launches about 600 ps after a ck250
rise, as the serialiser's flops would. In the CI run the tree passed its 128
bits without an error at every corner. The retimer figures are within 1.4 ps
of those of the CI run on commit 2416898 (213.2, 209.9 and 213.9 ps of setup,
4.75, 7.37 and 2.59 ps of hold at tt, ss and ff). foyer-span design failures,
section 15, gives the cause and the fix.

The logic on this revision has 21,884 generic cells in foyer_logic, 45.3 %
fewer than the 40,022 of commit 42de40e, with the same register map, the same
cases and the same 3479 word clocks of training. The sequencer computes each
condition once, with one block for each group of registers, the word delay
line is built from stages of one, two and four words, and each checker inside
foyer_logic keeps an 11-bit bit count and a one-bit error flag per sampler,
where its default parameters keep full counts. The register bus is registered
before its decode, so a read returns its word two word clocks after the
address, and the popcounts into the checker's flipped counts and into the
sequencer's sample counts are split over two clocks with the same latency and
counts. The longer read moved three figures of the logic bench: the worst
trim residual of case min_run from 1.42 to 1.10 LSB, case dead_receiver from
4,076 to 4,079 word clocks and case far_restart from 9,378 to 9,379 word
clocks. The table below gives the count of each module at the first cut,
before the bus and the popcounts were registered, when foyer_logic had
21,558 cells (Yosys `synth -top M -noabc; stat`, default parameters).

| Module | Commit 42de40e | First cut | As instantiated in foyer_logic, first cut |
|---|---|---|---|
| foyer_logic | 40,022 | 21,558 | |
| train | 15,848 | 5,838 | 5,520 |
| regs | 3,190 | 2,964 | |
| prbs7_chk | 1,554 | 1,136 | 739 |
| align_wire | 1,235 | 772 | |
| sideband | 94 | 88 | |

### 2.4 Drawn select

tx_select is drawn by layout/tx_select.py (gdstk) and signed off by
`signoff run signoff/select.toml`, which runs Magic's DRC and extraction,
netgen's LVS and bench select, and plants two layout faults:
tests/faults/select_ref_diode.patch (the reference's diode link left off,
caught by LVS) and tests/faults/select_head_one_row.patch (each termination
head with one licon row instead of three, which passes DRC, LVS and the
capacitance-only extraction and is caught by the extraction with resistance,
`python3 tools/select_rc.py --check`). Drawn output select describes the drawing,
its straps, the cut counts at each current transition, the mode devices and
the extraction.

Every bench simulates the select as build/extracted/tx_select_merged.spice,
which `make layout` writes: Magic's capacitance-only netlist with each group
of parallel fingers merged into one instance with `m=N` and `mult=N` (411
finger devices into 13 instances, every capacitor and junction area kept) by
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
`signoff run signoff/select.toml` in the CI run
(SIGNOFF PASS, both faults caught, bench select with `python3 bench/edge.py
--start 5e-9 --modes`), and on the schematic from `signoff sim
signoff/select.toml select --schematic --corner tt,ss,ff`.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst 20-80 % pad edge, PRBS7 at 4 Gb/s, 8 mA, 200 fF and 50 ohm per pad, extracted (ps, row select_edge, at most 70) | 46.28 | 64.88 | 36.34 |
| The same edge at 4 mA, extracted (ps) | 59.47 | 81.24 | 44.97 |
| Pad swing at 8 mA / 4 mA, extracted (mVppd) | 410.1 / 210.9 | 462.4 / 243.5 | 375.6 / 189.9 |
| Ground current at 8 mA / 4 mA, extracted (mA) | 7.769 / 3.988 | 7.476 / 3.889 | 7.975 / 4.089 |
| Switch time, 8 to 4 mA / 4 to 8 mA, extracted (ns) | 3.0 / 6.0 | 1.5 / 8.0 | 2.5 / 4.5 |
| The 8 mA edge on the schematic without wire loads (ps) | 40.53 | 58.33 | 31.86 |
| Cell area (um2) | 3033.2 | | |
| Wiring capacitance from extraction, all nets / each pad (fF) | 601.5 / 99.7, 102.2 | | |
| Estimated wire loads it replaces, all / each pad (fF) | 70 / 20 | | |

### 2.5 Logic through the stock flow

`python3 flow/flow.py` runs the kit's stock OpenROAD flow for sky130hd on
foyer_top, which holds foyer_logic with the eight wires' 250 MHz stages and
receive FIFOs, through detailed routing. It then times the routed layout at
the slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V)
with a 5 % derate and prints the six flow rows. flow/config.mk gives each
setting of the stock flow with its reason. Bench flow of the lane's
configuration runs the same command with a limit of 90 minutes.

The table below gives bench flow in the CI run and the last run of `python3
flow/flow.py` alone on the same RTL (stock flow, routed layout). In CI the
flow took 41.1 minutes of wall time on four threads beside the rest of the
configuration, of which detailed routing took 19.1 minutes, with 5,955 CPU s
in all. The run alone took 35.6 minutes, with 7,008 CPU s and at most
2.73 GB in use. In both, foyer_top had 27,299 cells after synthesis and a
design area of 435,085 um2 at 36 % utilisation.

| Figure (routed foyer_top) | Row | Limit | CI | Run alone |
|---|---|---|---|---|
| Detailed-route violations | flow_violations | at most 0 | 0 | 0 |
| On-chip variation derate (%) | flow_derate | at least 5 | 5 | 5 |
| Worst setup slack, slow corner (ns) | setup_slack_slow | at least 0 | -0.281, fails | -0.281, fails |
| Worst hold slack, slow corner (ns) | hold_slack_slow | at least 0 | +0.222 | +0.222 |
| Worst setup slack, fast corner (ns) | setup_slack_fast | at least 0 | +1.085 | +1.085 |
| Worst hold slack, fast corner (ns) | hold_slack_fast | at least 0 | +0.083 | +0.083 |
| Nets over the antenna ratios after detailed routing (antenna_violations) | | | 17 | 17 |

In both runs the worst setup path at the slow corner runs from align_wire's
bit-slip select through the funnel shifter and the 32-bit marker compare into
align.marked, and the next, at -0.264 ns, from the sequencer's phase into the
enables of its working trims. Both need one more pipeline stage, which moves
the timing of the marker search and of the offset search and has not been run,
so row setup_slack_slow stands in signoff/pending. The worst path of the 250
MHz stages and FIFOs, from the deserialiser's word toggle into its word, had
+0.053 ns of setup slack at the slow corner in the run alone. The antenna
repair runs after global routing with a 30 % margin, and the repair after
detailed routing is skipped, so the nets left over the ratios are printed and
no row judges them. Two earlier routed runs gave a setup slack of -8.66 ns at
the slow corner, on the logic before the cut, and -0.517 ns, on the first cut.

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
(Crossed corners). `make tables` writes the gm/ID and delay tables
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
