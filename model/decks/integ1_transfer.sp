* ---------------------------------------------------------------------------
* integ1_transfer.sp  Gm1 transfer, DAC1 current and X1 output conductance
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
+      IT1 VDD ID1 VDD IC1 VDD IV1 VDD VCM bias

* ---------------------------------------------------------------------------
* Hold sequence, as in benches/gm1_range.sp
* ---------------------------------------------------------------------------

VBON   BIAS_ON   0  {vdd}
VFV    FAST_VB   0  pwl(0 {vdd} 4.5u {vdd} 4.501u 0)
VHOLD  HOLD      0  pwl(0 {vdd} 5u {vdd} 5.001u 0)
VPCM   PLATE_CM  0  pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
VPIN   PLATE_IN  0  pwl(0 0 6u 0 6.001u {vdd})
VRST   RESET     0  pwl(0 {vdd} 410u {vdd} 410.001u 0)
VYP    YP        0  0
VYN    YN        0  {vdd}

* ---------------------------------------------------------------------------
* Input, a triangle to +-400 mV differential through 1 kOhm
* ---------------------------------------------------------------------------

VINP   SIG_P 0     pwl(0 0.6 6u 0.6 106u 0.8 306u 0.4 406u 0.6)
VINN   SIG_N 0     pwl(0 0.6 6u 0.6 106u 0.4 306u 0.8 406u 0.6)
RINP   SIG_P INP   1k
RINN   SIG_N INN   1k

* ---------------------------------------------------------------------------
* Device under test, X1 held
* ---------------------------------------------------------------------------

XDUT   VDD 0 INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* RESET parks DAC1 during the transfer. After it, YN steers DAC1 into X1P and
* X1 steps through 0, +250 and -250 mV differential, 20 us a level.
EX1P   X1P_CM 0    VCM   0    1
VX1P   X1P   X1P_CM pwl(0 0 420u 0 430u 0.125 450u 0.125 460u -0.125 480u -0.125 490u 0)
EX1N   X1N_CM 0    VCM   0    1
VX1N   X1N   X1N_CM pwl(0 0 420u 0 430u -0.125 450u -0.125 460u 0.125 480u 0.125 490u 0)

.control
set num_threads=1
save i(vx1p) i(vx1n) v(sig_p) v(sig_n) v(vcm)
tran 0.25u 500u 6.5u 0.25u
let iout = i(vx1p) - i(vx1n)
let vin  = v(sig_p) - v(sig_n)
wrdata integ1_transfer.txt vin iout

meas tran i_mid  find iout at=419u
meas tran i_high find iout at=449u
meas tran i_low  find iout at=479u
echo "i_mid = $&i_mid"
echo "i_high = $&i_high"
echo "i_low = $&i_low"

* the bias block's VCM, for the comparator deck
meas tran vcm find v(vcm) at=419u
echo "vcm = $&vcm"
.endc

.end
