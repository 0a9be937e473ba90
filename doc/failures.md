# Design failures

Each entry is a failure met while the design was built: what failed, its cause and its fix. Figures are from schematic runs at the corner named.

## Whole circuit

1. **Timestep too small at IREF.** Whole-circuit runs stopped at 27.6 us (typical) and at 0.33 us (slow power-up) with ngspice unable to converge at IREF. Gear with the default tolerance averaged 8.5 Newton iterations a point, and the kit's rppd model at IREF alone accounted for about 40 % of the run time. Fix: reltol = 3e-4 for every run, 3.6 iterations a point and faster overall.
2. **Second release after a simulator reset.** The wake bench ran two releases with `reset` between them; the second stopped at 7.6 us although the same release ran cleanly on its own. Fix: two macros in one run, released a quarter clock apart.
3. **Expressions in measures.** `meas ... find v(a)+v(b)` and `$name` inside a node name printed nothing useful. Fix: a `let` vector first, and `{$name}` for substitution.
4. **Load currents unsettled at 10 us.** The wake bench first judged only the eight bias lines, which settle to 0.007 %. Printed apart, the first integrator's CMFB-controlled loads were 23 % from their final current at slow, 2.3 % at typical and 2.1 % at fast, 3.5 us after RESET is released, with X1's common mode still 8.8 mV off at slow. The review counts the loads as bias currents, so the wake bench now judges them (and the tails) under bias_err_pct, The slew at wake-up behind it is fixed (First integrator, 9 and 10).
5. **Operating point of the sleeping macro.** At slow every stepping method failed, because the nodes that only leakage defines in sleep float at -40 C. Starting from a supply ramp without an operating point avoided it but measured charging current as sleep current (2.1 uA in the first integrator against 22 nA). Fix: a node shunt in the whole-circuit decks only (1 TOhm, 10 GOhm for the two-macro wake deck).
6. **`make typ` stopped at the sine run.** `signoff sim` judges every run of mod_dc against the DC-mean rows, which a sine input misses by design, and exits non-zero. Fix: the target ignores that run's verdict, and bitmean.py, which writes the bitstream, fails on a missing or short record.
7. **Transistor-logic release stopped at IREF.** With the two logic domains and the header, a whole-macro release with its logic as transistors stopped 20 ns after EN rose at typical (timestep too small at IREF), while the same macro with its switched logic event-driven ran through. Fix: reltol = 1e-4 in the wake deck, whose first macro keeps its logic as transistors. The wake run at slow then took 37 min of CPU. With the quarter-edge EN of commit e366572, reltol 3e-4 still stopped macro a's release at slow (1.02 us, in the synchroniser's first flop), so the wake bench keeps 1e-4.
8. **Wake bench voided on the extracted integ1.** The bench reads the first integrator's tail and load currents by device name (@n...[ids]), and the flat extracted netlist renames every device, so every wake run ended in errors. The planted DAC1 steering fault went uncaught in the same run, because the patch changes the schematic and the extracted netlist comes from the layout, which the fault did not redraw. Fix for now: the whole-macro configuration simulates integ1's schematic again (signoff/pending, extracted).
9. **Wake currents on the extracted integ1.** Fix for item 8: the wake bench reads the tails and loads from replicas of the schematic's devices, driven by copies of their terminal voltages, which draw nothing from the macro. At slow the replicas agreed with the @n probes of the schematic within 0.1 % 13 us after release. The DAC1 steering fault now rebuilds the layout and its extraction (make extract), so the extracted netlist carries it.
10. **Extracted integ1 doubled the whole-macro run time.** Magic writes every finger as its own device, 287 MOS against about 100 in the schematic, and the model evaluations decide the run time (25 of 28 s in a profiled run). mod_dc at typical took 557 s of CPU with KLU, and the wake bench at slow did not finish in 60 min. Fix: make extract merges fingers with the same nets, sizes and junctions into one device with m, and drops the 48 dummies whose four terminals share a net (layout/merge_fingers.py), 100 MOS. mod_dc at typical took 358 s with KLU, with a mean of 0.4925 against 0.4923 unmerged.
11. **KLU in the wake deck.** KLU took 15 % less CPU than Sparse 1.3 in mod_dc at typical, but the first 8 us of the wake deck at slow on integ1's schematic had not finished after 2.5 h of CPU with KLU, against 461 s with Sparse 1.3, and with the merged extraction the slow run stopped at 0.6 us (timestep too small at macro a's clear_n). Fix: Sparse 1.3 in every whole-macro deck.
12. **Wake at fast stopped at 33.6 us.** In the CI run of 3b0279d, with the extracted core and the new CMFB1, the wake deck at fast stopped with timestep too small at a rising clock edge, after both releases but before the final values, so neither wake row has a figure at fast. seq_power at slow stopped in the same way (Sequencer, 7). Fix: the wake bench takes the quarter-edge clock of seq_power and an EN edge in quarters, and runs each macro on its own (item 13). The fast run then went through, with 1.76 mV and 1.85 % as its worst wake figures.
13. **Two macros in one wake run.** The two macros are released a quarter clock apart, so their edges fell at different times and each forced small steps on the other's devices. The first 10 us at typical took 600 s with both macros and 217 s with macro a alone (12,403 against 6,708 time points). Fix: benches/wake.py runs each macro in its own ngspice process, side by side, from decks around one shared body (benches/wake.spice). Every wake figure agreed with the joint run's within 0.002 (mV or %) at typical and slow. With up to eight runs sharing the machine, macro a took 19 to 22 min of wall time and macro b 8 to 9 min, against 47 to 51 min for the joint run in CI.
14. **The planted Rdeg fault went unread at slow.** In the CI run of 991a3e2 every row was met, but the planted fault rdeg_decimal_point was not caught: with integ1's Rdeg ten times its value, the model bench's whole-macro run at 0 V DC stopped at slow with timestep too small 9.1 us after the start, so the bench ended with an error and printed no SNDR at that corner (55.1 and 54.3 dB at typical and fast). The deck ran at the configuration's reltol of 3e-4; the same deck at 1e-4 ran through in 643 s of CPU. Fix: benches/mod_dc.sp, which the model bench's DC runs take as well, sets reltol 1e-4, like the wake and block decks. At typical, a `signoff sim` run of the deck at 1e-4 gave the same mean as the CI run at 3e-4, 0.49264.
15. **CI over its CPU budget.** The CI run of 4e248d9 took 60 min on 8 cores. Its whole-macro DC runs ran at reltol 1e-4 with Sparse 1.3, and the agreement bench's three DC runs had taken 2087 s of CPU together at typical (11.6 min a run) in a `signoff sim` run on the work tree of a5014b2. The Rdeg fault, the reason for 1e-4 (item 14), now runs the model bench alone, which holds no whole-macro run. Fix: benches/mod_dc.sp, which the agreement bench's DC runs take as well, runs KLU at the configuration's reltol of 3e-4. In `signoff sim` runs on the cells of f526c71, on a machine shared with other runs, ngspice's analysis time (elapsed) for mod_dc at typical was 581 s at 3e-4 with Sparse and 391 s with KLU, with the same mean (0.48879), and 409 s at slow (0.47286, also unchanged); the agreement bench at fast took 1344 s of CPU in all (three DC runs 1155 s) with mean_err_max 0.00202, and the planted DAC1 steering fault still drove the mean to 1. In the CI run of e1e7b40 the three DC runs of each agreement run took 1310 to 1388 s of CPU together. KLU stays out of the wake deck (item 11).
16. **make typ stopped at the sine run's time-out.** `make typ` on a clean clone of 4273902 with an empty HOME ended with exit 2 after 90 min: its DC run gave a mean of 0.48882, but the 530 us sine run on the extracted integ1 reached its 90 min time-out after 63 min of CPU, because it ran at a lower priority beside a whole CI run for 38 of those minutes. Fix: the sine bench's time-out is 180 min (benches/mod_sine.toml), and make typ was run again alone (README, section 5).

## Sequencer

1. **Floating BIAS_ON in the transistor netlist.** The sequencer drew 18 uA static at typical. Yosys made the BIAS_ON port the same net as EN, and the SPICE writer named the net after the later port, so EN reached nothing. Fix: a buffer (`insbuf`) keeps the two ports apart, and the writer now stops when two ports share a net.
2. **Timestep too small on the clock pin.** The sequencer alone stopped at 6.1 us with Gear integration and default tolerances. The clock pin had only a gate on it behind the 200 Ohm source. Fix: the top netlist carries a 50 fF wire load on CLK, which it has in any case.
3. **Sleep current over the limit.** The whole macro drew 0.92 uA asleep at fast, 85 C, with 0.74 uA of it in the sequencer's 94 kit cells even with the clock stopped. A kit flip-flop leaks about 20 nA there, against the 0.57 nW that the typical Liberty gives at 25 C. Not fixed yet; the row stands in signoff/pending.
4. **Sleep current, fixed.** The counter and registered controls moved to a switched rail VDDL behind a pMOS header, with the clock gate, synchroniser and isolation gates on VDD. The macro draws 0.30 uA asleep at fast, 85 C (always-on logic 0.18, header 0.004, analog 0.12 uA).
5. **seq_power stopped during the VDDL ramp.** A 5 ns maximum step over the 60 ns ramp. Fix: TMAX 1 ns.
6. **seq_power stopped at clock edges at typical and fast.** The shared reltol of 3e-4. Fix: reltol 1e-4 in the deck.
7. **seq_power stops at slow.** A 0.3 ns step across the synchroniser's reset by EN's fall (11.5 us) left Newton unconverged. The PSP model limits no voltage, so the iterates ran to about 1e61 V and the model returned NaN, and ngspice retried every smaller step from that iterate down to 1e-21 s. The node 0.21 V above VDDL, between two off pMOS of a flop, was only a bystander. reltol, itl4, trapezoidal integration, maxord 1, KLU and looser abstol and vntol only moved the stop. Fix: a corner at every quarter of each 1 ns EN and CLK edge, which leaves the waveforms as they were and holds the step near 0.1 ns while gates switch. Slow runs through with no failure and 8.45 mV of droop.
8. **VDDL droop 31 mV at fast** with a 15 pF MIM, about 0.4 pC drawn on each clock edge. Fix: about 29 pF of pMOS capacitors, which leak nine times less than nMOS ones and only while VDDL is up.
9. **Release race.** The switched flops would be cleared and clocked by the same edge. Fix: a second clock gate, enabled by the second synchroniser stage, clocks the switched block, whose first edge then comes a whole clock after the clear is released.
10. **Buffer on clear_n.** Yosys put a buffer between clear_n and its alias. Fix: clear_n is the register itself.
11. **Icarus refused force on the joining nets** between the two modules in the testbench. Fix: the top declares them as wires.
12. **The event-driven model stayed at time 0.** The Yosys netlist carries no timescale, so under Icarus's default of 1 s every event would round to zero. Fix: rtl/timescale.v is compiled ahead of it, and iverilog gets the top with -s, which also keeps the kit's other cells out of the model.
13. **Testbench race at the clock gate.** On the flow's final netlists the testbench reported 12 clock-gate failures, each 1 ns after a rising edge at which EN had changed in the same time step (the releases at phase 0 and the sleeps that follow a whole number of cycles). The check decided at the edge whether EN had settled, so the result hung on which process the simulator ran first, and the flow's buffers only changed that order. Fix: the check decides 1 ns after the edge, and both the Yosys and the flow netlists then pass with no failure. The planted PLATE_IN fault is still caught (54 failures).
14. **seq_power stopped at slow with a 10 ns maximum step.** To shorten the bench, its maximum step went from 1 ns to 10 ns, with the shorter sleeps of item 15. The slow run stopped 19 ns after the first release, while VDDL ramped from zero with steps of 1.2 to 2.4 ns (timestep too small, ngspice naming CLK). With flat EN corners every 2 ns for 150 ns after that release, it stopped again 214 ns after the release, after 10 ns steps in a span where no input moved. Why Newton fails at these steps was not isolated. Fix: a maximum step of 5 ns in both runs, and the flat corners on EN, which hold the step near 1 ns while VDDL ramps from zero. Slow runs through with no failure and 8.42 mV of droop (transistor logic, schematic header).
15. **seq_power took 13 to 18 min of CPU a corner.** At typical, 78 % of the 41,483 steps of the release run sat at the 1 ns maximum step, most of them where nothing switched, and 11 us of its 33 us were sleep. 87 % of the CPU went to the matrix load, which evaluates the PSP models. Fix: the sleeps shrink to about 1 us, EN stays low through the power-up run so that the first release need not wait for it, and the maximum step is 5 ns (item 14). The clock edges now take most of the points. In `signoff sim` runs one corner at a time, CPU fell from 800, 949 and 1057 s to 532, 524 and 496 s at typical, slow and fast, with no failure and the same droop within 0.03 mV (transistor logic, schematic header).

## Comparator

1. **Wrong decisions at 1 mV.** The first cut decided 1 mV inputs wrongly at slow and alternately at typical. The trapezoidal rule rang from step to step at the latch's metastable point, and the SR latch's state-dependent Miller load kicked OUTP and OUTN unequally. Fix: Gear integration for every run, and gates between OUTP/OUTN and the latch so that both see equal loads.
2. **Latch stuck at its midpoint.** A smaller, longer tail (1/0.5 um) left the regenerative pair without enough current, and the outputs sat at 0.53 V for a whole evaluation. Fix: the tail is back at 4/0.13 um.
3. **84 uA asleep.** The NAND latch with both inputs high has a metastable midpoint, which the operating point found and kept, with crowbar current in the latch and drivers. Fix: a RESET input forces the latch low in sleep and reset through the NOR gate ahead of it.
4. **Model extraction stopped at fast.** In the CI run of 4e248d9 the model and agreement benches printed nothing at fast: the comparator deck, with X2's common mode now at the bias block's VCM (0.481 V at fast), stopped with timestep too small at the rising clock edge at 11.1 us. A 0.9 ns and a 0.5 ns step limit stopped it too (at 11.1 us and 212.85 us). Fix: the comparator deck runs Gear at reltol 1e-4, as the kit notes advise; at typical its offset and delay moved by under 0.01 mV and 0.003 ns.

## Bias

1. **All currents 1000 times low.** The cascode gate line was an internal net and never reached the IREF port. Fix: the IREF net is the cascode gate line.
2. **Sleep current 56 nA at fast, 85 C.** The BIAS_ON switches (0.25 um a finger) leaked, short-channel off current and the long cascode at VGS = 0. Fix: 0.05 um a finger, 14.5 nA, at a cost of 1 to 2 mV of matched drop.
3. **ID1 noise 23.5 uV input-referred.** Flicker of the ID1 mirror and the reference dominated with single fingers. Fix: 2 x 2 series-parallel stacks, 14.6 uV, settling 2.46 us instead of 2.06 us.
4. **Half-unit leg 6 to 12 % off.** Drawn as one wider finger, it suffered the narrow-width effect. Fix: two unit fingers in series, 0.06 % off.
5. **ID1 centring.** With the capacitor units and the extracted wiring, alpha fell by about 2 %, and the typical mean was 0.514 before and 0.510 after the schematic change. Fix: ID1 from 64 to 65.5 fingers (4.09 uA), legs of 8, 17 and 33 fingers. The trims keep their ratios within 0.42 %, because legs can only be made of half fingers.
6. **Offset read with DAC1 parked.** The split between the two steering switches depends on their own mismatch, which read sigma 5.9 mV and up to 15.6 mV, an error the running loop never sees. Fix: gm1_offset steers DAC1 each way and averages.
7. **Operating point failed in 14 of 20 offset samples.** Fix: a 10 GOhm node shunt in the offset bench, which moved the offset by less than 0.01 mV.
8. **Pin switch off at slow.** A single short-channel nMOS between the pin and the cascode gates (0.13 um) has only VDD less 0.52 V of gate drive at slow, with its source at the reference, and in a single-device run it did not pass 5 uA before its drain reached VDD. Devices at L = 0.3 um pass it, but leak about 10 nA per um of width at fast, 85 C with the pin at VDD. Fix: a stack of three 5/0.3 um devices, whose middle nodes rise asleep and turn the upper devices off below VGS = 0. In the bias bench the pin leaks 10.9 nA at fast, 85 C and the switch drops 25 mV at slow (schematic).
9. **VCM follower leaking asleep.** The first VCM follower (40/4 um nMOS, drain on VDD) sat at VGS = 0 with VDD across it asleep, and the whole macro drew 0.762 uA at fast, 85 C (analog share 0.568 uA, extracted integ1). Fix: a short-channel pMOS header in its drain, 0.386 uA.
10. **VCM held at VSS asleep.** With a footer on VCM, CMFB1's sense pMOS and XMCR, whose channels sit near VDD asleep, had their whole VDD across the gate oxide, and the analog share was 0.192 uA against 0.125 uA before the change (fast, 85 C, extracted integ1). In the old block VCM floated at 0.73 V. Fix: no footer on VCM, which floats near 0.7 V asleep again. The macro draws 0.319 uA, of which 0.011 uA is the IREF pin.
11. **Slow release from a sleeping pin.** The host's 5 pF sits at VDD asleep and empties into the reference at release. Through the nMOS stack alone, which saturates at slow, it took about 3 us, the outputs overshot by 17 % and settled within 0.5 % only 3.6 us after release at slow (bias bench, schematic). Fix: a 10/1 um pMOS beside the stack, on while BIAS_ON is high, which conducts while the pin is high; 2.25 us at slow. A host mirror of 3200 um2 a device (to lower its noise) slowed the settling again to 5.2 us at slow, because its drain capacitance kicked its own gate as the pin fell, so the bench's host keeps 800 um2.
12. **ss_hot and ff_low_hot leave X1 no window.** With VCM from the load replica, x1_swing is met at typical, slow and fast and at ff_cold, ss_rc_fast and ff_rc_slow (which read 0.322 % before), but reads 1.07 % at ss_hot and 0.486 % at ff_low_hot (schematic integ1). On the previous deck, with ideal bias currents and an ideal VCM swept from 0.30 to 0.525 V in 25 mV steps, neither crossing meets 0.2 % at any point (the worst side at best 0.671 % for ss_hot and 0.528 % for ff_low_hot, both at 0.45 V): at 1.08 V and 85 C the load cascodes need X1 above about 0.44 V less the swing while the pair leaves saturation above VDD less 0.25 V less its own saturation voltage. The replica's allowance was tried at 300, 330 and 360 um of rppd; a lower VCM at these two crossings would cost the fast corner its margin. Not fixed; the block still needs more headroom at hot and low supply (doc/crossings.md, 4.6).
13. **gm1_noise over 40 uVrms at ff_rc_slow with the host's source.** With the host's pMOS mirror in place of an ideal 5 uA, its noise reaches ID1 and every tail, and gm1_noise reads 36.1 / 36.6 / 36.9 uVrms at typical, slow and fast (extracted integ1) and 40.86 uVrms at ff_rc_slow (schematic), where the ideal source gave 38.14. The mirror's two devices take 12 to 15 % of the noise power. Mirror devices of 3200 um2 instead of 800 um2 took only 9.4 % at typical (35.2 uVrms), because much of their noise is thermal, and slowed the release (item 11). Not fixed: the block's own ID1 noise is unchanged, and the figure depends on the host that the bench assumes.
14. **Wake rows at fast with VCM settled early.** A scratch copy of the wake bench with the host's source (schematic bias, extracted integ1) met both rows at slow (2.37 and 2.45 mV, 0.13 and 0.25 %) and typical (3.14 and 3.58 mV, 0.54 and 1.39 %), but missed at fast: 9.24 and 10.17 mV, 3.04 and 2.09 % (the controlled loads), against 8.7 mV and 1.26 % before. The preset follower leaves X1 about 11 mV below VCM at fast while it drives it, and CMFB1 settles 4.5 mV below VCM. The old VCM was still falling through the preset, 450 kOhm into its load, so X1 ended the preset from above and nearer. The new VCM settles within 3 us, which exposes the follower's offset. Macro b with the old VCM on the new pin switch read 9.42 mV and 1.59 %, and with VCM lowered to 0.456 and 0.444 V at fast it read 9.96 and 9.84 mV, so the level of VCM is not the cause. Not fixed in the bias block; the preset's offset at fast is the first integrator's.

## First integrator

1. **Mirror ratios wrong from unequal finger widths.** The 20x VB fast-start sink had 10 um fingers against a 2 um diode and gave 31 uA instead of 20, so VB1 was 150 mV low when HOLD opened. The loads had the same fault and X1 settled at 0.415 V. Fix: equal finger widths in every ratioed mirror.
2. **IT1 node too slow.** It carried about 78 pF of gates from a 5 uA pin and was at 0.04 V after 2 us. Fix: the load fast-start leg mirrors IV1.
3. **Fast-start legs kicked VB1 just before HOLD opened.** A large IV1 mirror device in the load leg kicked IV1 by 40 mV when FAST_LOAD fell, and switching the 20x replica off at its drain kicked VB1 by 55 mV. Fix: a small short-L device in the load leg, and the replica switched at its source. The held gates now sit within 1 mV of VB1.
4. **Noise 44.2 uVrms at fast with 5 pF plates.** Shot noise of the pair's gate tunnelling current on the held node dominated. Fix: Cin = Cg = 10 pF, 32.4 uVrms at fast, which also halves the droop.
5. **Sleep current 574 nA at fast, 85 C.** 528 nA was a bench artefact, the 10 MOhm pin resistors to VSS against the sleep pull-ups; the rest came from long-channel sinks at VGS = 0 and wide switches. Fix: short-channel footers, minimum-width logic and narrower switches, 13.8 nA.

6. **X1 swing error read as 4 to 7.5 % of ID1.** The gm1_range bench sampled the output current at the corners of the X1 ramp, where C1's charging current (2 C1 dV/dt, 2.9 and 5.75 % of ID1 at typical) dominated, and the leak was first put at a 35 us time constant. Fix: the bench holds each X1 level for 20 us before it samples. The true error was 1.1 to 1.5 %.
7. **Leak of 1.1 to 1.5 % at +-250 mV.** Half came from the pair's drain conductance and half from its drain-to-gate coupling onto the held gates, and the load cascodes (L = 1 um, 0.17 V across) left saturation near X1 = 0.35 V. Fix: cross-coupled 0.13 pF neutralising capacitors from each output to the opposite held gate, Cg reduced by their area to keep alpha, load cascodes at L = 4 um and their bias 0.11 V lower, and the fixed-load reference widened by 4 % to restore the common mode. Error 0.02 / 0.19 / 0.10 % (typical, slow, fast).
8. **Cascoded pair, rejected.** pMOS cascodes on the pair drains cut the swing error to 0.3 %, but the pair's sources follow the gate signal, so a fixed cascode gate pushed the pair into triode: THD -47 dBc, full-scale error 6.7 to 8.7 % and 6.1 mV droop at fast. Removed in favour of the neutralising capacitors.
9. **X1 slew-limited at wake-up.** X1 starts at 0 V after sleep, and only the tails' excess over the fixed loads (about 4 uA into 2 x 23 pF) lifted it, so its common mode reached VCM about 10 us after release at slow and the CMFB-controlled loads were 23 % off there. It also left Gm2's gates held while X1 was still 0.3 V low. Fix: a follower of VCM (16 uA tail from IV1) drives both outputs through long-L switches until the load fast start ends at cycle 6. X1 is within 5 mV of VCM 3.5 us after release at slow.
10. **Fixed loads 12 % low when the fast start ended.** The load fast-start leg was a short-L copy of the IV1 diode, whose ratio moves with the corner, and the load gate node then relaxed with a time constant near 2 us, so the fixed loads were still 1 % low and the controlled loads 3 to 5 % off 10 us after release at slow. Fix: the leg is a ten-finger copy of the VREF_N reference turned by a pMOS mirror, and the fixed-load reference has three fingers instead of one. A copy with the IV1 diode's own L was tried first and loaded IV1 so much that VB1 was 190 mV off when HOLD opened at slow.
11. **CMFB1 common-mode offset with the loop running.** With the modulator running, X1's common mode sits 7 to 8 mV above VCM at slow (0.4 to 1 mV at typical and fast), and the CMFB-controlled loads wander by about 2 % with the bitstream. The sense pairs run in weak inversion with about 0.18 V of tail headroom at slow, and each sees one output's swing of up to 100 mV, so they saturate and the common-mode gain falls with the signal. Two fixes failed: a dummy diode under the X1 side of each pair, which matched the drain voltages and changed nothing, and split tails with 25 kOhm of degeneration at four times the current, which halved the loop's crossover and left the tails in triode at slow, with the common mode 27 mV high. Fixed later by items 15 to 18.
12. **VB1 kicked before HOLD opened.** Switching the preset's tail and the new load fast start off at cycle 6 kicked IV1 and VREF_N while the VB1 fast start still followed them, and the held gates captured VB1 up to 37 mV low, so x1_swing rose from 0.19 to 0.25 % at slow. Fix: both end when PLATE_CM opens at cycle 9, after HOLD, 0.194 to 0.202 % at slow. The row still misses by 0.002 % at slow and at three crossings, and the later end cost the wake rows: in the CI run of 190cc3f X1's common mode was 10.5 mV off and the controlled loads 6.6 % at slow, 10 us after release. Items 15 to 19 recover both.
13. **Preset legs leaking asleep.** PLATE_CM is high asleep as well, and with the preset and load fast start on PLATE_CM alone their legs drew 0.27 uA at fast, 85 C (sleep current 0.571 uA). Fix: they take PLATE_CM and BIAS_ON together, 0.302 uA.
14. **gm1_fullscale read 9 to 17 % on the extracted cell.** The deck started asleep, its operating point failed, and the transient fallback's start-up step fell inside the fit. Fix: the gm1_range and gm1_thd decks start in the state just before cycle 0, which has an operating point, and store nothing before 6.5 us.
15. **CMFB1 balance off centre.** The IC1 diode sat at another source-drain voltage than the sense tails, and the controlled-load diode at VCTRL while the loads sat about 0.2 V lower, so with the modulator running X1 settled 9.5 mV above VCM at slow. Fix: a replica sense device under the IC1 diode, a cascoded controlled-load diode and the fixed-load reference at 57.6 um. The settled offset is 0.9 to 1.9 mV in a development deck.
16. **Controlled loads following the bitstream.** With the loop centred, the weak-inversion sense pairs were still fully steered in cycles where X1 ramps 110 mV, and the loads moved 4.5 % peak to peak at slow. Fix: split sense tails with 100 kOhm of degeneration a pair, 1.3 to 1.8 %, at a CM loop crossover of about 100 kHz instead of 180 kHz. 200 kOhm (69 kHz) left X1 recovering too slowly at fast.
17. **VCM pulled low when the preset ended.** The preset follower's input gate sat on VCM, and the collapse of its tail drew 15 to 21 mV from VCM's 450 kOhm source, so the controlled loads were still 3.5 % low 10 us after release at fast. Fix: PLATE_CM opens a small switch to that gate before the tail is cut, and a clamp holds the isolated gate at VSS, because a gate kicked below VSS turned the switch back on.
18. **Load fast start 13 % high at fast.** The copy's drain sat at 0.9 V against its reference's 0.4 V. Fix: a cascode biased from two stacked reference diodes, with a weak pull-up during the preset, because the cascode's own bias loop rested at zero current at slow. A fast start mirrored from IT1 instead added 3840 um2 of gate to IT1, which then charged too slowly.
19. **X1 swing error 0.23 % after the CMFB1 change.** With XMC0 split into 2 um fingers, the cascode-bias mirror's single 4 um finger took 4 % less current and the loads lost 10 mV of drain voltage. Fix: two 2 um fingers and 122 kOhm instead of 110 kOhm, 0.191 % at slow on the extracted core.
20. **Controlled loads following the bitstream at typical (fourth attempt on the wake rows).** With 100 kOhm a pair, the sense pairs still steered most of their tails at a 75 mV swing of one output. Their VCM-side sources fell together by about 18 mV, the sense gates pulled VCM about 2 mV low within a cycle, and the controlled loads, which move about 0.8 % per mV of common-mode error, were 2.32 % off 10 us after release at typical (macro a, signoff sim of e366572). Fix: 500 kOhm a pair (rppd 0.5 x 960 um). The CM loop then crosses over at 35 to 48 kHz with 87 to 89 degrees of phase margin. In signoff sim runs of the wake bench on this change (extracted integ1) both wake rows are met at every corner, with worst figures of 4.0 mV and 1.78 % at slow, 2.1 mV and 0.33 % at typical, and 8.7 mV and 1.26 % at fast. The slower loop leaves the controlled loads still settling at slow and X1's common mode still recovering from the preset's end at fast, so half of each limit, which the first integrator was to keep in hand, is missed at slow and fast (signoff/pending, wake_margin).
21. **Droop 7.02 mV at full scale (review U1).** The droop bench judged +200 mV and 0 V only, and the droop grows with the input. With +400, +200, 0 and -400 mV in one deck, the extracted integ1 droops 7.02 mV at fast, 85 C and 7.53 mV at fast devices, 1.08 V, 85 C against 5 mV, and 0.87 mV at slow, 85 C (`signoff sim` of benches/droop.sp at 333c039). Before the circuit was changed, the held node's leakage was broken down by device at fast, 85 C, with each held gate forced 96 mV (alpha times 200 mV) from its held value as at +400 mV, and the plates at the inputs. The schematic column comes from benches/droop_leak.sp (`signoff sim --schematic` through a configuration in build/ that adds the deck to wisp.toml, because signoff/ is not this deck's to edit). The extracted column comes from a one-off copy of the deck on the extracted netlist with a 0 V source at the gate terminals of the pair and of the hold switches. The table below gives the change of each path's current per volt of differential gate swing, per held gate.

| Path | Schematic (pS) | Extracted (pS) |
|---|---|---|
| Pair, gate to source (channel 93 / 94, overlap 60 / 39) | 153 | 133 |
| Pair, gate to drain (channel 89 / 89, overlap 144 / 94) | 233 | 183 |
| Pair, gate to bulk | 0.0000 | 0.0000 |
| Hold switch, subthreshold channel | 0.0003 | not split |
| Hold switch, gate overlap tunnelling at the held end | 11.4 | not split |
| Hold switch, GIDL | 0.0000 | not split |
| Hold switch, junction at the held end | -0.1 | not split |
| Hold switch, whole terminal | 19.5 | 13.6 |
| Cin, Cg and the neutralising caps | 0 | 0 |
| Total | 405.6 | 328.6 |
| C_node, from the gate's admittance at 1 kHz | 18.2 pF | 18.5 pF |
| C_node / g | 44.8 ms | 56.5 ms |

The pair's gate tunnelling is 95 to 96 % of the total and the hold switch's 4 to 5 %. The switch's gate sits 0.72 V below its channel, so its subthreshold current, GIDL and junction change play no part, and the part of its terminal current that the model does not list under those names (8 pS on the schematic) is counted in the whole-terminal row. The kit's capacitors have no DC path, and the plates are driven by the inputs, so they add nothing. A series hold switch with a driven middle node could remove no more than the switch's 4 to 5 %. The pair's channel tunnelling follows its gate area and its overlap tunnelling its width (the extracted netlist's 8 fingers of 10 um carry less overlap tunnelling than the schematic's ng=8 device). Halving the pair's gate would halve its share, but the pair already takes 32 % of gm1_noise's power at fast, and a narrower pair also moves VB1 and the neutralising caps, which x1_swing holds within 0.003 % of its limit. The held node is therefore the lever (item 22).
22. **Fix for item 21: a held node 3.4 times larger.** Cin and Cg were scaled together, from 9.9 pF each to 33.8 and 34.9 pF a side, eight units each. Cg's units are 1.6 % wider than Cin's, so that the parts of the node that were not scaled (the pair's gate, the wiring and the neutralising caps of item 24) leave alpha where it was: 0.4832 at typical on the extracted integ1, against 0.4832 before (0.4824 and 0.4839 at fast and slow, against 0.4814 and 0.4847). In `signoff sim` runs of the droop bench on the extracted integ1 the worst droop is 2.14 mV at fast, 85 C, 2.30 mV at fast devices, 1.08 V, 85 C and 0.31 mV at slow, 85 C (2.67, 2.93 and 0.35 mV on the schematic). The droop_leak deck on the new schematic gives 423 pS and 62.3 pF a held gate at fast, 85 C (the listed terms of item 23's hold switches are 23 pS of it), or 147 ms, and the extracted droop corresponds to about 187 ms. With VCM from the bias block (0.464 V) in place of the deck's ideal 0.45 V, the same deck gives 417 pS and 62.3 pF, or 149 ms (`signoff sim signoff/wisp.toml droop_leak --corner fast --at temp=85 --schematic`). The macro's MIM area reached the kit's recommended maximum (Layout of the first integrator, 5). With items 23 and 24 in, the other first-integrator rows on the extracted integ1 read as follows: gm1_noise 32.7, 33.3 and 31.9 uVrms at typical, slow and fast, against 33.5, 33.6 and 35.3 before, because the larger node lowers the tunnelling shot noise; gm1_thd -67.33, -70.34 and -64.62 dBc, and -67.18 dBc for the worst of 20 samples; gm1_offset 3.15 mV for the worst of 20 samples. The offset's samples on the schematic are within 0.05 mV of those before the change (worst 3.81 against 3.79 mV); the extracted figure moves with the order in which the extracted devices take their draws (2.73 mV in the CI run of 1e1c073).
23. **Held gates 0.24 V from VB1 when HOLD opened.** Asleep the held gates sit near VDD less a threshold, and VB1's fast start must bring them to VB1 between the bias rising, about 2.5 us after release, and cycle 7. With the 70 pF node, the 20 uA fast start and the 4/4 um hold switches left them 0.24 V above VB1's settled value at typical when HOLD opened (schematic, benches/hold_settle.sp, which starts asleep with the bias block and a 10 GOhm node shunt and is run through a configuration in build/ that adds it to wisp.toml). A fast start of 80 uA mirrored from VREF_N, with 8/2 um hold switches, left them 15 to 30 mV from the settled value at HOLD's nominal time, much as before the change, but its 640 um2 of sink gate slowed VREF_N, which 1 uA charges: with HOLD half a microsecond early, as EN's phase allows, the gates were 71 mV high at slow (extracted), and in the wake bench at slow (extracted) the held gates were 28 to 63 mV high and the CMFB-controlled loads 3.17 % off at 10 us (wake_bias missed). Fix: the fast start at 80 uA (replica four times as wide, a quarter of the resistor) with a sink that mirrors a 1 uA reference of its own at L = 2 um, and hold switches of 8/2 um, whose overlap tunnelling, most of their leakage, doubles rather than growing fourfold at 16/4 um. On the extracted integ1 the held gates are within 0.1 mV of VB1 when HOLD opens, and VB1 is 2.4, 10.9 and -4.1 mV from its settled value at typical, slow and fast, against 26.5, 31.2 and 20.9 mV before the change, and 30.6 mV at slow with HOLD half a microsecond early, against 59.6 mV. The wake bench at slow (extracted, `signoff sim`) reads 14 to 29 mV of held-gate error, wake_cm 4.43 mV and wake_bias 1.25 %, against 31 to 40 mV, 4.03 mV and 1.78 % on the circuit before the change. The fast start's larger switches and its reference leg raise the sleep current at fast, 85 C to 0.331 uA (analog share 0.147 uA), against 0.309 uA (0.125 uA) in the CI run of 1e1c073, and the reference leg takes 1 uA while the macro runs.
24. **X1 swing error 0.63 % with the larger node.** The neutralising caps cancel the pair's drain overlap coupling, and the gate swing that they leave on the held node cancels most of the output conductance of the pair and loads. With the node 3.4 times larger, the 0.13 pF caps left a third of that swing, and x1_swing read 0.47, 0.63 and 0.64 % at typical, slow and fast (extracted). Fix: 16 um caps (0.39 pF), chosen from schematic runs at 14.1, 15.4, 15.8, 16.0, 16.1 and 16.7 um. At 15.8 um slow read 0.206 %, and from 16 um on the integrator's leak at typical is reversed, by under 0.005 % of ID1 at 16 um and by 0.065 % at 16.7 um. On the extracted integ1 x1_swing reads 0.003, 0.171 and 0.146 %, and gm1_fullscale 0.69, 0.49 and 0.95 %, at typical, slow and fast.
25. **gm1_noise's operating point through the transient fallback.** With HOLD open, the preset and the fast-start legs are off and their nodes are set only by leakage. The deck's operating point at slow fell back to ngspice's transient one, which left the held gates 31 mV below VB1, against 14 mV above in the true operating point. More DC iterations (itl1 1000) were enough for the first cut, but after the change the operating point fell back at slow and fast on the extracted integ1. Fix: itl1 1000 with a 1 TOhm shunt on every node, which converges at every corner. The shunts move both held gates about 5 mV together (extracted, typical) and the noise by under 0.1 % (schematic, typical, slow and fast).
26. **Wake at fast after the logic tracks were shielded (fifth attempt on the wake rows).** With Layout 6 in, the wake bench met both rows at slow and typical (1.7 and 5.5 mV, 0.21 and 1.70 %), but at fast X1's common mode was 10.6 and 11.4 mV off and the controlled loads 2.16 and 2.42 % off 10 us after release (macros a and b, `signoff sim` of f526c71). A 9 us run of macro b at fast showed X1's common mode 12 to 20 mV below VCM while the preset held it, with the tails still 10 % low at 4 us, and falling a further 6 mV once the preset ended, from where CMFB1 at 500 kOhm recovered with a time constant of about 8 us. The fixed loads ended the preset 1.7 % above their final current, because the load fast start's diode runs at 4 % more current density than the reference at the design values. Three variants were run on the wake bench at typical and fast on the extracted core: CMFB1 at 200 kOhm (4.8 and 5.5 mV, 1.61 and 2.01 % at fast), the same with the preset's tail doubled and its mirror at L = 4 um (3.6 and 4.3 mV, 1.80 and 1.63 %), and the same with the load fast start's diode 2 % wider (4.2 and 4.7 mV, 1.15 and 1.44 %; at typical, macro b, 1.8 mV and 0.25 %). Fix: the last, which leaves the preset alone. Both rows are met at every corner, but at fast the controlled loads keep less than half of wake_bias's limit in hand (signoff/pending, wake_margin).
27. **gm1_noise 40.04 uVrms at slow devices, 1.32 V, 85 C.** The noise bench held X1 at a fixed 0.45 V, where CMFB1 holds it at the bias block's VCM (0.51 V at that crossing), and tied the held gates to VB1 through 1 GOhm, which left them 30 mV above VB1 at fast. The sign-off corners reach slow devices only at -40 C. With X1 at VCM the CMFB-controlled loads carry their whole current, and the bench read 40.04 uVrms at slow devices, 1.32 V, 85 C and 39.99 uVrms at 1.08 V, 85 C (extracted integ1, `signoff sim` of 3ac22e0). Cause: every share rises from typical to slow devices at the same supply and temperature by about the same factor, because the wcs rppd lowers Gm1 while the noise currents are set by IREF, and the channel thermal noise rises with temperature. DAC1's two 400 um2 devices were the largest share, 18.5 % of the noise power, 57 % of it flicker, and their noise reaches the input in full while DAC1 is steered one way. Fix: the bench holds X1 at VCM through a buffer and the held gates at VB1 through inductors, the project row gm1_noise_hot judges the crossing, and XMD0 and XMD1 are 800 um2 at W/L 1, which keeps their saturation voltage in the 0.4 V they have. `make noise_crossings` on 74a3810 reads 38.95 uVrms at worst (slow devices, 1.32 V, 85 C) over the twelve crossings of supply and temperature with typical, slow and fast devices (extracted integ1). In `signoff sim` runs on the same cells, x1_swing at ss_hot and ff_low_hot moved from 1.155 and 0.438 % to 1.150 and 0.434 % (schematic), gm1_thd, gm1_range, droop, cmfb_stab at fast and sleep_current printed their former figures to the digits shown in the README, the worst of gm1_thd's 20 samples at typical read -66.77 dBc against -66.74, the ID1 pin settled by 4 us after release at slow and fast as before (a scratch copy of benches/hold_settle.sp), and mod_dc at typical read 0.48904 against 0.48881. gm1_offset's worst of 20 samples reads 3.51 mV against 3.38 mV, because the samples' draws follow the order of the extracted devices, which the new layout changed, so every sample moved. The CI run of 28e44d0 confirmed these figures and read wake_bias 1.56 % and wake_cm 4.96 mV at fast, against 1.44 % and 4.66 mV in that of e1e7b40. The wake deck is otherwise the same, so the change moved them: the controlled loads' current 10 us after release follows the bitstream, which the new DAC1 devices and extraction shifted. wake_margin, a listed miss, worsened by under a tenth (8 %).

## Layout of the first integrator

1. **First DRC.** Via pads too small on 0.15 um devices (M1.d), single-track Metal4 spines too short (M4.d), a substrate-tie pin on the first source stub (M2.b, V2.b), and pMOS fingers more than 20 um from a well tie (LU.a). Fix: larger pads, a minimum spine length, the pin moved and ties above and below each group.
2. **First LVS.** It refused the ideal wire-load capacitors, and the bent rppd resistors came out 1 to 4 % long, because extraction counts each bend as 2 w + 0.18 um. Fix: the wire loads are gone from the schematic, and the segment lengths allow for the bends.
3. **Asymmetric held gates.** An extra VSS shield at the inner edge of each channel half gave 434 fF on one held gate and 544 fF on the other. Fix: removed, 386 and 387 fF.
4. **Hand-placed plate switches** raised the held-gate offset in droop to -12 to -17 uV and the area. Fix: back to the rule placement.
5. **MIM area over the kit's recommendation.** With the held node 3.4 times larger and a ring of dummies of a unit's size, the macro held 199,840 um2 of MIM, against the 174,800 um2 that the kit's deck recommends for a chip (MIM.gR). Fix: the ring's dummies are strips as narrow as the neutralising caps in their corner allow (34.4 um at the sides, 16 um at the ends), which keep every unit's neighbours. The macro then holds 152,500 um2 of MIM, DRC is clean, and integ1 is 853 x 725 um.
6. **Fixed loads moving with the bitstream.** In the CI run of 4e248d9 wake_bias read 2.38 % at typical and 2.54 % at fast on the extracted core, where the schematic read 0.33 % before. The fixed loads stepped by 1.5 % at every change of DOUT and relaxed over a few clocks: the layout ran YN's track beside VLOAD's for about 280 um (31 fF) and YN's spine beside VREF_N's (15 fF), so each edge of YN moved VLOAD by 1.3 mV. With those two capacitors taken out of a copy of the extracted netlist, a 16 us run of the wake deck's macro b at typical held the fixed loads within 0.04 % from cycle to cycle, against 2.5 %. Fix: the layout script puts the full-swing logic nets together in each channel behind a VSS shield and their spines 10 um apart from the others. The coupling from logic nets to other signal nets fell from 1234 fF to 124 fF in all (PRESET to VB1 from 65 fF to 2 fF), integ1 grew to 863 x 732 um, and DRC and LVS are clean. In `signoff sim` runs of the wake bench on this layout the fixed loads are within 0.05 to 0.23 % at 10 us, and slow and typical meet both wake rows; fast still misses (First integrator, 26).

## Second integrator

1. **Replica node not on the pin.** The replica and hold switches were on an internal VB2 net instead of IV2, and the pair was off. Fix: IV2 is the node.
2. **Mirror ratios wrong in weak inversion.** Current per micron moved by up to 50 % with finger width, so the fast VB2 sink gave 31 uA instead of 20. Fix: equal fingers in every ratioed mirror.
3. **Fast-start kick on VB2.** A 1000 um2 fast-load device on IC2 kicked VB2 by about 70 mV when FAST_LOAD fell, so HOLD opened 32 mV off. Fix: a 40 um2 short-channel device, -5 to +10 mV.
4. **Low output resistance.** With pair and cascodes at L = 1 um the leak time constant was 54 us, a pole near 3 kHz in the band. Fix: L = 2 um for both, 95 us.
5. **Sleep leakage 19.5 nA at fast.** A 4 um fast-VB switch leaked 9 nA. Fix: 1 um, 12.2 nA.
6. **ID2 pin at 0.29 V at slow.** A 200 kOhm cascode-bias resistor pulled it below the bias block's compliance. Fix: 150 kOhm, 0.35 V.
