# wisp-telemetry

wisp-telemetry is a hard macro for IHP SG13G2 that digitises a power-management chip's rail and current-sense voltages. It is a second-order continuous-time Gm-C delta-sigma modulator with a 2 MHz clock and an 8 kHz band, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 85 C. The macro sleeps between readings. The first Gm cell sees its input through a capacitive attenuator, and because the kit has no floating gates, the gate charge is set at every wake-up by hold switches that a SystemVerilog sequencer opens before the input plates are switched to the inputs.

## 1. Block diagram

The two fully differential integrators form a cascade with distributed feedback. Each 1-bit NRZ current DAC steers into its integrator's capacitor nodes, and a StrongARM comparator with an SR latch closes the loop.

```
 INP ─┬─[Cin]─┬─ GATE_P ┐           ┌──── X1P/X1N ────┐          ┌── X2P/X2N ──┐
 INN ─┤ plate │         ├─ Gm1 ─(C1)┤                 ├─ Gm2 ─(C2)┤             ├─ StrongARM ─ SR ─┬─ DOUT
VCMI ─┘ switch [Cg]     │     ▲     │   ▲ DAC1        │    ▲ DAC2               CLKC                │
               VB1 ─hold┘   CMFB1   └───┴─────────── YP, YN ─┴────────────────────────────────────┘
 IREF ─ bias (TRIM_GM1, TRIM_GM2, TRIM_DAC1, TRIM_DAC2) ─ tail, DAC, CMFB and replica currents, VCM
 CLK, EN ─ clock gate ─ sequencer ─ BIAS_ON, FAST_LOAD, FAST_VB, HOLD, PLATE_CM, PLATE_IN, RESET, VALID
```

## 2. Results

The table below gives each row of the specification with the figure of the run named. "Schematic" means the hand-written netlists with junction areas and estimated wire loads; nothing is drawn or extracted yet, so the rows that the specification calls extracted are still judged on the schematic. Rows that are unmet or not built stand in signoff/pending with their reasons.

RESULTS_TABLE

## 3. Ports

The macro has the following ports. Every pin is referred to VSS.

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | Differential input, ±400 mV full scale around VCMI; the bitstream mean is (INP − INN) / 400 mV |
| VCMI | in | Input common mode, 0.5 to 0.7 V, where the input plates sit while the gates are held |
| IREF | in | 5 uA into the pin, from a source of 10 MOhm in parallel with 5 pF; shunted to VSS while asleep |
| CLK | in | 2 MHz, may keep running while asleep |
| EN | in | Asynchronous; high wakes the macro, low puts it to sleep at once |
| TRIM_GM1, TRIM_GM2, TRIM_DAC1, TRIM_DAC2 [2:0] | in | Static; I = Inom (12 + code) / 16, default code 4 |
| DOUT | out | Bitstream, changes after the rising CLK edge |
| VALID | out | High from 43 cycles after the synchroniser (about 22.5 us after EN rises) until 2000 cycles (1 ms) after the hold switches open; low while asleep or waking |

A reading is valid for 1 ms after the hold switches open, because the held gate charge droops. A longer reading needs a new release (EN low, then high), which sets the gates again.

## 4. Set-up

The project needs the following tools on the machine: ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog, Yosys with read_slang, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do the set-up and the main work on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | Synthesises the sequencer, runs the whole modulator at typical from release with +200 mV DC and with a -6 dBFS 2 kHz sine, and writes the bitstreams to build/typ/ |
| `make check` | Runs the tests of the scripts and `signoff run signoff/wisp.toml` (the CI command) |

`make bench B=gm1_thd C=slow` runs one bench at one corner. `bash .ci/run` installs what CI needs and calls `make check`.

## 5. Benches and CPU time

The benches are plain ngspice decks in benches/, except seq_tb, which runs the sequencer's self-checking testbench in Icarus on the RTL and on the synthesised netlist. The whole-circuit decks include top/wisp.spice with every block as transistors and the sequencer as kit standard cells. The CPU times below are from the run named, for one thread a run, as a benchmark that gates nothing.

CPU_TABLE

## 6. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings of the plan, their fixes and the runs that cover them |
| doc/failures.md | Design failures met, with cause and fix |
| signoff/pending | Every open row and every part not built yet |
