* ---------------------------------------------------------------------------
* gm1_range.sp  Gm1 transfer to full scale and X1 swing error
* ---------------------------------------------------------------------------
.include ../cells/integ1.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------
* Hold sequence
* ----------------------------------------------------------------------------

* RESET stays on, so DAC1 is parked and its halves cancel.
* The controls start in their state just before cycle 0, with the bias on and
* HOLD and PLATE_CM closed, because that state has an operating point. Asleep,
* the held gates and plates float and the operating point fails.
VBON   BIAS_ON   0  {vdd}
VFV    FAST_VB   0  pwl(0 {vdd} 4.5u {vdd} 4.501u 0)
VHOLD  HOLD      0  pwl(0 {vdd} 5u {vdd} 5.001u 0)
VPCM   PLATE_CM  0  pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
VPIN   PLATE_IN  0  pwl(0 0 6u 0 6.001u {vdd})
VRST   RESET     0  pwl(0 {vdd} 410u {vdd} 410.001u 0)
VYP    YP        0  0
VYN    YN        0  {vdd}

* ----------------------------------------------------------------------------
* Input, a triangle to +-400 mV differential through 1 kOhm
* ----------------------------------------------------------------------------

VINP   SIG_P 0     pwl(0 0.6 6u 0.6 106u 0.8 306u 0.4 406u 0.6)
VINN   SIG_N 0     pwl(0 0.6 6u 0.6 106u 0.4 306u 0.8 406u 0.6)
RINP   SIG_P INP   1k
RINN   SIG_N INN   1k

* ----------------------------------------------------------------------------
* Device under test, outputs held at the bias block's VCM
* ----------------------------------------------------------------------------

XDUT   VDD 0 INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* X1 held at VCM, then swung +-250 mV differential with the input at zero and
* RESET released, so that the reset switch is open and DAC1 sits on one side
* Each level is held 20 us before it is sampled, because C1's charging
* current on a ramp reads as several % of ID1.
EX1P   X1P_CM 0    VCM   0    1
EX1N   X1N_CM 0    VCM   0    1
VX1P   X1P   X1P_CM pwl(0 0 420u 0 430u 0.125 450u 0.125 460u -0.125 480u -0.125 490u 0)
VX1N   X1N   X1N_CM pwl(0 0 420u 0 430u -0.125 450u -0.125 460u 0.125 480u 0.125 490u 0)

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vx1p) i(vx1n) v(sig_p) v(sig_n) v(vcm)
* Nothing is kept before 6.5 us, one clock after PLATE_IN closes, so that the
* transfer fit sees no sample from the hold sequence.
tran 0.25u 500u 6.5u 0.25u
rusage time
let iout = i(vx1p) - i(vx1n)
let vin  = v(sig_p) - v(sig_n)
wrdata gm1_range.txt vin iout

* X1 swing error, as a share of ID1
meas tran i_mid  find iout at=419u
meas tran i_high find iout at=449u
meas tran i_low  find iout at=479u
let swing_high = abs(i_high - i_mid) / 4u * 100
let swing_low  = abs(i_low - i_mid) / 4u * 100
echo "x1_swing_err_pct = $&swing_high"
echo "x1_swing_err_pct = $&swing_low"

* common mode that the bias block gave X1
meas tran vcm_v find v(vcm) at=419u
echo "vcm_v = $&vcm_v"
.endc

.end
