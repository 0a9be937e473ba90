* ---------------------------------------------------------------------------
* integ2_step.sp  X2 unit step with the comparator's input as load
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
* Hold sequence from the state before release, then DAC2 toggling from 8.5 us
* ---------------------------------------------------------------------------

VBON   BIAS_ON   0  {vdd}
VFL    FAST_LOAD 0  pwl(0 {vdd} 6u {vdd} 6.001u 0)
VFV    FAST_VB   0  pwl(0 {vdd} 6.5u {vdd} 6.501u 0)
VHOLD  HOLD      0  pwl(0 {vdd} 7u {vdd} 7.001u 0)
VRST   RESET     0  pwl(0 {vdd} 8.5u {vdd} 8.501u 0)
VYP    YP        0  pulse({vdd} 0 8.5u 1n 1n 499n 1u)
VYN    YN        0  pulse(0 {vdd} 8.5u 1n 1n 499n 1u)

* ---------------------------------------------------------------------------
* Device under test, X1 at zero through integ1's output impedance, X2 free
* ---------------------------------------------------------------------------

EX1    X1S_CM 0    VCM   0    1
VX1    X1S   X1S_CM 0
RX1P   X1S   X1P   100k
RX1N   X1S   X1N   100k
CX1P   X1P   0     23p
CX1N   X1N   0     23p

XDUT   VDD 0 X1P X1N X2P X2N VCM IT2 ID2 IC2 IV2
+      BIAS_ON FAST_LOAD FAST_VB HOLD RESET YP YN integ2
CCMPP  X2P   0     30f
CCMPN  X2N   0     30f

.control
set num_threads=1
save v(x2p) v(x2n)
tran 2n 30u 18u 10n
let vx2 = v(x2p) - v(x2n)
wrdata integ2_step.txt vx2
.endc

.end
