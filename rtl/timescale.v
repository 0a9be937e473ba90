// ---------------------------------------------------------------------------
// timescale.v  Time unit for the event-driven logic netlist
// ---------------------------------------------------------------------------
// Compiled ahead of the Yosys netlist, which carries no timescale of its own.
// Under Icarus's default of 1 s every event would round to time 0.
`timescale 1ns / 1ps
