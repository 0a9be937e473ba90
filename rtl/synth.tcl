# ---------------------------------------------------------------------------
# synth.tcl  Sequencer to SG13G2 standard cells
# ---------------------------------------------------------------------------
set liberty $::env(LIBERTY)
set out     $::env(OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants from tie cells, so that the netlist has no ideal source
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# BIAS_ON is EN itself: a buffer keeps the two ports apart
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert
yosys tee -o $out/synth_stat.txt stat -liberty $liberty
yosys write_json $out/sequencer.json
yosys write_verilog -noattr $out/sequencer.v
