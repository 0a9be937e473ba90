# Block benches at the corner crossings

## 1. Scope

Section 6 of the architecture asks for each block's short benches to be run once outside CI at the crossings that the ranges allow. This document holds those figures for the first integrator's benches and the bias block's trim bench. They come from the schematic of integ1, because benches/crossings.toml carries no layout key. The runs were made at commit b8d1d12 (b8d1d1216eeb0c454d914745c896d2bc9908d62d) with uncommitted changes in the work tree, among them cells/integ1.spice, cells/bias.spice and the gm1_range and gm1_thd decks.

Every figure in section 3 was made by one command, which runs each bench once at each crossing, two at a time.

```
make -k -j2 crossings
```

For each bench and corner the target runs the following, and leaves the run and its log in build/crossings/.

```
signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER
```

## 2. Crossings

The five crossings below combine a process corner with the opposite temperature, supply or resistor and capacitor corner.

| Corner     | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|------------|---------|---------|-----------------|--------------------------|
| ss_hot     | ss      | 1.08    | 85              | wcs                      |
| ff_cold    | ff      | 1.32    | -40             | bcs                      |
| ff_low_hot | ff      | 1.08    | 85              | bcs                      |
| ss_rc_fast | ss      | 1.08    | -40             | bcs                      |
| ff_rc_slow | ff      | 1.32    | 85              | wcs                      |

## 3. Results

The table gives the worst value that each bench printed at each crossing, beside the limit of its row in signoff/wisp.toml or signoff/wisp.limits.toml. A value in bold misses its limit.

| Figure                      | Limit      | ss_hot    | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|-----------------------------|------------|-----------|---------|------------|------------|------------|
| cmfb_stab.pm1_deg           | ≥ 60       | 75.4      | 72.3    | 72.3       | 72.9       | 74.9       |
| cmfb_stab.pm2_deg           | ≥ 60       | 80.6      | 77.6    | 78.9       | 77.8       | 80.3       |
| gm1_range.gm1_fs_err_pct    | ≤ 1.25 %   | 0.682     | 0.866   | 1.020      | 0.866      | 0.618      |
| gm1_range.x1_swing_err_pct  | ≤ 0.2 %    | **0.922** | 0.107   | **0.607**  | **0.218**  | **0.296**  |
| gm1_thd.thd_dbc             | ≤ -62 dBc  | -67.57    | -65.56  | -63.85     | -65.55     | -68.19     |
| gm1_noise.vn_uvrms          | ≤ 40 uVrms | 35.64     | 31.10   | 34.83      | 29.50      | 37.08      |
| droop.droop_mv              | ≤ 5 mV     | 0.50      | 2.26    | **5.19**   | 0.68       | 3.06       |
| trim.trim_err_pct           | ≤ 1 %      | 0.423     | 0.423   | 0.409      | 0.424      | 0.416      |

The droop row is judged at 85 C in sign-off, and its crossing figures were taken at each crossing's own temperature. gm1_range and gm1_thd reached their operating point by gmin stepping at every crossing, with no transient fallback.

## 4. Rows missed at a crossing

### 4.1 X1 swing

x1_swing misses at four of the five crossings and is worst hot at low supply. The cause is the value of VB1 that the held gates keep when HOLD opens. The load fast start (XMFLN, a ten-finger copy of VREF_N) and the common-mode preset's tail (XMPT1 on IV1) are both switched off by FAST_LOAD at cycle 6, and each kicks the VB1 reference while the VB1 fast start, which mirrors VREF_N twenty times, is still on. VB1 falls by about 22 mV at ss_hot. Once the VB1 fast start ends, only the 1 uA replica behind its 300 kOhm source resistor recharges the 40 pF of held gates, with a time constant of about 15 us, so HOLD opens at 5 us with the gates still low. The pair's sources then sit about 30 mV lower, and with X1 at 0.575 V the pair keeps only about 0.13 V across it, below the 0.15 V of section 5.2.

The table below compares scratch copies of integ1 on a shortened swing deck (build/crossings/swing/, schematic, HOLD opening at 5 us). The first row is the current cell and the second the cell at b8d1d12.

| integ1                                              | VB1 at HOLD, ss_hot (V) | Settled VB1, ss_hot (V) | x1_swing ss_hot (%) | x1_swing slow (%) |
|-----------------------------------------------------|-------------------------|-------------------------|---------------------|-------------------|
| Current                                             | 0.336                   | 0.373                   | 0.927               | 0.255             |
| At b8d1d12                                          | 0.367                   | 0.373                   | 0.619               | 0.192             |
| Current, preset output switches removed             | not measured            | not measured            | 0.919               | 0.255             |
| Current, preset tail and switches removed           | 0.351                   | 0.373                   | 0.739               | not run           |
| Current, load fast start as at b8d1d12              | not measured            | not measured            | 0.733               | 0.222             |
| Current, XMFLS and XMPT0 switched by FAST_VB        | 0.359                   | 0.373                   | 0.677               | 0.207             |

Capacitor units, wire loads and the three-finger fixed-load reference move x1_swing by less than 0.001 % at slow. The last row ends the two kicks at cycle 7 together with the VB1 fast start. It changes two gate connections in cells/integ1.spice, XMFLS from FAST_LOAD to FAST_VB and XMPT0 from FAST_LOADB to FAST_VBB, and leaves the preset's output switches and the load fast start's own switches on FAST_LOAD. The table below gives its x1_swing at the other corners on the same swing deck.

| x1_swing (%)     | typ   | slow  | fast  | ss_hot | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|------------------|-------|-------|-------|--------|---------|------------|------------|------------|
| Current          | 0.059 | 0.255 | 0.196 | 0.927  | 0.106   | 0.618      | 0.219      | 0.297      |
| Kicks at cycle 7 | 0.033 | 0.207 | 0.179 | 0.677  | 0.121   | 0.521      | 0.183      | 0.277      |

The change closes ss_rc_fast and brings slow within 0.007 % of the limit, but it does not close the hot crossings, where even the cell at b8d1d12 reads 0.62 % at ss_hot. Closing them needs VB1 settled when HOLD opens, or more pair headroom at the top of the X1 swing. The change has not been run on the wake bench, where the preset tail and the load fast-start mirror now draw current for half a clock longer.

### 4.2 Droop

Droop at ff_low_hot is 5.19 mV against 5 mV, with α 0.491 measured in the run. The same schematic reads 4.22 mV at the sign-off fast corner (ff, 1.32 V, 85 C, `signoff sim signoff/wisp.toml droop --corner fast --schematic`), so the lower supply costs about 1 mV. The sign-off row sees fast devices only at 1.32 V, so it has not judged this crossing before.

### 4.3 After the change at commit 5cd25d8

The kicks were then moved past HOLD altogether: the preset and the load fast start are switched by PLATE_CM, which opens at cycle 9, one cycle after HOLD, so nothing disturbs VB1 while the gates are captured. At commit 5cd25d8 gm1_range and droop were run once more on the schematic at the crossings (`signoff sim benches/crossings.toml BENCH --corner CORNER`), with the figures below.

| Figure (schematic)          | Limit    | ss_hot    | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|-----------------------------|----------|-----------|---------|------------|------------|------------|
| gm1_range.x1_swing_err_pct  | ≤ 0.2 %  | **0.661** | 0.123   | **0.508**  | 0.178      | **0.274**  |
| droop.droop_mv              | ≤ 5 mV   | not run   | not run | **5.17**   | not run    | not run    |

At the sign-off corners the same cell reads 0.194 to 0.202 % at slow, 0.022 to 0.030 % at typical and 0.144 to 0.177 % at fast. Three crossings still miss x1_swing and ff_low_hot still misses droop. Both stand in signoff/pending.

### 4.4 After the CMFB1 rework at commit 3b0279d

Every bench was run again at every crossing with `make -k -j1 crossings` at commit f8eacc5, whose cells are those of 3b0279d (the CMFB1 rework, the cascoded load fast start and the preset's input switch). The runs are still on integ1's schematic. The table gives the worst value of each bench.

| Figure (schematic)          | Limit      | ss_hot    | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|-----------------------------|------------|-----------|---------|------------|------------|------------|
| cmfb_stab.pm1_deg           | ≥ 60       | 80.5      | 80.2    | 77.2       | 79.4       | 81.7       |
| cmfb_stab.pm2_deg           | ≥ 60       | 80.6      | 77.6    | 78.9       | 77.8       | 80.3       |
| gm1_range.gm1_fs_err_pct    | ≤ 1.25 %   | 0.623     | 0.863   | 0.974      | 0.833      | 0.614      |
| gm1_range.x1_swing_err_pct  | ≤ 0.2 %    | **0.670** | 0.124   | **0.528**  | 0.153      | **0.322**  |
| gm1_thd.thd_dbc             | ≤ -62 dBc  | -68.19    | -65.59  | -64.27     | -65.84     | -68.24     |
| gm1_noise.vn_uvrms          | ≤ 40 uVrms | 35.97     | 30.66   | 34.75      | 29.63      | 37.78      |
| droop.droop_mv              | ≤ 5 mV     | 0.48      | 2.27    | **5.15**   | 0.68       | 3.09       |
| trim.trim_err_pct           | ≤ 1 %      | 0.423     | 0.423   | 0.409      | 0.424      | 0.416      |

The rework closes no crossing. x1_swing still misses at ss_hot, ff_low_hot and ff_rc_slow, now by more at ff_rc_slow, and droop still misses at ff_low_hot. Both stay in signoff/pending with these figures.

### 4.5 After the CMFB1 degeneration at commit c6f066e

Every bench was run again at every crossing with `make -k -j2 crossings` at commit b01efe5, whose cells are those of c6f066e (CMFB1's sense pairs degenerated by 500 kOhm a pair), again on integ1's schematic. The whole set took 77 s of wall time on two cores. The table gives the worst value of each bench.

| Figure (schematic)          | Limit      | ss_hot    | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|-----------------------------|------------|-----------|---------|------------|------------|------------|
| cmfb_stab.pm1_deg           | ≥ 60       | 87.2      | 88.8    | 85.2       | 86.8       | 89.4       |
| cmfb_stab.pm2_deg           | ≥ 60       | 80.6      | 77.6    | 78.9       | 77.8       | 80.3       |
| gm1_range.gm1_fs_err_pct    | ≤ 1.25 %   | 0.623     | 0.863   | 0.974      | 0.833      | 0.614      |
| gm1_range.x1_swing_err_pct  | ≤ 0.2 %    | **0.671** | 0.124   | **0.528**  | 0.154      | **0.322**  |
| gm1_thd.thd_dbc             | ≤ -62 dBc  | -68.19    | -65.59  | -64.27     | -65.84     | -68.24     |
| gm1_noise.vn_uvrms          | ≤ 40 uVrms | 36.31     | 30.26   | 34.59      | 29.08      | 38.14      |
| droop.droop_mv              | ≤ 5 mV     | 0.57      | 2.27    | **5.08**   | 0.68       | 3.11       |
| trim.trim_err_pct           | ≤ 1 %      | 0.423     | 0.423   | 0.409      | 0.424      | 0.416      |

Against section 4.4, the degeneration raises CMFB1's phase margin at every crossing, moves droop by less than 0.1 mV and the noise by up to 0.4 uVrms, and leaves x1_swing within 0.001 %. x1_swing still misses at ss_hot, ff_low_hot and ff_rc_slow, and droop at ff_low_hot, after the three changes of sections 4.1, 4.3 and 4.4; both stay in signoff/pending with these figures.

### 4.6 After VCM from the load replica at commit 8632e21

The bias block now sets VCM from a replica of the first integrator's load stack (cells/bias.spice), and gm1_range takes VCM, the X1 levels and every bias current from the bias block, behind the host's reference source of benches/iref_source.spice. gm1_noise and trim take the same source. These four benches were run once more at every crossing with `signoff sim benches/crossings.toml gm1_range gm1_noise trim bias_mirror --corner ss_hot,ff_cold,ff_low_hot,ss_rc_fast,ff_rc_slow -j 2` at commit 8632e21, on integ1's schematic. cmfb_stab, gm1_thd and droop hold no bias block and were not run again. The table gives the worst value of each bench.

| Figure (schematic)          | Limit      | ss_hot    | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|-----------------------------|------------|-----------|---------|------------|------------|------------|
| bias_mirror.vcm_v (V)       |            | 0.502     | 0.390   | 0.475      | 0.364      | 0.534      |
| gm1_range.gm1_fs_err_pct    | ≤ 1.25 %   | 0.699     | 0.912   | 0.937      | 0.849      | 0.621      |
| gm1_range.x1_swing_err_pct  | ≤ 0.2 %    | **1.072** | 0.145   | **0.486**  | 0.103      | 0.052      |
| gm1_noise.vn_uvrms          | ≤ 40 uVrms | 39.31     | 32.46   | 37.05      | 31.51      | **40.86**  |
| trim.trim_err_pct           | ≤ 1 %      | 0.423     | 0.423   | 0.409      | 0.424      | 0.415      |

x1_swing is now met at ff_rc_slow, where it read 0.322 %, and still misses at ss_hot and ff_low_hot. At those two crossings no common mode serves. A scratch copy of the earlier deck, with ideal bias currents and an ideal VCM swept from 0.30 to 0.525 V in 25 mV steps (X1 levels moved with it), read at best 0.671 % at ss_hot and 0.528 % at ff_low_hot, both at 0.45 V, because at 1.08 V and 85 C the load cascodes leave saturation near the low peak while the pair leaves it near the high peak. The replica's resistor was tried at 300, 330 and 360 um in scratch runs. At 300 um VCM at ss_hot is 19 mV lower and x1_swing reads 0.722 % there, while the fast corner's figure doubles to 0.104 %, so the replica keeps 340 um. ss_hot reads more than before because VCM there is 50 mV higher than the fixed 0.45 V of the earlier deck.

gm1_noise rises by 1 to 3 uVrms against section 4.5 because the host's pMOS mirror adds its own noise, 12 to 15 % of the noise power at the crossings. The block's own ID1 noise, read behind a noiseless reference (bias_mirror.id1_own_noise_uv), is 14.84, 15.19 and 14.25 uV at typical, slow and fast against 14.84, 15.19 and 14.24 uV for the block of commit 66ef913. With the host's noise included, ff_rc_slow now misses 40 uVrms.

### 4.7 After the larger held node and the shielded layout, at commit 9d15e95

Every bench, bias_mirror now among them, was run again at every crossing with `make -k -j2 crossings` on the cells of commit 9d15e95: the held node 3.4 times larger with 0.39 pF neutralising caps, the VB1 fast start on a reference of its own, CMFB1 at 200 kOhm a pair, VCM from the load replica, and every first-integrator deck on the bias block's VCM behind the host's reference source. The runs are on integ1's schematic, because benches/crossings.toml carries no layout key. The table gives the worst value of each bench.

| Figure (schematic)          | Limit      | ss_hot    | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|-----------------------------|------------|-----------|---------|------------|------------|------------|
| bias_mirror.vcm_v (V)       |            | 0.502     | 0.390   | 0.475      | 0.364      | 0.534      |
| cmfb_stab.pm1_deg           | ≥ 60       | 83.9      | 85.1    | 80.7       | 82.6       | 84.7       |
| cmfb_stab.pm2_deg           | ≥ 60       | 80.3      | 77.9    | 79.0       | 78.2       | 80.5       |
| gm1_range.gm1_fs_err_pct    | ≤ 1.25 %   | 0.705     | 0.892   | 0.946      | 0.842      | 0.610      |
| gm1_range.x1_swing_err_pct  | ≤ 0.2 %    | **1.155** | 0.190   | **0.438**  | 0.052      | 0.032      |
| gm1_thd.thd_dbc             | ≤ -62 dBc  | -67.46    | -65.36  | -64.60     | -65.76     | -68.35     |
| gm1_noise.vn_uvrms          | ≤ 40 uVrms | 39.18     | 30.72   | 33.33      | 31.38      | 38.58      |
| droop.droop_mv              | ≤ 5 mV     | 0.37      | 1.32    | 3.02       | 0.33       | 2.12       |
| trim.trim_err_pct           | ≤ 1 %      | 0.423     | 0.423   | 0.409      | 0.424      | 0.415      |

The larger held node closes droop at ff_low_hot (3.02 mV against 5.08 mV in section 4.5), and gm1_noise at ff_rc_slow is met again (38.58 uVrms), because the larger node lowers the tunnelling shot noise. The lower degeneration costs CMFB1 4 to 5 degrees of phase margin against the same cells at 500 kOhm. x1_swing still misses at ss_hot and ff_low_hot. VCM from the load replica is the fourth approach to these two crossings, after the VB1 kicks ended at cycle 7 (section 4.1), the kicks moved past HOLD (section 4.3) and the CMFB1 rework (section 4.4), and section 4.6 shows that no common mode serves there: at 1.08 V and 85 C the load cascodes leave saturation near the low peak while the pair leaves it near the high peak. What is left is more headroom in the first integrator's stack, which is a redesign of the pair and loads; the row stays in signoff/pending with these figures.

### 4.8 gm1_noise with X1 at VCM and DAC1 at 800 um2, at commit 74a3810

gm1_noise now holds X1 at the bias block's VCM, where CMFB1 holds it, and the held gates at VB1, and DAC1's two devices are 800 um2 (doc/failures.md, first integrator, 27). The bench was run at every crossing of supply and temperature with typical, slow and fast devices, each with its own resistors and capacitors, on the extracted integ1 with `make -j6 noise_crossings`, and at the five crossings above on integ1's schematic with `signoff sim benches/crossings.toml gm1_noise --corner CORNER`. gm1_range was run again at ss_hot and ff_low_hot. The other benches were not run again on these cells. The first table gives gm1_noise in uVrms on the extracted integ1 against the limit of 40 uVrms.

| Devices | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, -40 C | 1.32 V, 85 C |
|---------|---------------|--------------|---------------|--------------|
| typical | 32.37         | 36.10        | 32.38         | 36.11        |
| slow    | 35.18         | 38.91        | 35.20         | 38.95        |
| fast    | 29.68         | 33.40        | 29.70         | 33.46        |

The second table gives the crossings of section 2 on the schematic.

| Figure (schematic)          | Limit      | ss_hot    | ff_cold | ff_low_hot | ss_rc_fast | ff_rc_slow |
|-----------------------------|------------|-----------|---------|------------|------------|------------|
| gm1_noise.vn_uvrms          | ≤ 40 uVrms | 38.57     | 29.44   | 33.11      | 29.86      | 38.19      |
| gm1_range.x1_swing_err_pct  | ≤ 0.2 %    | **1.150** | not run | **0.434**  | not run    | not run    |

Temperature sets most of the spread, and the supply moves the figure by under 0.1 uVrms. On the bench of section 4.7 with X1 at 0.45 V, slow devices at 1.32 V and 85 C read 39.54 uVrms before the change (extracted). x1_swing at ss_hot and ff_low_hot reads 1.155 and 0.438 % on the cells of section 4.7 and 1.150 and 0.434 % on these, and stays in signoff/pending.

