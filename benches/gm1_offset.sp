* ---------------------------------------------------------------------------
* gm1_offset.sp  Gm1 input-referred offset at 0 V input
* ---------------------------------------------------------------------------

.include ../cells/integ1.spice
.include ../cells/bias.spice

.param dv = 0.02
.csparam dv = {dv}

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
* Hold sequence, then DAC1 parked, steered each way and the Gm1 steps
* ---------------------------------------------------------------------------

VBON   BIAS_ON   0  pwl(0 0 1n {vdd})
VFV    FAST_VB   0  pwl(0 0 1n {vdd} 4.5u {vdd} 4.501u 0)
VHOLD  HOLD      0  pwl(0 0 1n {vdd} 5u {vdd} 5.001u 0)
VPCM   PLATE_CM  0  pwl(0 0 1n {vdd} 5.5u {vdd} 5.501u 0)
VPIN   PLATE_IN  0  pwl(0 0 6u 0 6.001u {vdd})
VRST   RESET     0  pwl(0 {vdd} 9u {vdd} 9.001u 0)
VYP    YP        0  pwl(0 {vdd} 12u {vdd} 12.001u 0)
VYN    YN        0  pwl(0 0 12u 0 12.001u {vdd})

* ---------------------------------------------------------------------------
* Input at VCMI, then +dv and -dv differential, through 1 kOhm
* ---------------------------------------------------------------------------

VINP   SIG_P 0     pwl(0 0.6 15u 0.6 15.01u {0.6 + dv/2} 18u {0.6 + dv/2} 18.01u {0.6 - dv/2})
VINN   SIG_N 0     pwl(0 0.6 15u 0.6 15.01u {0.6 - dv/2} 18u {0.6 - dv/2} 18.01u {0.6 + dv/2})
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

* A 10 GOhm shunt on every node lets the sleep operating point converge in
* every mismatch sample; it moves the offset by less than 0.01 mV.
.options method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save i(vx1p) i(vx1n)
tran 10n 21u 0 50n
rusage time
let iout = i(vx1p) - i(vx1n)

* output current in each window
meas tran i_parked avg iout from=8u  to=9u
meas tran i_yp     avg iout from=11u to=12u
meas tran i_yn     avg iout from=14u to=15u
meas tran i_pos    avg iout from=17u to=18u
meas tran i_neg    avg iout from=20u to=21u

* With DAC1 steered all one way and then the other, the mean of the two
* windows holds no DAC current, where the parked split adds the steering
* switches' own mismatch, which the running loop never sees.
let gm1 = (i_pos - i_neg) / (2 * dv)
let offset = ((i_yp + i_yn) / 2) / gm1
let parked = i_parked / gm1
let gm1_us = 1e6 * gm1
let offset_signed_mv = 1e3 * offset
let offset_mv = abs(offset_signed_mv)
let parked_mv = 1e3 * parked
let id1_ua = 1e6 * abs(i_yp - i_yn) / 2
echo "gm1_us = $&gm1_us"
echo "id1_ua = $&id1_ua"
echo "parked_mv = $&parked_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
.endc

.end
