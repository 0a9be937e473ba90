* ---------------------------------------------------------------------------
* droop.sp  Gate droop over 1 ms at +400, +200, 0 and -400 mV, reset on
* ---------------------------------------------------------------------------

.include ../cells/integ1.spice
.include ../cells/bias.spice

* ---------------------------------------------------------------------------
* Supplies and shared controls
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}
VCMI   VCMI  0     0.6

* VCM from the bias block with the host's reference source, shared by the
* four cells; its current outputs sink from VDD
.include iref_source.spice
XREF   VDD 0 IREF_HOST iref_source
VPIREF IREF_HOST IREF 0
VTRIM  TRIM1 0     {vdd}
VTRIM0 TRIM0 0     0
XBIAS  VDD 0 IREF BIAS_ON TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0
+      VDD VDD VDD VDD VDD VDD VDD VDD VCM bias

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
* Cell at +400 mV
* ---------------------------------------------------------------------------

IITP400  ITP400  0     5u
RITP400  ITP400  0     10meg
IIDP400  IDP400  0     4u
RIDP400  IDP400  0     10meg
IICP400  ICP400  0     2u
RICP400  ICP400  0     10meg
IIVP400  IVP400  0     1u
RIVP400  IVP400  0     10meg

VINPP400 SIGPP400 0    0.8
VINNP400 SIGNP400 0    0.4
RINPP400 SIGPP400 INPP400 1k
RINNP400 SIGNP400 INNP400 1k

XP400   VDD 0 INPP400 INNP400 VCMI X1PP400 X1NP400 VCM ITP400 IDP400 ICP400 IVP400
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* integ2 input, estimate
CX2PP400 X1PP400 0    2p
CX2NP400 X1NP400 0    2p

* ---------------------------------------------------------------------------
* Cell at +200 mV
* ---------------------------------------------------------------------------

IITP200  ITP200  0     5u
RITP200  ITP200  0     10meg
IIDP200  IDP200  0     4u
RIDP200  IDP200  0     10meg
IICP200  ICP200  0     2u
RICP200  ICP200  0     10meg
IIVP200  IVP200  0     1u
RIVP200  IVP200  0     10meg

VINPP200 SIGPP200 0    0.7
VINNP200 SIGNP200 0    0.5
RINPP200 SIGPP200 INPP200 1k
RINNP200 SIGNP200 INNP200 1k

XP200   VDD 0 INPP200 INNP200 VCMI X1PP200 X1NP200 VCM ITP200 IDP200 ICP200 IVP200
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* integ2 input, estimate
CX2PP200 X1PP200 0    2p
CX2NP200 X1NP200 0    2p

* ---------------------------------------------------------------------------
* Cell at 0 V
* ---------------------------------------------------------------------------

IITZERO  ITZERO  0     5u
RITZERO  ITZERO  0     10meg
IIDZERO  IDZERO  0     4u
RIDZERO  IDZERO  0     10meg
IICZERO  ICZERO  0     2u
RICZERO  ICZERO  0     10meg
IIVZERO  IVZERO  0     1u
RIVZERO  IVZERO  0     10meg

VINPZERO SIGPZERO 0    0.6
VINNZERO SIGNZERO 0    0.6
RINPZERO SIGPZERO INPZERO 1k
RINNZERO SIGNZERO INNZERO 1k

XZERO   VDD 0 INPZERO INNZERO VCMI X1PZERO X1NZERO VCM ITZERO IDZERO ICZERO IVZERO
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* integ2 input, estimate
CX2PZERO X1PZERO 0    2p
CX2NZERO X1NZERO 0    2p

* ---------------------------------------------------------------------------
* Cell at -400 mV
* ---------------------------------------------------------------------------

IITN400  ITN400  0     5u
RITN400  ITN400  0     10meg
IIDN400  IDN400  0     4u
RIDN400  IDN400  0     10meg
IICN400  ICN400  0     2u
RICN400  ICN400  0     10meg
IIVN400  IVN400  0     1u
RIVN400  IVN400  0     10meg

VINPN400 SIGPN400 0    0.4
VINNN400 SIGNN400 0    0.8
RINPN400 SIGPN400 INPN400 1k
RINNN400 SIGNN400 INNN400 1k

XN400   VDD 0 INPN400 INNN400 VCMI X1PN400 X1NN400 VCM ITN400 IDN400 ICN400 IVN400
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* integ2 input, estimate
CX2PN400 X1PN400 0    2p
CX2NN400 X1NN400 0    2p

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xp400.gate_p) v(xp400.gate_n) v(xp200.gate_p) v(xp200.gate_n) v(xzero.gate_p) v(xzero.gate_n) v(xn400.gate_p) v(xn400.gate_n)
tran 1u 1.01m 0 2u
rusage time

* differential held gates, sampled before the plates switch, 4 us after and 1 ms later
let gate_p400 = v(xp400.gate_p) - v(xp400.gate_n)
let gate_p200 = v(xp200.gate_p) - v(xp200.gate_n)
let gate_zero = v(xzero.gate_p) - v(xzero.gate_n)
let gate_n400 = v(xn400.gate_p) - v(xn400.gate_n)
meas tran p400_before find gate_p400 at=5.9u
meas tran p400_start  find gate_p400 at=10u
meas tran p400_end    find gate_p400 at=1.01m
meas tran p200_before find gate_p200 at=5.9u
meas tran p200_start  find gate_p200 at=10u
meas tran p200_end    find gate_p200 at=1.01m
meas tran zero_before find gate_zero at=5.9u
meas tran zero_start  find gate_zero at=10u
meas tran zero_end    find gate_zero at=1.01m
meas tran n400_before find gate_n400 at=5.9u
meas tran n400_start  find gate_n400 at=10u
meas tran n400_end    find gate_n400 at=1.01m

* attenuation from the full-scale steps of both signs
let alpha = ((p400_start - p400_before) - (n400_start - n400_before)) / 0.8
echo "alpha = $&alpha"

* each input's droop referred to the input, and the worst
let droop_p400_mv = 1e3 * abs(p400_end - p400_start) / alpha
echo "droop_p400_mv = $&droop_p400_mv"
let droop_p200_mv = 1e3 * abs(p200_end - p200_start) / alpha
echo "droop_p200_mv = $&droop_p200_mv"
let droop_zero_mv = 1e3 * abs(zero_end - zero_start) / alpha
echo "droop_zero_mv = $&droop_zero_mv"
let droop_n400_mv = 1e3 * abs(n400_end - n400_start) / alpha
echo "droop_n400_mv = $&droop_n400_mv"
let droop_mv = droop_p400_mv
if droop_p200_mv > droop_mv
  let droop_mv = droop_p200_mv
end
if droop_zero_mv > droop_mv
  let droop_mv = droop_zero_mv
end
if droop_n400_mv > droop_mv
  let droop_mv = droop_n400_mv
end
echo "droop_mv = $&droop_mv"
.endc

.end
