# ---------------------------------------------------------------------------
# synth.tcl  One sequencer domain to SG13G2 standard cells
# ---------------------------------------------------------------------------
set liberty $::env(LIBERTY)
set out     $::env(OUT)
set top     $::env(TOP)

yosys read_liberty -lib $liberty
yosys read_slang rtl/$top.sv
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants from tie cells, so that the netlist has no ideal source
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# Ports that share a net get a buffer, so that each is its own node
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert
yosys tee -o $out/${top}_stat.txt stat -liberty $liberty
yosys write_json $out/$top.json
yosys write_verilog -noattr $out/$top.v
