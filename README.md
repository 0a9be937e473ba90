# wisp-telemetry

wisp-telemetry is a hard macro for IHP SG13G2 that digitises a power-management chip's rail and current-sense voltages. It is a second-order continuous-time Gm-C delta-sigma modulator with a 2 MHz clock and an 8 kHz band, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 85 C. The macro sleeps between readings. The first Gm cell sees its input through a capacitive attenuator, and because the kit has no floating gates, the gate charge is set at every wake-up by hold switches that a SystemVerilog sequencer opens before the input plates are switched to the inputs. The sequencer's counter and registered controls sit on a switched rail behind a pMOS header, so that the macro leaks little while asleep.

## 1. Block diagram

The two fully differential integrators form a cascade with distributed feedback. Each 1-bit NRZ current DAC steers into its integrator's capacitor nodes, and a StrongARM comparator with an SR latch closes the loop.

```
 INP ─┬─[Cin]─┬─ GATE_P ┐           ┌──── X1P/X1N ────┐          ┌── X2P/X2N ──┐
 INN ─┤ plate │         ├─ Gm1 ─(C1)┤                 ├─ Gm2 ─(C2)┤             ├─ StrongARM ─ SR ─┬─ DOUT
VCMI ─┘ switch [Cg]     │     ▲     │   ▲ DAC1        │    ▲ DAC2               CLKC                │
               VB1 ─hold┘   CMFB1   └───┴─────────── YP, YN ─┴────────────────────────────────────┘
 IREF ─ bias (TRIM_GM1, TRIM_GM2, TRIM_DAC1, TRIM_DAC2) ─ tail, DAC, CMFB and replica currents, VCM
 CLK, EN ─ clock gate, synchroniser (VDD) ─ counter (VDDL behind header) ─ isolation ─ BIAS_ON, FAST_LOAD, FAST_VB, HOLD, PLATE_CM, PLATE_IN, RESET, VALID
```

## 2. Results

The table below gives each row with its figure from the CI run of commit 28e44d0 (`bash .ci/run` in a fresh clone with an empty HOME beside the lock, wrapped in `/usr/bin/time -v`), in which every bench that holds integ1 simulated its extraction with the parallel fingers merged. Both configurations ended SIGNOFF PASS with the lock check passed, and every planted fault was caught. The commits after it change documents, the datasheet, signoff/pending, a comment in benches/gm1_noise.sp and the prerequisites of `make noise_crossings`, which CI does not run, and no circuit, simulated line of a bench deck or sign-off configuration. doc/datasheet.md is written from the same run. The project's own open items, which no sign-off row judges, stand in signoff/pending with their reasons.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| dc_mean_typ, +200 mV DC mean | 0.50 ± 0.02 | 0.4890 | typical | extracted integ1 |
| dc_mean | 0.50 ± 0.12 | 0.475 / 0.489 / 0.505 | slow / typical / fast | extracted integ1 |
| goal, typical mean error plus worst offset / 400 mV | ≤ 0.02 | 0.0197 | typical | extracted integ1 |
| wake_cm, X1 common mode at 10 us | ≤ 10 mV | 2.08 / 1.72 / 4.96 | slow / typical / fast | extracted integ1, worst of the two macros |
| wake_bias, bias lines, tails and loads at 10 us | ≤ 2 % | 0.51 / 0.60 / 1.56 | slow / typical / fast | extracted integ1, at the wake bench's release phases with +200 mV. The CMFB-controlled loads are the worst line at each corner, and their current follows the modulator's activity, so the figure changes with the release phase and the input. At other release phases it lies nearer the 2 % limit, still within it |
| gm1_thd, 400 mVppd at 2 kHz | ≤ -62 dBc | -70.05 / -67.02 / -64.68 | slow / typical / fast | extracted integ1 |
| gm1_thd_mismatch, worst of 20 samples | ≤ -62 dBc | -66.77 | typical | extracted integ1 |
| gm1_noise, 100 Hz to 8 kHz | ≤ 40 uVrms | 35.18 / 34.50 / 33.46 | slow / typical / fast | extracted integ1, .noise, with the host's reference source, X1 at the bias block's VCM and the held gates at VB1 |
| droop over 1 ms, worst of +400, +200, 0 and -400 mV, input-referred | ≤ 5 mV | 0.32 / 2.11 | slow 85 C / fast 85 C | extracted integ1 |
| active_power, VDD and the IREF pin | ≤ 100 uW | 69.2 (IREF pin 2.1) | typical | wake macro with its logic as transistors, extracted integ1 |
| sleep_current, VDD and the IREF pin | ≤ 0.5 uA | 0.341 (IREF 0.011, always-on logic 0.180, header 0.004, analog 0.146) | fast 85 C | extracted integ1, the settled current with EN low since power-up. After a reading the current is higher at first, above the 0.5 uA limit at fast, 85 C, while the held gates charge to their sleep level |
| cmfb1_phase_margin | ≥ 60° | 84.8 / 82.7 / 82.6 | slow / typical / fast | extracted integ1 |
| cmfb2_phase_margin | ≥ 60° | 79.7 / 79.7 / 79.1 | slow / typical / fast | schematic |
| sndr, sndr_stretch | ≥ 58 dB, ≥ 64 dB at typical | 67.4 / 65.5 / 63.8 | slow / typical / fast | model, parameters from block runs on the extracted integ1 |
| model_agreement, worst of -200, 0, +200 mV | ≤ 0.01 | 0.00235 / 0.00174 / 0.00180 | slow / typical / fast | model against the whole macro on the extracted integ1 |
| logic_bench, logic_reset | 0 | 0, 0 | RTL and gate level | Icarus |
| flow_violations | 0 | 0 | both blocks | OpenROAD flow and the kit's KLayout deck |
| flow setup and hold slack, 5 % derate | ≥ 0 ns | setup 29.40 / 29.76, hold 0.305 / 0.128 | slow / fast | OpenROAD flow, worst of both blocks |
| gm1_fullscale (project), error at ±400 mV | ≤ 1.25 % | 0.51 / 0.72 / 0.93 | slow / typical / fast | extracted integ1 |
| x1_swing (project), X1 at ±250 mV differential | ≤ 0.2 % | 0.077 / 0.029 / 0.005 | slow / typical / fast | extracted integ1, VCM from the bias block (0.415 / 0.449 / 0.481 V) |
| droop_low_supply (project) | ≤ 5 mV | 2.36 | fast devices, 1.08 V, 85 C | extracted integ1 |
| gm1_noise_hot (project) | ≤ 40 uVrms | 38.95 | slow devices, 1.32 V, 85 C | extracted integ1, as gm1_noise |
| gm1_offset (project), worst of 20 samples | ≤ 4 mV | 3.51 | typical | extracted integ1 |
| trim_ratio (project), 8 codes against code 4 | ≤ 1 % | 0.424 / 0.424 / 0.413 | slow / typical / fast | schematic |
| logic_power_up (project), seq_power failures | 0 | 0 / 0 / 0 | slow / typical / fast | transistors |
| vddl_droop (project) | ≤ 20 mV | 8.42 / 10.19 / 14.24 | slow / typical / fast | transistors |

The drawn integ1 passes DRC (the kit's KLayout deck) and LVS in signoff/integ1.toml in the same CI run, on 863 × 736 um, and the planted fault that wires one Cin unit to the other side's plate is refused by LVS. The noise of the clocked loop is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The crossings of the corners are judged outside CI (doc/crossings.md); x1_swing still misses at two of them (signoff/pending).

## 3. Ports

The macro has the following ports. Every pin is referred to VSS.

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | Differential input, ±400 mV full scale around VCMI; the bitstream mean is (INP − INN) / 400 mV |
| VCMI | in | Input common mode, 0.5 to 0.7 V, where the input plates sit while the gates are held |
| IREF | in | 5 uA into the pin, from a source of 10 MOhm in parallel with 5 pF; high impedance while asleep, where the host's source saturates near VDD |
| CLK | in | 2 MHz, may keep running while asleep |
| EN | in | Asynchronous; high wakes the macro, low puts it to sleep at once. EN is the macro's only reset and must stay low while VDD ramps to 1.08 V |
| TRIM_GM1, TRIM_GM2, TRIM_DAC1, TRIM_DAC2 [2:0] | in | Static; I = Inom (12 + code) / 16, default code 4 |
| DOUT | out | Bitstream, changes after the rising CLK edge |
| VALID | out | High from 43 cycles after the synchroniser (about 22.5 us after EN rises) until 2000 cycles (1 ms) after the hold switches open; low while asleep or waking |

A reading is valid for 1 ms after the hold switches open, because the held gate charge droops. A longer reading needs a new release (EN low, then high), which sets the gates again.

## 4. Set-up

The project needs the following tools on the machine: ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT, Icarus Verilog (with the libvvp that ngspice's d_cosim loads), Yosys with read_slang, KLayout, Magic and netgen, Python 3 with NumPy, pytest, gdstk and Matplotlib, and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do the set-up and the main work on a fresh machine:

| Command | What it does |
|---|---|
| `make typ` | Synthesises the sequencer, draws integ1, runs the whole modulator at typical from release with +200 mV DC (57 us) and with a -6 dBFS 2 kHz sine over one whole period after VALID (530 us), and writes both bitstreams to build/typ/ |
| `make check` | Runs the tests of the scripts, then `signoff run` on signoff/integ1.toml and signoff/wisp.toml (the CI command) |

The other targets are listed below.

| Command | What it does |
|---|---|
| `make bench B=gm1_thd C=slow` | One bench of signoff/wisp.toml at one corner |
| `make layout` | Draws integ1 into build/layout/integ1.gds (layout/integ1.py) |
| `make extract` | Extracts the drawn integ1 with `signoff extract` and merges its parallel fingers into build/layout/integ1_merged.spice, which the whole-macro configuration simulates |
| `make seq_flow` | Both logic blocks through the kit's stock OpenROAD flow (flow/run.sh) into build/flow, then prints violations and the setup and hold slack at slow and fast |
| `make seq_flow_spice` | The flow's final netlists of both blocks as SPICE subcircuits in build/flow |
| `make crossings` | The first integrator's and the bias block's benches at the five corner crossings (benches/crossings.toml), outside CI |
| `make noise_crossings` | gm1_noise on the extracted integ1 at the twelve crossings of 1.08 and 1.32 V, -40 and 85 C and typical, slow and fast devices, outside CI, in build/noise_crossings |
| `make model ARGS='--dc 0.2 --corner fast'` | Extracts the corner's model parameters from the block decks in model/decks when they are missing or out of date (about 2 min), then runs the behavioural model for 2^16 clocks at -6 dBFS and 2 kHz, and at a DC input with `--dc`, printing SNDR, the largest states and the mean, and writes the bitstreams to build/model/ (model/README.md) |
| `make datasheet` | Writes doc/datasheet.md and its plots (doc/datasheet_*.png) from the last `make check` run in build/signoff at HEAD; MODEL_BITS gives another model bitstream for the spectrum, SIGNOFF_RUN and COMMIT name another run, and RUN_LABEL says what made the run (doc/datasheet.py) |

`bash .ci/run` installs what CI needs and calls `make check`.

## 5. Benches and CPU time

The benches are plain ngspice decks in benches/, except five commands. seq_tb runs the sequencer's self-checking testbench in Icarus on the RTL and on the synthesised netlists, and seq_flow runs the OpenROAD flow (section 6). wake (benches/wake.py) runs its two macros as two single-thread ngspice runs side by side, from decks that it writes around benches/wake.spice, because in one run each macro's edges forced small steps on the other's devices and the run took 2.8 times as long as macro a alone. model and agreement (`python3 model/bench.py model` and `agreement`) each make their own block runs for the model's parameters at the corner: model then runs the model at -6 dBFS and carries the sndr rows and the planted Rdeg fault, and agreement runs the whole macro at -200, 0 and +200 mV DC beside the model and prints mean_err_max. The whole-circuit decks include top/wisp.spice. Its macro `wisp` keeps every block and the whole logic as transistors, and `wisp_events` runs the switched logic event-driven in d_cosim on Icarus, from the same Yosys netlist, behind the always-on isolation gates, which stay kit transistors. mod_dc, the agreement bench's DC runs, mod_sine and the second macro of wake use `wisp_events`; sleep and, at typical only, where active_power is judged, the first macro of wake use `wisp`; at slow and fast both wake macros run event-driven, and seq_power runs the logic alone on transistors. In a one-off comparison at typical, every control edge of the event-driven model fell within 50 ps of the transistor netlist's. mod_dc was run once each way at typical, with `signoff sim` on copies of benches/mod_dc.sp at reltol 1e-4 that differ only in the macro, beside the CI run of commit 991a3e2 and at a lower priority than it: with the switched logic as transistors (`wisp`) the mean was 0.49264 after 1571 s of CPU, and event-driven (`wisp_events`) it was 0.49264 after 609 s. At the configuration's reltol of 3e-4, an earlier run with the logic as transistors stopped at 17.1 us (timestep too small at IREF). Every bench that holds integ1 simulates its extraction, with Magic's parallel fingers merged into one device each by `make extract` (layout/merge_fingers.py), which took mod_dc at typical from 557 s to 358 s of CPU. mod_dc and mod_sine run KLU, and mod_dc the configuration's reltol of 3e-4 (doc/failures.md, whole circuit, 15); the wake deck keeps Sparse 1.3 and reltol 1e-4 (whole circuit, 7 and 11). The wake bench reads the first integrator's tail and load currents from replicas of the schematic's devices, because the extracted netlist numbers its devices.

The times below gate nothing. They come from the CI run of commit 28e44d0, in which the single-thread runs often outnumbered the 8 cores (load averages of 11 to 17 were seen). The five command benches print their CPU time (cpu_s, from the process's and its waited children's rusage). The decks print ngspice's total analysis time (`rusage time` after each analysis), which is elapsed time, not CPU: a test with two runs pinned to one core printed 15 s for a run of 5.7 s of CPU. The decks' figures are therefore upper bounds of their CPU, and in this run the agreement bench's three DC runs, the same deck as mod_dc, took 2615 to 2814 s of CPU together at each corner (872 to 938 s a run on average), while mod_dc printed 1071 to 1165 s.

| Bench | Runs | CPU a run (command benches) | Analysis time a run, elapsed (decks) |
|---|---|---|---|
| wake | 3 corners, two macros a run | 2980 s typical (macro a's logic as transistors), 1885 s slow, 1835 s fast | |
| agreement | 3 corners | 3002 to 3209 s: block runs 378 to 393 s, the three whole-macro DC runs 2615 to 2814 s together | |
| model | 3 corners, and again at 3 corners under the planted fault rdeg_decimal_point | 366 to 398 s; 390 to 423 s under the fault | |
| seq_flow | once | 230 s | |
| seq_tb | once, and again under the planted fault plate_in_before_hold | 0.7 s; 1.7 s under the fault | |
| mod_dc | 3 corners, and typical again under the planted fault dac1_steering_swapped | | 1071 to 1165 s; 858 s under the fault |
| seq_power | 3 corners | | 1102 to 1383 s |
| sleep | fast, 85 C | | 336 s |
| gm1_thd | 3 corners and 20 samples | | 29 to 63 s |
| droop | slow and fast at 85 C, and fast at 1.08 V, 85 C | | 41 to 66 s |
| gm1_range | 3 corners | | 39 to 47 s |
| gm1_offset | 20 samples | | 22 to 30 s |
| gm1_noise, cmfb_stab, trim | 3 corners each, and gm1_noise at slow devices, 1.32 V, 85 C | | 3 to 8 s |

The whole CI run took 73.8 min of wall time and 439 min of CPU (26,214 s user and 158 s system, `/usr/bin/time -v` around `bash .ci/run`) and ended SIGNOFF PASS for both configurations. That misses the 30 min aimed at and the 45 min and 300 min of CPU set for the previous round (signoff/pending, ci_time). No other run shared the machine. Every bench took 1.5 to 2 times the CPU of the CI run of e1e7b40 (37.6 min, 234 min of CPU), seq_flow and seq_tb among them, whose inputs this round did not change (230 against 137 s, 0.7 against 0.5 s). The change between the runs adds one gm1_noise run of 8 s and doubles the area of two DAC1 devices, so the machine ran slower rather than the benches growing; no run on this machine repeated the commit e1e7b40 to confirm it. `make typ` on a clean clone of commit ef755fa, with an empty HOME and no other run on the machine, took 70.2 min of wall time and 77 min of CPU (`/usr/bin/time -v`) and ended with exit 0. Its DC and sine runs ran side by side, each in its own folder and thread; the DC run (396 s of analysis time) gave a mean of 0.48881, and the 530 us sine run on the extracted integ1 (4187 s) printed the fitted 2 kHz tone of the bitstream over 1000 clocks after VALID: an amplitude of 0.48885 of full scale against the applied 0.5 (tone_gain 0.9777), at -0.52 degrees. make typ was not run again on the cells of this round. A first run, on 4273902 beside the CI run at a lower priority, reached the sine run's former 90 min time-out (doc/failures.md, whole circuit, 16).

### 5.1 The sequencer's power-up bench

seq_power was profiled on commit 66ef913 with benches/tran_profile.py, which stops each transient of a `signoff sim` run deck at chosen times and prints ngspice's rusage at each stop (`python3 benches/tran_profile.py RUN_FOLDER/run.sp --cuts 0.2u,2.2u --cuts 4.22u,11.5u`, one `--cuts` for each transient). The table below gives the release run at typical by span. The power-up run before it took 4,579 points, 10,651 Newton iterations and 106 s. The times are ngspice's analysis times, which are elapsed time (section 5), in a profile run beside other runs.

| Span (us) | Events | Accepted points | Rejected points | Newton iterations | Analysis time (s) |
|---|---|---|---|---|---|
| 0 to 4.22 | asleep | 4,893 | 138 | 11,173 | 118 |
| 4.22 to 11.5 | release 120 ns after a rising edge, VDDL from zero | 9,373 | 679 | 25,873 | 239 |
| 11.5 to 14.1 | asleep | 3,128 | 129 | 7,577 | 70 |
| 14.1 to 21.4 | release 0.5 ns before a rising edge | 9,447 | 681 | 26,016 | 212 |
| 21.4 to 23.22 | asleep | 2,200 | 94 | 5,394 | 39 |
| 23.22 to 23.28 | brief release | 143 | 16 | 469 | 4 |
| 23.28 to 24.27 | asleep | 1,160 | 35 | 2,717 | 22 |
| 24.27 to 31.5 | release 1 us after the brief fall | 9,306 | 656 | 25,480 | 245 |
| 31.5 to 33 | asleep | 1,836 | 86 | 4,573 | 51 |

Every span took 2.2 to 2.6 Newton iterations a time point, rejected points included, and 87 % of the analysis time went to the matrix load, which evaluates the PSP models. An iteration took 6.7 ms in the `signoff sim` run and 9.2 ms in the profile, which ran beside other runs. 78 % of the 41,483 steps sat at the 1 ns maximum step, most of them where nothing switched, and the sleeps held 11 of the 33 us. The profile at slow counted 4,563 and 41,462 points and 120,783 iterations in all, within 1 % of typical's 119,923. The stops cut the step as a breakpoint does, and moved the point count by 3 in 41,483.

The deck now sleeps about 1 us between releases and keeps EN low through the power-up run, so that the first release comes 1.22 us into the release run instead of 4.22 us, and the power-up run ends 1 us after VDD has ramped, at 3.2 us instead of 4 us. Both runs cap the step at 5 ns, and flat EN corners every 2 ns hold it near 1 ns for 150 ns after the first release, while VDDL ramps from zero (doc/failures.md, sequencer 14 and 15). The releases keep their phases against the clock, the brief release and the release 1 us after its fall stay, every control is still checked through its cycle, and the quarter-edge corners on CLK and EN are unchanged. benches/seq_check.py is unchanged, and tests/cases/test_seq_check.py now reads the deck's event times, checks that every case is still there and runs an ideal sequencer through them.

The table below gives both decks, each run alone at one corner by `signoff sim signoff/wisp.toml seq_power --corner C -j 1`, with CPU and wall time from `/usr/bin/time -v`. The logic is the transistor netlist of the kit cells, with the header's schematic.

| Corner | Deck | Time points, power-up and release runs | CPU (s) | Wall (min) | failures | vddl_ramp_ns | vddl_droop_mv |
|---|---|---|---|---|---|---|---|
| typical | 66ef913 | 4,579 + 41,483 | 800 | 13.4 | 0 | 64.9 | 10.18 |
| typical | 9d624f1 | 1,479 + 13,636 | 532 | 8.9 | 0 | 65.0 | 10.19 |
| slow | 66ef913 | 4,563 + 41,469 | 949 | 15.8 | 0 | 67.2 | 8.45 |
| slow | 9d624f1 | 1,452 + 13,698 | 524 | 8.7 | 0 | 67.2 | 8.42 |
| fast | 66ef913 | 4,617 + 41,704 | 1,057 | 17.6 | 0 | 61.3 | 14.27 |
| fast | 9d624f1 | 1,482 + 13,596 | 496 | 8.3 | 0 | 61.4 | 14.24 |

The three corners took 1,552 s (25.9 min) of CPU together against 2,806 s (46.8 min), 55 %. An earlier run of each corner on the same netlist, before the deck's comments were reworded, took 493, 515 and 543 s with the same figures.

The profile of the new deck at typical counted 56,002 Newton iterations in both runs together against 119,923, 47 %. The clock edges now take 65 % of the points, about 90 for each edge while awake and 60 while asleep, from the quarter corners and the switching after them at reltol 1e-4, and each point between them takes more iterations than a 1 ns step did. Run times on this machine move with the load from other runs: the same new deck's profile printed 642 s of analysis time at typical, under a load average near 4, against 493 s of CPU in a `signoff sim` run.

## 6. Logic flow

The sequencer's two blocks go through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) one after the other, each as its own block with its own supply: seq_switched on VDDL and seq_always_on on VDD. The pMOS header (cells/logic_power.spice) is a hand-written cell outside the flow. flow/config.mk holds the settings, flow/*.sdc the 500 ns clock, the port delays and a 5 % derate, and the flow repairs the slow and fast corners together. EN is asynchronous, so it has a 50 ns bound without clock latency and no hold check. Both blocks sit on a 115 x 115 um die with an 80 um core, because the platform's TopMetal straps need a core about 60 um wide.

The violations figure adds the detailed router's violations and the DRC count of the kit's KLayout deck on the final GDS, over both blocks. The deck runs with its global density rules off: a lone block of this size cannot reach the Activ and GatPoly densities even with the flow's metal fill, and the chip's own fill is there to meet them. Block-level density is therefore not checked.

The table below gives each block's figures from one run of `make seq_flow` on commit e366572 with the flow files added, which took 101 s of wall time on two cores. A second run on 569e4bb printed the same worst figures.

| Block | Supply | Setup slack slow / fast (ns) | Hold slack slow / fast (ns) | Violations |
|---|---|---|---|---|
| seq_switched | VDDL | 478.69 / 479.49 | 0.369 / 0.153 | 0 |
| seq_always_on | VDD | 29.40 / 29.76 | 0.305 / 0.128 | 0 |

The always-on block's setup slack is that of the bound on EN. The self-checking testbench, run once by hand in Icarus on the two final gate-level netlists, reports no failure and no unknown output after reset. That run is not part of CI. The sleep bench, run once outside CI at fast, 85 C on the flow's netlists (`make seq_flow_spice`, then `signoff sim` of a copy of benches/sleep.sp whose top netlist includes them), drew 0.426 uA against 0.309 uA on the Yosys netlists (limit 0.5 uA). The always-on block's share rose from 0.180 to 0.297 uA, from the buffers that the flow puts on every port.

## 7. Documents

The documents are listed below.

| Document | Contents |
|---|---|
| doc/design_review.rst | Review findings of the plan, their fixes and the runs that cover them |
| doc/failures.md | Design failures met, with cause and fix |
| doc/crossings.md | The block benches at the corner crossings, outside CI |
| doc/datasheet.md | The datasheet, written by doc/datasheet.py (`make datasheet`) from the CI run of commit 28e44d0, with its plots doc/datasheet_*.png; generated, not edited by hand |
| doc/integ1_layout.png | The drawn first integrator of commit 74a3810, written by layout/plot.py |
| doc/wake_slow.png | X1's common mode, the load currents and VCTRL after release at slow, written by benches/wake_plot.py in a `signoff sim` run of the wake bench at slow on commit c6f066e, on the extracted integ1 |
| signoff/pending | Every open row and every part not built yet |
