* ---------------------------------------------------------------------------
* integ2_transfer.sp  Gm2 transfer, DAC2 current and X2 output conductance
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and the bias block at trim code 4
* ---------------------------------------------------------------------------

* The bias block rather than ideal sinks feeds the pins, because ID1 and ID2
* are finger ratios of IREF while Gm1 and Gm2 follow the resistors, and their
* ratio sets the bitstream mean at every corner.
VDD    VDD   0     {vdd}
.include $ROOT/benches/iref_source.spice
XREF   VDD   0     IREF_HOST iref_source
VPIREF IREF_HOST IREF 0
VTRIM1 TRIM1 0     {vdd}
VTRIM0 TRIM0 0     0
XBIAS  VDD 0 IREF BIAS_ON TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0
+      VDD IT2 VDD ID2 VDD IC2 VDD IV2 VCM bias

* ---------------------------------------------------------------------------
* Hold sequence from the state before release, then DAC2 each way
* ---------------------------------------------------------------------------

VBON   BIAS_ON   0  {vdd}
VFL    FAST_LOAD 0  pwl(0 {vdd} 6u {vdd} 6.001u 0)
VFV    FAST_VB   0  pwl(0 {vdd} 6.5u {vdd} 6.501u 0)
VHOLD  HOLD      0  pwl(0 {vdd} 7u {vdd} 7.001u 0)
VRST   RESET     0  pwl(0 {vdd} 8.5u {vdd} 8.501u 0)
VYP    YP        0  pwl(0 {vdd} 20u {vdd} 20.001u 0)
VYN    YN        0  pwl(0 0 20u 0 20.001u {vdd})

* ---------------------------------------------------------------------------
* X1 drive and X2 hold
* ---------------------------------------------------------------------------

* X1 triangle to +-300 mV differential from 30 us to 230 us, then X2 steps
* through +200 and -200 mV differential with X1 at zero, 10 us a level.
EX1P   X1P_CM 0    VCM   0    1
VX1P   X1P   X1P_CM pwl(0 0 30u 0 80u 0.15 180u -0.15 230u 0)
EX1N   X1N_CM 0    VCM   0    1
VX1N   X1N   X1N_CM pwl(0 0 30u 0 80u -0.15 180u 0.15 230u 0)

XDUT   VDD 0 X1P X1N X2P X2N VCM IT2 ID2 IC2 IV2
+      BIAS_ON FAST_LOAD FAST_VB HOLD RESET YP YN integ2

EX2P   X2P_CM 0    VCM   0    1
VX2P   X2P   X2P_CM pwl(0 0 240u 0 242u 0.1 250u 0.1 252u -0.1 260u -0.1 262u 0)
EX2N   X2N_CM 0    VCM   0    1
VX2N   X2N   X2N_CM pwl(0 0 240u 0 242u -0.1 250u -0.1 252u 0.1 260u 0.1 262u 0)

.control
set num_threads=1
save i(vx2p) i(vx2n) v(x1p) v(x1n)
tran 0.25u 270u 0 0.25u
let iout = i(vx2p) - i(vx2n)
let vx1  = v(x1p) - v(x1n)
meas tran i_yp    avg iout from=18u to=20u
meas tran i_yn    avg iout from=28u to=30u
meas tran i_high  avg iout from=248u to=250u
meas tran i_low   avg iout from=258u to=260u
echo "i_yp = $&i_yp"
echo "i_yn = $&i_yn"
echo "i_high = $&i_high"
echo "i_low = $&i_low"
wrdata integ2_transfer.txt vx1 iout
.endc

.end
