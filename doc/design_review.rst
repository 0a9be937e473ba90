.. ---------------------------------------------------------------------------
.. design_review.rst  Design review findings and their coverage
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the specification and the plan. Each finding below was shown with a failing
case and is fixed in the plan. The last column names the test or run that
covers it in this project; where that part is not built yet, the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise budget without the split tails, loads and DAC1 reaches 73 to 85
       uVrms at typical against 40
     - Blocking
     - Rdeg about 80 kOhm, tails and loads long and large, pair 160 um2,
       10 pF plates for the gate tunnelling shot noise
     - gm1_noise at every corner, with the bias block's legs in the bench,
       printing each device's share of the noise power
   * - R2
     - A free-running clock while asleep costs about 0.67 uA in held flops
     - Blocking
     - sg13g2_lgcp_1 clock gate on EN ahead of every flop and the comparator
       clock
     - sleep at fast, 85 C, clock running; seq_tb releases at five clock phases
   * - R3
     - Whole-circuit runs without TMAX overrun the CI aim
     - Risk
     - Explicit TMAX, 64-clock state-corrected windows
     - CPU time of each bench in the README
   * - R4
     - A raw 64-clock mean carries the integrator's state change
     - Risk
     - Mean estimated as (sum y + dV_X1 / V_unit) / N, with V_unit from the
       same run
     - tests/cases/test_bitmean.py (known drift, swapped sign, missing and
       garbled records); mod_dc
   * - R5
     - A fixed VB1 leaves either the tail or the pair without headroom
     - Blocking
     - VB1 and VB2 from replicas of the pair devices beside each pair
     - mod_dc and gm1_thd at fast; row x1_swing (gm1_range, X1 at +-250 mV
       differential, at most 0.2 % of ID1 at every corner)
   * - R6
     - Noise-sized loads cannot be biased within 10 us by CMFB1 alone
     - Blocking
     - Load fast-start leg until cycle 6
     - wake at every corner, two releases a quarter clock apart, judging the
       bias lines and the first integrator's tails and loads at 10 us (met
       at every corner at c6f066e, worst 1.78 % at slow; half the limit is
       not kept at slow and fast, signoff/pending wake_margin); cmfb_stab
       with the full load gate capacitance
   * - R7
     - HOLD opens before the held gates and VB1 settle
     - Risk
     - VB fast-start followers until cycle 7, DACs parked during RESET
     - wake, two macros released a quarter clock apart in one run
   * - R8
     - Pull-offs leave leaky long-channel mirrors across the supply asleep
     - Risk
     - Short-channel footers switched by BIAS_ON
     - sleep at fast, 85 C
   * - R9
     - A 100 kOhm plate switch alone uses up the THD row at slow
     - Risk
     - Long-L plate switches, at most 10 kOhm over 0.3 to 0.9 V at slow
     - gm1_thd at slow; the plate switch sweep was run once on the block
       (2.14 kOhm worst at slow, near 0.7 V) and is not a bench
   * - R10
     - The first integrator swings 23 % beyond its plan at -6 dBFS
     - Margin
     - C1 about 21 pF per side, C2 rescaled
     - The model bench at every corner prints the largest states at
       -6 dBFS (x1_max_units, x2_max_units), with parameters from block runs
       on the extracted integ1. In the CI run of commit 1e1c073, the
       largest X1 is 2.46 / 2.42 / 2.48 units (205 / 184 / 232 mV) and the
       largest X2 2.85 / 2.51 / 3.36 units (143 / 114 / 190 mV) at typical,
       slow and fast, so X1 stays inside the ±250 mV over which x1_swing is
       judged (make model on the schematic: 2.47 / 2.42 / 2.50 units of X1,
       210 / 187 / 239 mV)

2. Second review
----------------

A second reading of the plan raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VALID stays high long after the held gate charge has decayed, so a
       20 ms reading drifts while it is flagged valid
     - Blocking
     - VALID falls 2000 cycles (1 ms) after HOLD opens and stays low until a
       new release
     - seq_tb (long reading); the reading time is in the port table
   * - S2
     - With split tails each source follows most of its gate, so above about
       230 mV the tail near the rising gate leaves saturation at slow
     - Risk
     - The VB1 replica source sits 0.33 V below VDD; the tails are sized for
       that
     - Row gm1_fullscale (gm1_range, transfer error at +-400 mV at most
       1.25 % at every corner, the compression that the THD row allows)

3. Third review
---------------

The first cut was measured on transistors, and the change that answers it
(two logic power domains, event-driven logic in the running benches, the
drawn core) was reviewed again. T1 and T2 were measured on the schematic at
commit b8d1d12; the others are hand calculations from the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The logic's 1100 transistors dominate every whole-circuit run
       (10.8 min of CPU for mod_dc at typical)
     - Risk
     - The switched logic runs event-driven (d_cosim on Icarus) in mod_dc,
       mod_sine and wake's second macro; every cell that drives an analog
       block stays transistors
     - top/seq_events.spice against the transistor netlist, every control
       edge within 50 ps (one run, typical); mod_dc at typical both ways,
       with equal means of 0.49264 and 1571 s against 609 s of CPU
       (README, section 5); CPU times in the README
   * - T2
     - X1's common mode is slew-limited at wake-up, so the controlled loads
       are 23 % off 10 us after release at slow
     - Blocking
     - A follower of VCM drives X1 until PLATE_CM opens, the load fast start
       is an exact finger ratio of IV1, and the fixed-load reference has
       three fingers
     - wake at every corner, two release phases, on the extracted integ1;
       the plot of X1's common mode, the load currents and VCTRL (wake.png).
       CMFB1 was centred and linearised, the preset's kick on VCM removed
       and the sense pairs degenerated by 500 kOhm (doc/failures.md, first
       integrator, 15 to 20). Both wake rows are met at every corner in
       `signoff sim` runs at c6f066e; the half-limit margin is missed at
       slow and fast (signoff/pending, wake_margin)
   * - T3
     - The stock flow puts switched cells on VDD
     - Risk
     - Two logic blocks, each through the flow with its own supply
     - seq_flow: each block through the stock OpenROAD flow on its own
       supply (flow/run.sh); the sleep bench once on the flow's netlists,
       0.426 uA at fast, 85 C (README, logic flow)
   * - T4
     - The plan's capacitor values differ from the first cut's
     - Blocking
     - The schematic lists each capacitor as its units, and the layout
       takes its counts from it
     - LVS of integ1 in signoff/integ1.toml; the planted fault
       integ1_cin_crossed is refused
   * - T5
     - A power-up with EN high leaves the logic uncleared
     - Risk
     - EN low is the only reset and must stay low while VDD ramps; the
       README's port table says so
     - seq_tb from unknown flops with EN low; seq_power ramps VDD with EN
       low at every corner
   * - T6
     - The sleep budget left out the clock gate's switching
     - Margin
     - Budget with the switching listed
     - sleep at fast, 85 C, printing the always-on, header and analog shares
   * - T7
     - Event-driven logic leaves its power out of active_uw
     - Margin
     - The first of wake's two macros keeps its logic as transistors and
       alone gives active_uw
     - wake, active_uw from macro a and active_events_uw from macro b

4. Fourth review
----------------

The landed design was read again against its full range, looking first for
benches that judge it at a comfortable point. Each finding was confirmed by a
run of the project's own deck, changed only as the failing case says, on the
extracted integ1 of commit e97dc9c.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The droop bench judged +200 mV and 0 V only, and the droop grows with
       the input: 7.02 mV at fast, 85 C and 7.53 mV at fast devices, 1.08 V,
       85 C at ±400 mV, against 5 mV
     - Blocking
     - The droop bench judges +400, +200, 0 and -400 mV. The held node's
       leakage was broken down by device (the pair's gate tunnelling is 95
       to 96 % of it), and the held node was made 3.4 times larger with alpha
       kept (doc/failures.md, first integrator, 21 and 22)
     - droop at slow and fast, 85 C, and the project row droop_low_supply at
       fast devices, 1.08 V, 85 C, all on the extracted integ1
   * - U2
     - The first-integrator benches held X1 at an ideal 0.45 V, while the
       bias block's VCM followed IREF and the rppd sheet (0.488 V at slow),
       and x1_swing then read 0.28 to 0.30 % at slow
     - Blocking
     - VCM comes from a replica of the load stack plus a swing allowance,
       through a source follower (cells/bias.spice), and every
       first-integrator bench and model deck takes VCM from the bias block
     - gm1_range, gm1_thd, gm1_offset, cmfb_stab and the model's decks with
       the bias block at every corner; gm1_range at the crossings
       (doc/crossings.md)
   * - U3
     - Asleep, the IREF shunt sank the host's whole 5 uA, which the sleep
       figure left out
     - Blocking
     - IREF is high impedance asleep: a switch opened by BIAS_ON, footers
       on the mirror and cascode gates, a clamp to VDD. The benches' reference
       is a pMOS mirror with 10 MOhm and 5 pF (benches/iref_source.spice)
     - sleep at fast, 85 C, counting VDD and the IREF pin and printing their
       shares; wake at every corner with the pin starting from its sleep
       voltage; active_uw counts the pin's power
   * - U4
     - gm1_noise held X1 at 0.45 V, not at VCM: 40.04 uVrms at slow
       devices, 1.32 V, 85 C (3ac22e0)
     - Margin
     - X1 at VCM, held gates at VB1; DAC1's devices 800 um2
     - gm1_noise_hot; make noise_crossings

5. Fifth review
---------------

The answers to the fourth review, the CI budget and the two modes that come
next were reviewed from the plan, the kit notes and the cells. Its figures
are hand calculations. V4 and V5 belong to the chopped mode and the
decimator, and are covered when those parts are built (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A high-impedance IREF left the mirror gates at VDD asleep, about
       32 nA or more of gate tunnelling at fast, 85 C
     - Blocking
     - The pin switch separates the pin from the cascode line, and footers
       hold the mirror gates and the cascode line at VSS
     - sleep at fast, 85 C (IREF share printed); bias_mirror prints the
       block's own sleep currents from VDD and from the pin
   * - V2
     - A ratio of the pair's replica source voltage cannot centre X1 (0.39 V
       at slow)
     - Risk
     - VCM from the load-stack replica, which does not follow VDD
     - gm1_range at every corner and crossing with the bias block's VCM,
       which it prints
   * - V3
     - A series hold switch whose middle node sits at VB1 keeps 96 % of its
       leakage at full scale
     - Risk
     - Not used. The breakdown put the hold switch at 4 to 5 % of the held
       node's leakage, so the node was scaled instead
     - droop at ±400 mV at slow and fast, 85 C and at fast devices, 1.08 V,
       85 C; benches/droop_leak.sp for the breakdown
   * - V4
     - The loads sit outside the chopper, and their mismatch sets the
       chopped offset
     - Blocking for the chopped mode
     - A third chopper at the load cascodes' sources
     - Not built yet (signoff/pending, chopped_mode)
   * - V5
     - A full-scale span wraps in 25-bit registers
     - Blocking for the decimator
     - 26-bit registers, saturation to 25 bits
     - Not built yet (signoff/pending, decimator)
