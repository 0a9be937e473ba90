* ---------------------------------------------------------------------------
* droop.sp  Gate droop at +200 mV and 0 V, reset on
* ---------------------------------------------------------------------------

.include ../cells/integ1.spice

* ---------------------------------------------------------------------------
* Supplies and shared controls
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}
VCMI   VCMI  0     0.6
VCM    VCM   0     0.45

VBON   BIAS_ON   0  pwl(0 0 1n {vdd})
VFV    FAST_VB   0  pwl(0 0 1n {vdd} 4.5u {vdd} 4.501u 0)
VHOLD  HOLD      0  pwl(0 0 1n {vdd} 5u {vdd} 5.001u 0)
VPCM   PLATE_CM  0  pwl(0 0 1n {vdd} 5.5u {vdd} 5.501u 0)
VPIN   PLATE_IN  0  pwl(0 0 6u 0 6.001u {vdd})
VRST   RESET     0  {vdd}
VYP    YP        0  0
VYN    YN        0  {vdd}

* ---------------------------------------------------------------------------
* Cell at +200 mV
* ---------------------------------------------------------------------------

IITA   ITA   0     5u
RITA   ITA   0     10meg
IIDA   IDA   0     4u
RIDA   IDA   0     10meg
IICA   ICA   0     2u
RICA   ICA   0     10meg
IIVA   IVA   0     1u
RIVA   IVA   0     10meg

VINA   SIGA  0     0.7
RINPA  SIGA  INPA  1k
RINNA  SIGB  INNA  1k
VINB   SIGB  0     0.5

XA     VDD 0 INPA INNA VCMI X1PA X1NA VCM ITA IDA ICA IVA
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* integ2 input, estimate
CX2PA  X1PA  0     2p
CX2NA  X1NA  0     2p

* ---------------------------------------------------------------------------
* Cell at 0 V
* ---------------------------------------------------------------------------

IITB   ITB   0     5u
RITB   ITB   0     10meg
IIDB   IDB   0     4u
RIDB   IDB   0     10meg
IICB   ICB   0     2u
RICB   ICB   0     10meg
IIVB   IVB   0     1u
RIVB   IVB   0     10meg

RINPB  VCMI  INPB  1k
RINNB  VCMI  INNB  1k

XB     VDD 0 INPB INNB VCMI X1PB X1NB VCM ITB IDB ICB IVB
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

CX2PB  X1PB  0     2p
CX2NB  X1NB  0     2p

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xa.gate_p) v(xa.gate_n) v(xb.gate_p) v(xb.gate_n)
tran 1u 1.01m 0 2u

let gate_a = v(xa.gate_p) - v(xa.gate_n)
let gate_b = v(xb.gate_p) - v(xb.gate_n)

* attenuation from the step as the plates reach the inputs
meas tran gate_before find gate_a at=5.9u
meas tran gate_a0     find gate_a at=10u
meas tran gate_a1     find gate_a at=1.01m
meas tran gate_b0     find gate_b at=10u
meas tran gate_b1     find gate_b at=1.01m
let alpha = (gate_a0 - gate_before) / 0.2

* worst of both inputs
let droop = abs(gate_a1 - gate_a0)
if abs(gate_b1 - gate_b0) > droop
  let droop = abs(gate_b1 - gate_b0)
end
let droop_mv = 1e3 * droop / alpha
echo "alpha = $&alpha"
echo "droop_mv = $&droop_mv"
.endc

.end
