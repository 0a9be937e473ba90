* ---------------------------------------------------------------------------
* gm1_thd.sp  Gm1 distortion through the hold sequence
* ---------------------------------------------------------------------------

.include ../cells/integ1.spice
.include ../cells/bias.spice

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}
VCMI   VCMI  0     0.6

* bias block with the host's reference source; its unused legs sink from VDD
.include iref_source.spice
XREF   VDD 0 IREF_HOST iref_source
VPIREF IREF_HOST IREF 0
VTRIM  TRIM1 0     {vdd}
VTRIM0 TRIM0 0     0
XBIAS  VDD 0 IREF BIAS_ON TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0
+      IT1 VDD ID1 VDD IC1 VDD IV1 VDD VCM bias

* ---------------------------------------------------------------------------
* Hold sequence
* ---------------------------------------------------------------------------

* RESET stays on, so DAC1 is parked and its halves cancel.
* The controls start in their state just before cycle 0, with the bias on and
* HOLD and PLATE_CM closed, because that state has an operating point. Asleep,
* the held gates and plates float and the operating point fails.
VBON   BIAS_ON   0  {vdd}
VFV    FAST_VB   0  pwl(0 {vdd} 4.5u {vdd} 4.501u 0)
VHOLD  HOLD      0  pwl(0 {vdd} 5u {vdd} 5.001u 0)
VPCM   PLATE_CM  0  pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
VPIN   PLATE_IN  0  pwl(0 0 6u 0 6.001u {vdd})
VRST   RESET     0  {vdd}
VYP    YP        0  0
VYN    YN        0  {vdd}

* ---------------------------------------------------------------------------
* Input, 200 mVpp per side through 1 kOhm
* ---------------------------------------------------------------------------

VINP   SIG_P 0     sin(0.6 0.1 2k)
VINN   SIG_N 0     sin(0.6 -0.1 2k)
RINP   SIG_P INP   1k
RINN   SIG_N INN   1k

* ---------------------------------------------------------------------------
* Device under test, outputs held at the bias block's VCM
* ---------------------------------------------------------------------------

XDUT   VDD 0 INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

EX1P   X1P_CM 0    VCM   0    1
EX1N   X1N_CM 0    VCM   0    1
VX1P   X1P   X1P_CM 0
VX1N   X1N   X1N_CM 0

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vx1p) i(vx1n)
tran 0.25u 1.1m 0 0.25u
rusage time
let iout = i(vx1p) - i(vx1n)
wrdata gm1_thd.txt iout
.endc

.end
