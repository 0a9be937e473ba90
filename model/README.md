# Behavioural model

The model runs the modulator's loop clock by clock in Python. Within each 500 ns clock the two integrators' state equations are integrated in continuous time by fourth-order Runge-Kutta steps, and the comparator decides on the sign of X2 at each rising edge. Every block value comes from block simulations at the same corner, so the model follows the transistor circuit's corners without any fit to whole-macro runs.

## 1. Equations

The states are the differential voltages X1 and X2, and y is the DAC drive, +1 while YP is high:

```
C1 dX1/dt = Gm1(vin + vn) - ID1 y - g1 X1
C2 dX2/dt = Gm2(X1)       - ID2 y - g2 X2
y(n)      = sign(X2(nT) - Vos), applied from nT + td to (n + 1)T + td
```

Gm1 and Gm2 are fifth-order polynomials of the measured transfers, offset current included. Beyond its fitted span a transfer is held at its end value, and X1 and X2 are limited to ±VDD, so that a loop that runs away stays finite. The noise vn is drawn once a clock from a fixed seed, with the density of the gm1_noise figure spread evenly over 100 Hz to 8 kHz.

With ideal blocks (`parameters.ideal()`), k1 = k2 = 1/T, a1 = 1 and a2 = 1.5, and the noise transfer function is (1 - z^-1)^2.

## 2. Parameters

`model/extract.py` runs the decks below at one corner and writes one JSON file, in which every parameter has its value, unit and the simulation that made it. Run outside signoff, it writes the corner's header from signoff/wisp.limits.toml and takes the schematic cells. As a command bench it takes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. The bias block at trim code 4 feeds every deck, because ID1 and ID2 are finger ratios of IREF while Gm1 and Gm2 follow the resistors.

The parameters come from these simulations.

| Parameter | Unit | Simulation | Measurement |
|---|---|---|---|
| gm1_coefficients | A/V^k | decks/integ1_transfer.sp | triangle to ±400 mV, X1 held, RESET on |
| id1, g1 | A, S | decks/integ1_transfer.sp | DAC1 on one side, X1 at 0 and ±250 mV |
| c1 | F | decks/integ1_step.sp | DAC1 toggled every clock, X1 free, integ2 as load |
| gm2_coefficients | A/V^k | decks/integ2_transfer.sp | X1 triangle to ±300 mV, X2 held |
| id2, g2 | A, S | decks/integ2_transfer.sp | DAC2 each way, X2 at 0 and ±200 mV |
| c2 | F | decks/integ2_step.sp | DAC2 toggled every clock, X2 free |
| comparator_offset | V | decks/comparator.sp | X2 ramped over ±4 mV at 40 uV a clock, both ways |
| comparator_delay | s | decks/comparator.sp | rising CLK to YP and YN at VDD/2, X2 at ±50 mV |
| vn_rms | V | benches/gm1_noise.sp | .noise, 100 Hz to 8 kHz |

One extraction takes about 2 minutes on two cores at typical.

## 3. The model bench

In sign-off, the model bench (model/bench.py, a command of signoff/wisp.toml) runs at each corner. It extracts the parameters as above through signoff's header and netlist, which carry the extracted integ1, and runs the model for 2^16 clocks at -6 dBFS and 2 kHz, printing sndr_db and the largest states in units of each integrator's step (x1_max_units, x2_max_units). Beside the block decks it runs the whole macro from release, its switched logic event-driven, at -200, 0 and +200 mV DC (benches/mod_dc.sp with its input set, one single-thread ngspice run each). The model runs the same three inputs, and both means are state-corrected over the same window: 64 clocks from the first clock after VALID, which is VALID_ON - RESET_RELEASE = 32 clocks after the integrators are released (rtl/seq_switched.sv). mean_err_max is the worst |model - transistors| of the three. Nothing in the model is fitted to these runs.

## 4. Use

The commands are listed below. A run of 2^16 clocks takes about 1.5 s of CPU.

| Command | What it does |
|---|---|
| `make model` | Extracts the typical parameters if they are missing or out of date, then prints sndr_db and the largest states for a -6 dBFS 2 kHz sine |
| `make model ARGS='--dc 0.2 --corner fast'` | The same at fast, with a +200 mV DC run whose state-corrected mean is printed as mean |
| `make model ARGS='--sine -3'` | The sine at -3 dBFS |
| `python3 model/extract.py --corner slow` | Parameters alone, into build/model/extract_slow/params.json |

The bitstreams are written to build/model/ as one +1 or -1 a line. The SNDR is taken over 0 to 8 kHz with a seven-term Blackman-Harris window, because 2 kHz is not coherent with 2^16 clocks.
