# ---------------------------------------------------------------------------
# Makefile    foyer-span build, lane run, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build
LIMITS  := signoff/lane.limits.toml

TOOLS   := ngspice iverilog magic netgen yosys signoff
KIT     := $(or $(PDK_ROOT),/opt/pdk)/sky130A

.PHONY: all setup corners tables rtl layout select-rc layout-plot block-diagram lane model flow test signoff check clean

all: corners tables rtl layout

# ---------------------------------------------------------------------------
# Python packages, tools and kit
# ---------------------------------------------------------------------------
setup:
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed or not on PATH"; exit 1; }; \
	done
	@test -d $(KIT)/libs.tech/combined || { echo "setup: no SKY130 kit at $(KIT) (set PDK_ROOT)"; exit 1; }
	@test -d $(KIT)/libs.ref/sky130_fd_sc_hd || { echo "setup: no sky130_fd_sc_hd cells at $(KIT)"; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

# ---------------------------------------------------------------------------
# Model headers and sizing tables
# ---------------------------------------------------------------------------
corners: $(BUILD)/corners/tt.spice

$(BUILD)/corners/tt.spice: tools/corners.py $(LIMITS)
	$(PYTHON) tools/corners.py $(LIMITS) $(BUILD)/corners

tables: corners
	$(PYTHON) tools/gmid.py --out $(BUILD)/tables
	$(PYTHON) tools/delay.py --out $(BUILD)/tables

# ---------------------------------------------------------------------------
# Logic images: the lane's words, its replay and the d_cosim demo
# ---------------------------------------------------------------------------
RTL_CORE := rtl/reset_sync.sv rtl/ser_32to16.sv rtl/des_16to32.sv rtl/rx_fifo.sv \
            rtl/prbs7_gen.sv rtl/prbs7_chk.sv
RTL_LANE := bench/rtl/lane_logic.sv bench/rtl/lane_tx_logic.sv bench/rtl/lane_rx_logic.sv $(RTL_CORE)

RTL_TX   := bench/rtl/lane_tx_words.sv bench/rtl/lane_tx_logic.sv $(RTL_CORE)
RTL_RX   := bench/rtl/lane_rx_replay.sv bench/rtl/lane_rx_logic.sv $(RTL_CORE)

rtl: $(BUILD)/rtl/lane_logic.spice $(BUILD)/rtl/lane_tx_words.vvp $(BUILD)/rtl/lane_rx_replay.vvp

$(BUILD)/rtl/lane_logic.vvp: $(RTL_LANE)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s lane_logic $(RTL_LANE)

$(BUILD)/rtl/lane_tx_words.vvp: $(RTL_TX)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s lane_tx_words $(RTL_TX)

$(BUILD)/rtl/lane_rx_replay.vvp: $(RTL_RX)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s lane_rx_replay $(RTL_RX)

# ivlng opens the image relative to ngspice's working folder, so decks include
# this model line with the absolute path. delay stands in for clock-to-output
# time, since d_cosim would otherwise add 1 ns.
$(BUILD)/rtl/%.spice: $(BUILD)/rtl/%.vvp
	printf '.model %s d_cosim simulation="ivlng" sim_args=["%s"] delay=100p\n' $* $(abspath $<) > $@

# ---------------------------------------------------------------------------
# Drawn select
# ---------------------------------------------------------------------------
layout: $(BUILD)/extracted/tx_select_merged.spice

$(BUILD)/layout/tx_select.gds: layout/tx_select.py
	@mkdir -p $(@D)
	$(PYTHON) layout/tx_select.py $@

# signoff extract refuses a configuration whose extracted netlist is not built
# yet, so Magic's netlist comes from a copy without that key.
$(BUILD)/extracted/tx_select.spice: $(BUILD)/layout/tx_select.gds signoff/select.toml
	sed '/^extracted *=/d' signoff/select.toml > $(BUILD)/layout/extract.toml
	signoff extract $(BUILD)/layout/extract.toml tx_select --out $(BUILD)/layout/extract

$(BUILD)/extracted/tx_select_merged.spice: $(BUILD)/extracted/tx_select.spice layout/tx_select_heads.txt tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< layout/tx_select_heads.txt $@

# Extraction with resistance, outside CI: heads and termination of each pad
select-rc: corners $(BUILD)/layout/tx_select.gds
	$(PYTHON) tools/select_rc.py --gds $(BUILD)/layout/tx_select.gds --work $(BUILD)/select_rc --out layout/tx_select_heads.txt

layout-plot: doc/select_layout.png

block-diagram: doc/block_diagram.png

doc/block_diagram.png: tools/block_diagram.py
	$(PYTHON) tools/block_diagram.py --out $@

doc/select_layout.png: $(BUILD)/layout/tx_select.gds tools/layout_plot.py
	$(PYTHON) tools/layout_plot.py $< $@

# ---------------------------------------------------------------------------
# Lane at one corner, outside sign-off
# ---------------------------------------------------------------------------
lane: setup corners rtl layout
	$(PYTHON) bench/lane.py --corner $(CORNER) --out $(BUILD)/lane/$(CORNER)

model: setup corners rtl layout
	$(PYTHON) bench/model_bench.py --corner $(CORNER) --out $(BUILD)/model/$(CORNER)

# ---------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, slow and fast corners
# ---------------------------------------------------------------------------
flow: setup
	SIGNOFF_DIR=$(abspath $(BUILD))/flow $(PYTHON) flow/flow.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup corners rtl layout
	$(PYTHON) -m pytest -q tests

# The lane runs even when the select's configuration fails, so that one run
# reports both verdicts.
signoff: setup corners rtl layout
	status=0; \
	signoff run signoff/select.toml || status=1; \
	signoff run -j 9 signoff/lane.toml || status=1; \
	exit $$status

# The lane's configuration sets CI's length, so it starts first and the tests
# and the select's configuration run beside it. Its report follows theirs.
# signoff shares -j equally among the faults, and each of the three reruns its
# row at three corners, so nine lets every fault run its corners at once.
check: setup corners rtl layout
	@status=0; \
	signoff run -j 9 signoff/lane.toml > $(BUILD)/lane_signoff.log 2>&1 & lane=$$!; \
	$(PYTHON) -m pytest -q tests || status=1; \
	signoff run signoff/select.toml || status=1; \
	wait $$lane || status=1; \
	cat $(BUILD)/lane_signoff.log; \
	echo "--- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Block benches at the crossed corners, outside sign-off
# ---------------------------------------------------------------------------
CROSSED_JOBS ?= 2
CROSSED_DOC  ?= doc/crossed_corners.rst

.PHONY: crossed
crossed:
	$(PYTHON) tools/crossed.py --out $(BUILD)/crossed --jobs $(CROSSED_JOBS) --doc $(CROSSED_DOC)

clean:
	rm -rf $(BUILD)
