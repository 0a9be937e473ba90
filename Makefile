# ---------------------------------------------------------------------------
# Makefile  Build, benches and checks of wisp-telemetry
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON     ?= python3
CONFIG     := signoff/wisp.toml
SEQ        := build/seq
SEQ_RTL    := rtl/sequencer.sv rtl/seq_always_on.sv rtl/seq_switched.sv
SEQ_CONTROLS := load_start_done vb_start_done hold_open plate_cm_open plate_in_closed reset_released valid_on valid_off
PORTS_seq_switched  := clk clear_n $(SEQ_CONTROLS)
PORTS_seq_always_on := clk en $(SEQ_CONTROLS) clk_comp clk_switched clear_n bias_on fast_load fast_vb hold plate_cm plate_in reset valid
ICARUS     := iverilog -g2012 -gno-specify
CELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
B          ?= mod_dc
C          ?= typ

.PHONY: all seq seq_tb seq_flow seq_flow_spice typ bench check test signoff layout extract model datasheet clean

all: seq

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------
# Two domains, each synthesised on its own: seq_always_on on VDD and
# seq_switched on VDDL behind the header in cells/logic_power.spice.
seq: $(SEQ)/seq_always_on.spice $(SEQ)/seq_switched.spice $(SEQ)/seq_switched_events

# Event-driven model of the switched netlist for d_cosim (top/seq_events.spice)
$(SEQ)/seq_switched_events: $(SEQ)/seq_switched.v rtl/timescale.v
	$(ICARUS) -s seq_switched -o $@ rtl/timescale.v $< $(CELL_MODELS) 2> $(SEQ)/events.err || { cat $(SEQ)/events.err; exit 1; }

.SECONDARY: $(SEQ)/seq_always_on.json $(SEQ)/seq_switched.json

$(SEQ)/%.json $(SEQ)/%.v: rtl/%.sv rtl/synth.tcl
	@mkdir -p $(SEQ)
	LIBERTY=$(LIBERTY) OUT=$(SEQ) TOP=$* TMPDIR=/tmp yosys -q -l $(SEQ)/synth_$*.log -c rtl/synth.tcl

$(SEQ)/%.spice: $(SEQ)/%.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< --library $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --top $* --ports "$(PORTS_$*)" --output $@

# RTL and gate-level runs of the self-checking testbench
seq_tb: $(SEQ)/seq_always_on.v $(SEQ)/seq_switched.v
	@$(ICARUS) -o $(SEQ)/tb_rtl.vvp rtl/sequencer_tb.sv $(SEQ_RTL) $(CELL_MODELS) 2> $(SEQ)/tb_rtl.err || { cat $(SEQ)/tb_rtl.err; exit 1; }
	@$(ICARUS) -o $(SEQ)/tb_gates.vvp rtl/sequencer_tb.sv rtl/sequencer.sv $(SEQ)/seq_always_on.v $(SEQ)/seq_switched.v $(CELL_MODELS) 2> $(SEQ)/tb_gates.err || { cat $(SEQ)/tb_gates.err; exit 1; }
	@vvp -n $(SEQ)/tb_rtl.vvp > $(SEQ)/tb_rtl.log && grep -q '^reset_unknowns = ' $(SEQ)/tb_rtl.log
	@vvp -n $(SEQ)/tb_gates.vvp > $(SEQ)/tb_gates.log && grep -q '^reset_unknowns = ' $(SEQ)/tb_gates.log
	@grep '^FAIL' $(SEQ)/tb_rtl.log $(SEQ)/tb_gates.log | head -20 || true
	@grep -h '^failures = \|^reset_unknowns = ' $(SEQ)/tb_rtl.log $(SEQ)/tb_gates.log

# ---------------------------------------------------------------------------
# Sequencer flow
# ---------------------------------------------------------------------------
# Both domains through the kit's stock OpenROAD flow, each as its own block
# on its own supply, in build/flow; prints the worse figure of the two.
FLOW_RESULTS := build/flow/results/ihp-sg13g2

seq_flow:
	@bash flow/run.sh
	@$(PYTHON) flow/figures.py build/flow

# Routed netlists as SPICE subcircuits, with the same pins as build/seq
seq_flow_spice: build/flow/seq_always_on.spice build/flow/seq_switched.spice

build/flow/%.json: $(FLOW_RESULTS)/%/base/6_final.v flow/netlist.tcl
	LIBERTY=$(LIBERTY) NETLIST=$< TOP=$* OUT=$@ yosys -q -c flow/netlist.tcl

build/flow/%.spice: build/flow/%.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< --library $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --top $* --ports "$(PORTS_$*)" --output $@

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# Whole modulator at typical, +200 mV DC and a -6 dBFS 2 kHz sine, switched
# logic event-driven; bitstreams in build/typ. The two runs go side by side,
# each in its own folder and thread. The sine run covers one whole period
# after VALID and has its own configuration, which CI does not run.
typ: seq extract
	@mkdir -p build/typ
	@echo "mod_dc and mod_sine at typical, side by side (logs in build/typ)"
	@signoff sim $(CONFIG) mod_dc --corner typ -j 1 --out build/typ/dc > build/typ/dc.log 2>&1 & dc=$$!; \
	signoff sim benches/mod_sine.toml mod_sine --corner typ -j 1 --out build/typ/sine > build/typ/sine.log 2>&1 & sine=$$!; \
	wait $$dc; dc_status=$$?; wait $$sine; sine_status=$$?; \
	cat build/typ/dc.log build/typ/sine.log; \
	test $$dc_status -eq 0 && test $$sine_status -eq 0
	$(PYTHON) benches/bitmean.py build/typ/dc/spec/mod_dc/typ/bits.txt --threshold 0.6 \
	    --count 64 --bits build/typ/bitstream_dc.txt
	$(PYTHON) benches/bitmean.py build/typ/sine/spec/mod_sine/typ/bits.txt --threshold 0.6 \
	    --count 1000 --bits build/typ/bitstream_sine.txt
	@echo "bitstreams: build/typ/bitstream_dc.txt (+200 mV DC), build/typ/bitstream_sine.txt (-6 dBFS, 2 kHz)"

bench: seq extract
	signoff sim $(CONFIG) $(B) --corner $(C) --out build/bench/$(B)_$(C)

# Drawn first integrator, build/layout/integ1.gds, and its extraction with
# the parallel fingers merged, which the whole-macro benches simulate
layout:
	$(PYTHON) layout/integ1.py

extract: layout
	signoff extract signoff/integ1.toml integ1
	$(PYTHON) layout/merge_fingers.py build/extracted/integ1.spice --output build/layout/integ1_merged.spice

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------
# doc/datasheet.md and its plots from the last runs of make signoff, at HEAD.
# SIGNOFF_RUN and COMMIT name another run's folder and commit; MODEL_BITS
# adds the model's bitstream at -6 dBFS and typical; RUN_LABEL says what
# made the runs (for example the CI run), for the first section.
SIGNOFF_RUN ?= build/signoff
COMMIT      ?= HEAD
RUN_LABEL   ?=
# passed through the environment, so that the shell never reads its text
export RUN_LABEL

datasheet:
	$(PYTHON) doc/datasheet.py --run $(SIGNOFF_RUN)/wisp --layout-run $(SIGNOFF_RUN)/integ1 \
	    --commit $(COMMIT) $(if $(MODEL_BITS),--model-bits $(MODEL_BITS)) \
	    $(if $(RUN_LABEL),--run-label "$$RUN_LABEL")

# ---------------------------------------------------------------------------
# Behavioural model
# ---------------------------------------------------------------------------
# make model ARGS='--dc 0.2 --corner fast' runs the model at one corner, its
# parameters extracted first from the block decks when missing or out of date.
MODEL_CORNER = $(shell $(PYTHON) -c 'import argparse, sys; parser = argparse.ArgumentParser(add_help=False); \
    parser.add_argument("--corner", default="typ"); print(parser.parse_known_args()[0].corner)' $(ARGS))
MODEL_INPUTS := model/extract.py $(wildcard model/decks/*.sp) benches/gm1_noise.sp benches/clock.spice benches/iref_source.spice \
    cells/bias.spice cells/integ1.spice cells/integ2.spice cells/comparator.spice

model: build/model/params_$(MODEL_CORNER).json
	$(PYTHON) model/run.py $(ARGS) --params $<

build/model/params_%.json: $(MODEL_INPUTS)
	@mkdir -p build/model
	$(PYTHON) model/extract.py --corner $* --output $@

# ---------------------------------------------------------------------------
# Corner crossings
# ---------------------------------------------------------------------------
# Block benches at the crossings of benches/crossings.toml, outside CI, one
# run a bench and corner in build/crossings; make -j2 crossings runs two at once.
CROSSING_BENCHES := cmfb_stab gm1_range gm1_thd gm1_noise droop trim bias_mirror
CROSSING_CORNERS := ss_hot ff_cold ff_low_hot ss_rc_fast ff_rc_slow
CROSSING_RUNS    := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),crossing/$(b)/$(c)))

.PHONY: crossings $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): crossing/%:
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
	    --out build/crossings/$(subst /,_,$*) > build/crossings/$(subst /,_,$*).log 2>&1 \
	    || { tail -5 build/crossings/$(subst /,_,$*).log; exit 1; }

# gm1_noise on the extracted integ1 at every crossing of supply and
# temperature with typical, slow and fast devices, outside CI, in
# build/noise_crossings; each process corner keeps its own passives.
NOISE_RUNS := $(foreach p,typ slow fast,$(foreach v,1.08 1.32,$(foreach t,-40 85,noise/$(p)/$(v)/$(t))))

.PHONY: noise_crossings $(NOISE_RUNS)

noise_crossings: $(NOISE_RUNS)
	@grep -h '^row gm1_noise,' $(foreach r,$(NOISE_RUNS:noise/%=%),build/noise_crossings/$(subst /,_,$(r)).log)

$(NOISE_RUNS): noise/%: extract
	@mkdir -p build/noise_crossings
	signoff sim $(CONFIG) gm1_noise --corner $(word 1,$(subst /, ,$*)) --at vdd=$(word 2,$(subst /, ,$*)) \
	    --at temp=$(word 3,$(subst /, ,$*)) -j 1 --out build/noise_crossings/$(subst /,_,$*) \
	    > build/noise_crossings/$(subst /,_,$*).log 2>&1 || { tail -5 build/noise_crossings/$(subst /,_,$*).log; exit 1; }

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
# The model bench's deck test inlines the synthesised netlists, so seq first
test: seq
	$(PYTHON) -m pytest -q

# The drawn first integrator, then the whole macro on integ1's extraction
signoff: seq extract
	signoff run signoff/integ1.toml
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
