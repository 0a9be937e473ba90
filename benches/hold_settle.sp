* ---------------------------------------------------------------------------
* hold_settle.sp  Held gates against VB1 when HOLD opens, from sleep
* ---------------------------------------------------------------------------

.include ../cells/integ1.spice
.include ../cells/bias.spice

* ---------------------------------------------------------------------------
* Supplies and bias block
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}
VCMI   VCMI  0     0.6

.include iref_source.spice
XREF   VDD 0 IREF_HOST iref_source
VPIREF IREF_HOST IREF 0
VTRIM  TRIM1 0     {vdd}
VTRIM0 TRIM0 0     0
XBIAS  VDD 0 IREF BIAS_ON TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0
+      IT1 VDD ID1 VDD IC1 VDD IV1 VDD VCM bias

* ---------------------------------------------------------------------------
* Release at 0, controls on their cycles
* ---------------------------------------------------------------------------

* Asleep, HOLD and PLATE_CM are closed, so the held gates start wherever the
* sleeping VB1 line leaves them. Cycle 0 comes up to one clock earlier after
* release with EN's phase, which lead moves the controls by.
.param lead = 0
VBON   BIAS_ON   0  pwl(0 0 1n {vdd})
VFV    FAST_VB   0  pwl(0 0 1n {vdd} {4.5u - lead} {vdd} {4.501u - lead} 0)
VHOLD  HOLD      0  pwl(0 {vdd} {5u - lead} {vdd} {5.001u - lead} 0)
VPCM   PLATE_CM  0  pwl(0 {vdd} {5.5u - lead} {vdd} {5.501u - lead} 0)
VPIN   PLATE_IN  0  pwl(0 0 {6u - lead} 0 {6.001u - lead} {vdd})
VRST   RESET     0  {vdd}
VYP    YP        0  0
VYN    YN        0  {vdd}

RINP   VCMI  INP   1k
RINN   VCMI  INN   1k

XDUT   VDD 0 INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

CX2P   X1P   0     2p
CX2N   X1N   0     2p

* The sleeping nodes that only leakage sets need a shunt for the operating
* point, as in gm1_offset.
.options method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(xdut.gate_p) v(xdut.gate_n) v(xdut.vb1) v(hold) v(x1p) v(x1n) v(vcm)
tran 10n 40u 0 50n

* held gates when HOLD opens, against the settled VB1
meas tran t_open when v(hold)=0.5 fall=1
let t_hold = t_open - 10n
meas tran gate_p_hold find v(xdut.gate_p) at=$&t_hold
meas tran gate_n_hold find v(xdut.gate_n) at=$&t_hold
meas tran vb1_hold    find v(xdut.vb1) at=$&t_hold
meas tran vb1_final   find v(xdut.vb1) at=40u
meas tran gate_p_zero find v(xdut.gate_p) at=0
let err_p_mv = 1e3 * (gate_p_hold - vb1_final)
let err_n_mv = 1e3 * (gate_n_hold - vb1_final)
let vb1_err_mv = 1e3 * (vb1_hold - vb1_final)
echo "gate_p_zero = $&gate_p_zero"
echo "err_p_mv = $&err_p_mv"
echo "err_n_mv = $&err_n_mv"
echo "vb1_err_mv = $&vb1_err_mv"

* X1's common mode 10 us after release against its final value, reset on
let x1cm = (v(x1p) + v(x1n)) / 2 - v(vcm)
meas tran cm10 find x1cm at=10u
meas tran cm40 find x1cm at=40u
let cm_err_mv = 1e3 * (cm10 - cm40)
echo "cm_err_mv = $&cm_err_mv"
.endc

.end
