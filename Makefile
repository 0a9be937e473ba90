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
SEQ_PORTS  := clk en clk_comp bias_on fast_load fast_vb hold plate_cm plate_in reset valid
ICARUS     := iverilog -g2012 -gno-specify
CELL_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
B          ?= mod_dc
C          ?= typ

.PHONY: all seq seq_tb typ bench check test signoff layout model datasheet clean

all: seq

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------
seq: $(SEQ)/sequencer.spice

$(SEQ)/sequencer.json $(SEQ)/sequencer.v: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p $(SEQ)
	LIBERTY=$(LIBERTY) OUT=$(SEQ) TMPDIR=/tmp yosys -q -l $(SEQ)/synth.log -c rtl/synth.tcl

$(SEQ)/sequencer.spice: $(SEQ)/sequencer.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< --library $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --top sequencer --ports "$(SEQ_PORTS)" --output $@

# RTL and gate-level runs of the self-checking testbench
seq_tb: $(SEQ)/sequencer.v
	@$(ICARUS) -o $(SEQ)/tb_rtl.vvp rtl/sequencer_tb.sv rtl/sequencer.sv $(CELL_MODELS) 2> $(SEQ)/tb_rtl.err || { cat $(SEQ)/tb_rtl.err; exit 1; }
	@$(ICARUS) -o $(SEQ)/tb_gates.vvp rtl/sequencer_tb.sv $(SEQ)/sequencer.v $(CELL_MODELS) 2> $(SEQ)/tb_gates.err || { cat $(SEQ)/tb_gates.err; exit 1; }
	@vvp -n $(SEQ)/tb_rtl.vvp > $(SEQ)/tb_rtl.log && grep -q '^reset_unknowns = ' $(SEQ)/tb_rtl.log
	@vvp -n $(SEQ)/tb_gates.vvp > $(SEQ)/tb_gates.log && grep -q '^reset_unknowns = ' $(SEQ)/tb_gates.log
	@grep '^FAIL' $(SEQ)/tb_rtl.log $(SEQ)/tb_gates.log | head -20 || true
	@grep -h '^failures = \|^reset_unknowns = ' $(SEQ)/tb_rtl.log $(SEQ)/tb_gates.log

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
# Whole modulator at typical, +200 mV DC and a -6 dBFS 2 kHz sine; bitstreams in build/typ
# The sine run misses the DC-mean rows by design, so its verdict is ignored;
# bitmean.py fails on a missing or short record.
typ: seq
	@mkdir -p build/typ
	signoff sim $(CONFIG) mod_dc --corner typ --out build/typ/dc
	-signoff sim $(CONFIG) mod_dc --corner typ --at sine_amp=0.2 --out build/typ/sine
	$(PYTHON) benches/bitmean.py build/typ/dc/spec/mod_dc/typ/bits.txt --threshold 0.6 \
	    --count 64 --bits build/typ/bitstream_dc.txt
	$(PYTHON) benches/bitmean.py build/typ/sine/spec/mod_dc/typ_sine_amp_0.2/bits.txt --threshold 0.6 \
	    --count 128 --bits build/typ/bitstream_sine.txt

bench: seq
	signoff sim $(CONFIG) $(B) --corner $(C) --out build/bench/$(B)_$(C)

layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q

signoff: seq
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
