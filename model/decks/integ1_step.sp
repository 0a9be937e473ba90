* ---------------------------------------------------------------------------
* integ1_step.sp  X1 unit step with integ2's input as load
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and the bias block at trim code 4
* ---------------------------------------------------------------------------

* The bias block rather than ideal sinks feeds the pins, because ID1 and ID2
* are finger ratios of IREF while Gm1 and Gm2 follow the resistors, and their
* ratio sets the bitstream mean at every corner.
VDD    VDD   0     {vdd}
VCMI   VCMI  0     0.6
.include $ROOT/benches/iref_source.spice
XREF   VDD   0     IREF_HOST iref_source
VPIREF IREF_HOST IREF 0
VTRIM1 TRIM1 0     {vdd}
VTRIM0 TRIM0 0     0
XBIAS  VDD 0 IREF BIAS_ON TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0
+      IT1 IT2 ID1 ID2 IC1 IC2 IV1 IV2 VCM bias

* ---------------------------------------------------------------------------
* Hold sequence, then DAC1 toggling every clock from 8 us
* ---------------------------------------------------------------------------

VBON   BIAS_ON   0  {vdd}
VFL    FAST_LOAD 0  pwl(0 {vdd} 4u {vdd} 4.001u 0)
VFV    FAST_VB   0  pwl(0 {vdd} 4.5u {vdd} 4.501u 0)
VHOLD  HOLD      0  pwl(0 {vdd} 5u {vdd} 5.001u 0)
VPCM   PLATE_CM  0  pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
VPIN   PLATE_IN  0  pwl(0 0 6u 0 6.001u {vdd})
VRST   RESET     0  pwl(0 {vdd} 8u {vdd} 8.001u 0)
VYP    YP        0  pulse({vdd} 0 8u 1n 1n 499n 1u)
VYN    YN        0  pulse(0 {vdd} 8u 1n 1n 499n 1u)
VHI    HIGH      0  {vdd}

* ---------------------------------------------------------------------------
* Device under test, X1 free, input at zero
* ---------------------------------------------------------------------------

RINP   VCMI  INP   1k
RINN   VCMI  INN   1k

XDUT   VDD 0 INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* integ2 as X1's load, X2 held and DAC2 parked
XLOAD  VDD 0 X1P X1N X2P X2N VCM IT2 ID2 IC2 IV2
+      BIAS_ON FAST_LOAD FAST_VB HOLD HIGH 0 0 integ2
EX2P   X2P_CM 0    VCM   0    1
VX2P   X2P   X2P_CM 0
EX2N   X2N_CM 0    VCM   0    1
VX2N   X2N   X2N_CM 0
CWX1P  X1P   0     20f
CWX1N  X1N   0     20f

.control
set num_threads=1
save v(x1p) v(x1n)
tran 2n 30u 18u 10n
let vx1 = v(x1p) - v(x1n)
wrdata integ1_step.txt vx1
.endc

.end
