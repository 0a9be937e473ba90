# ---------------------------------------------------------------------------
# netlist.tcl  Routed block netlist to Yosys JSON
# ---------------------------------------------------------------------------
yosys read_liberty -lib $::env(LIBERTY)
yosys read_verilog $::env(NETLIST)
yosys hierarchy -check -top $::env(TOP)
yosys cd $::env(TOP)

# The clock tree's dummy loads are inverters with an open output, which
# netlist_spice.py refuses, so each output gets a net of its own.
foreach path [yosys tee -q -s result.string select -list n:clkload* t:sg13g2_inv_* %i] {
  set cell [lindex [split $path /] end]
  yosys add -wire ${cell}_open 1
  yosys connect -port $cell Y ${cell}_open
}

yosys cd
yosys write_json $::env(OUT)
