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

The table below gives each row of the specification with its figure from the CI run of commit 6b84c23 (`bash .ci/run` in a fresh clone). "Schematic" means the hand-written netlists with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so the rows that the specification calls extracted are still judged on the schematic. The first integrator's load currents were printed apart in that run and are judged under wake_bias from commit ab5381c on. Rows that are unmet or not built stand in signoff/pending with their reasons.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| dc_mean_typ, +200 mV DC mean | 0.50 ± 0.02 | 0.514 | typical | schematic |
| dc_mean | 0.50 ± 0.12 | 0.495 / 0.514 / 0.530 | slow / typical / fast | schematic |
| wake_cm, X1 common mode at 10 us | ≤ 10 mV | 8.8 | slow | schematic |
| wake_bias, bias lines at 10 us | ≤ 2 % | 0.007 | typical | schematic |
| wake_bias, first-integrator controlled loads at 10 us | ≤ 2 % | 23 / 2.3 / 2.1, unmet | slow / typical / fast | schematic |
| gm1_thd, 400 mVppd at 2 kHz | ≤ -62 dBc | -69.8 / -66.9 / -64.2 | slow / typical / fast | schematic |
| gm1_thd_mismatch, worst of 20 samples | ≤ -62 dBc | -66.7 | typical | schematic |
| gm1_noise, 100 Hz to 8 kHz | ≤ 40 uVrms | 31.7 / 32.7 / 35.7 | slow / typical / fast | schematic, .noise |
| droop over 1 ms, input-referred | ≤ 5 mV | 0.48 / 4.35 | slow 85 C / fast 85 C | schematic |
| active_power | ≤ 100 uW | 60.5 | typical | schematic |
| sleep_current | ≤ 0.5 uA | 0.91, unmet | fast 85 C | schematic |
| cmfb1_phase_margin | ≥ 60° | 72.3 | fast (worst) | schematic |
| cmfb2_phase_margin | ≥ 60° | 78.9 | fast (worst) | schematic |
| sndr, -6 dBFS at 2 kHz | ≥ 58 dB | not built | | model |
| sndr_stretch | ≥ 64 dB | not built | | model |
| model_agreement | ≤ 0.01 | not built | | model |
| logic_bench, logic_reset | 0 | 0, 0 | RTL and gate level | Icarus |
| flow_violations and slack rows | 0, ≥ 0 ns | not built | | OpenROAD |
| gm1_fullscale (project), error at ±400 mV | ≤ 1.25 % | 1.04 | fast (worst) | schematic |
| x1_swing (project), X1 at ±250 mV differential | ≤ 0.2 % | 0.19 | slow (worst) | schematic |

The noise of the clocked loop is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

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

The benches are plain ngspice decks in benches/, except seq_tb, which runs the sequencer's self-checking testbench in Icarus on the RTL and on the synthesised netlist. The whole-circuit decks include top/wisp.spice with every block as transistors and the sequencer as kit standard cells. The CPU times below are from the CI run of commit 6b84c23, one thread a run, as a benchmark that gates nothing.

| Bench | Runs | CPU time a run |
|---|---|---|
| mod_dc | 3 corners | 15 to 16 min |
| wake | 3 corners, two macros a run | 25 to 29 min |
| sleep | fast, 85 C | 1.8 min |
| gm1_thd | 3 corners and 20 samples | 5 to 9 s |
| gm1_noise | 3 corners | 1 to 3 s |
| droop | slow and fast at 85 C | 3 s |
| cmfb_stab | 3 corners | 1 to 2 s |
| gm1_range | 3 corners | 3 to 5 s |
| seq_tb | once | 1 s |

The whole CI run took 40 min on 8 cores (141 min of CPU), and the two planted faults took 12 min of it. A whole-circuit run takes 15 to 29 min on one thread, over the 6 min that the plan aims at. Most of that is the sequencer's 1100 transistors in kit standard cells, against 270 in the analog blocks.

## 6. Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings of the plan, their fixes and the runs that cover them |
| doc/failures.md | Design failures met, with cause and fix |
| signoff/pending | Every open row and every part not built yet |
