* ---------------------------------------------------------------------------
* integ2_balance.sp  integ2 balance, common mode, unit step and current
* ---------------------------------------------------------------------------

.include ../cells/integ2.spice

.param tr   = 2u
.param ck   = 500n
.param vcm  = 0.45
.param vbal = 0.12
.param vlin = 0.15

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------

VDDA   vdd_a      0          {vdd}
VDDB   vdd_b      0          {vdd}
VVCM   vcm_src    0          {vcm}
RVCM   vcm_src    vcm        10k

* ---------------------------------------------------------------------------
* Sequencer controls, 1 ns edges, release at tr
* ---------------------------------------------------------------------------

VBON   bon_s      0          pwl(0 0 {tr} 0 {tr+1n} {vdd})
VFL    fl_s       0          pwl(0 0 {tr} 0 {tr+1n} {vdd} {tr+4u} {vdd} {tr+4u+1n} 0)
VFV    fv_s       0          pwl(0 0 {tr} 0 {tr+1n} {vdd} {tr+4.5u} {vdd} {tr+4.5u+1n} 0)
VHOLD  hold_s     0          pwl(0 {vdd} {tr+5u} {vdd} {tr+5u+1n} 0)
VRST   rst_s      0          pwl(0 {vdd} {tr+6.5u} {vdd} {tr+6.5u+1n} 0)
RBON   bon_s      bias_on    500
RFL    fl_s       fast_load  500
RFV    fv_s       fast_vb    500
RHOLD  hold_s     hold       500
RRST   rst_s      reset      500

* A: YP high for the first clock after reset, then toggling every clock
VYPA   ypa_s      0          pulse({vdd} 0 {tr+7u} 1n 1n {ck-1n} {2*ck})
VYNA   yna_s      0          pulse(0 {vdd} {tr+7u} 1n 1n {ck-1n} {2*ck})
RYPA   ypa_s      yp_a       500
RYNA   yna_s      yn_a       500

* B: YP high, low for 2 us to measure DAC2
VYPB   ypb_s      0          pwl(0 {vdd} {tr+9.25u} {vdd} {tr+9.25u+1n} 0 {tr+11.25u} 0 {tr+11.25u+1n} {vdd})
VYNB   ynb_s      0          pwl(0 0 {tr+9.25u} 0 {tr+9.25u+1n} {vdd} {tr+11.25u} {vdd} {tr+11.25u+1n} 0)
RYPB   ypb_s      yp_b       500
RYNB   ynb_s      yn_b       500

* ---------------------------------------------------------------------------
* X1 drive, integ1 output impedance and C1
* ---------------------------------------------------------------------------

* A: zero differential
VX1A   x1a_s      0          {vcm}
RX1AP  x1a_s      x1p_a      100k
RX1AN  x1a_s      x1n_a      100k
CX1AP  x1p_a      0          21p
CX1AN  x1n_a      0          21p

* B: 0, +vbal, +vlin and -vlin, each held for 12 us
VX1BP  x1bp_s     0          pwl(0 {vcm} {tr+11.5u} {vcm} {tr+11.5u+1n} {vcm+vbal/2}
+                                {tr+25u} {vcm+vbal/2} {tr+25u+1n} {vcm+vlin/2}
+                                {tr+38u} {vcm+vlin/2} {tr+38u+1n} {vcm-vlin/2})
VX1BN  x1bn_s     0          pwl(0 {vcm} {tr+11.5u} {vcm} {tr+11.5u+1n} {vcm-vbal/2}
+                                {tr+25u} {vcm-vbal/2} {tr+25u+1n} {vcm-vlin/2}
+                                {tr+38u} {vcm-vlin/2} {tr+38u+1n} {vcm+vlin/2})
RX1BP  x1bp_s     x1p_b      100k
RX1BN  x1bn_s     x1n_b      100k
CX1BP  x1p_b      0          21p
CX1BN  x1n_b      0          21p

* ---------------------------------------------------------------------------
* Bias pins, sunk through 10 MOhm, on with BIAS_ON
* ---------------------------------------------------------------------------

* The 10 MOhm sits in series because the bias block's outputs are within 0.5 %
* of nominal. A shunt would add up to 7 % to ID2 and shift the balance as much.
.subckt pin_sink pin on_level inom=1u
RSINK  pin        sink       10meg
GSINK  sink       0          on_level 0 {inom}
.ends pin_sink

VON    on_lvl     0          pwl(0 0 {tr} 0 {tr+200n} 1)
VSTA   it2_a      it2_am     0
XSTA   it2_am     on_lvl     pin_sink inom=2.5u
VSDA   id2_a      id2_am     0
XSDA   id2_am     on_lvl     pin_sink inom=1u
VSCA   ic2_a      ic2_am     0
XSCA   ic2_am     on_lvl     pin_sink inom=2u
VSVA   iv2_a      iv2_am     0
XSVA   iv2_am     on_lvl     pin_sink inom=1u
VSTB   it2_b      it2_bm     0
XSTB   it2_bm     on_lvl     pin_sink inom=2.5u
VSDB   id2_b      id2_bm     0
XSDB   id2_bm     on_lvl     pin_sink inom=1u
VSCB   ic2_b      ic2_bm     0
XSCB   ic2_bm     on_lvl     pin_sink inom=2u
VSVB   iv2_b      iv2_bm     0
XSVB   iv2_bm     on_lvl     pin_sink inom=1u

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

* A: X2 free, loaded by the comparator
XA     vdd_a 0 x1p_a x1n_a x2p_a x2n_a vcm it2_a id2_a ic2_a iv2_a
+      bias_on fast_load fast_vb hold reset yp_a yn_a integ2
CCMPAP x2p_a      0          30f
CCMPAN x2n_a      0          30f

* B: X2 held at VCM, differential current read in the holding sources
XB     vdd_b 0 x1p_b x1n_b x2p_b x2n_b vcm it2_b id2_b ic2_b iv2_b
+      bias_on fast_load fast_vb hold reset yp_b yn_b integ2
RX2BP  x2p_b      x2p_f      1k
RX2BN  x2n_b      x2n_f      1k
VX2BP  x2p_f      0          {vcm}
VX2BN  x2n_f      0          {vcm}

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 2n 55u 0 10n
rusage time

* windows below assume tr = 2 us

* sleep, block current less what leaves through the pins
let ipin_a = i(vsta) + i(vsda) + i(vsca) + i(vsva)
let inet_a = -i(vdda) - ipin_a
meas tran isleep avg inet_a from=0.5u to=1.8u
let isleep_na = isleep * 1e9

* held gates against VB2 when HOLD opens
let gate_cm_a = (v(xa.gate_p) + v(xa.gate_n)) / 2
meas tran gate_at_open find gate_cm_a at=6.99u
meas tran vb2_final    find v(iv2_a) at=12u
let vb2_err_mv = (gate_at_open - vb2_final) * 1000

* X2 common mode, reset on and then running
let x2cm_a = (v(x2p_a) + v(x2n_a)) / 2
meas tran cm_reset avg x2cm_a from=8.0u to=8.4u
meas tran cm_run   avg x2cm_a from=10u  to=12u
let x2_cm_reset_err_mv = (cm_reset - 0.45) * 1000
let x2_cm_err_mv       = (cm_run - 0.45) * 1000

* unit step, slope inside the first clock after reset
let vd2_a = v(x2p_a) - v(x2n_a)
meas tran vd2_t1 find vd2_a at=8.6u
meas tran vd2_t2 find vd2_a at=8.95u
let vunit2_mv = -(vd2_t2 - vd2_t1) / 350n * 500n * 1000

* supply current while running
meas tran idd_run  avg i(vdda) from=10u to=12u
meas tran ipin_run avg ipin_a  from=10u to=12u
let idd_ua     = -idd_run * 1e6
let idd_net_ua = (-idd_run - ipin_run) * 1e6

* differential current into X2 in B
let id_b  = i(vx2bp) - i(vx2bn)
let vd1_b = v(x1p_b) - v(x1n_b)
let vg_b  = v(xb.gate_p) - v(xb.gate_n)
meas tran id_zero avg id_b  from=10.0u to=11.0u
meas tran id_low  avg id_b  from=12.0u to=13.0u
meas tran id_bal  avg id_b  from=25.5u to=26.5u
meas tran vd_bal  avg vd1_b from=25.5u to=26.5u
meas tran vg_zero avg vg_b  from=10.0u to=11.0u
meas tran vg_bal  avg vg_b  from=25.5u to=26.5u
meas tran vd_zero avg vd1_b from=10.0u to=11.0u
meas tran id_pos  avg id_b  from=38.5u to=39.5u
meas tran vd_pos  avg vd1_b from=38.5u to=39.5u
meas tran id_neg  avg id_b  from=51.5u to=52.5u
meas tran vd_neg  avg vd1_b from=51.5u to=52.5u

let id2_ua      = (id_low - id_zero) / 2 * 1e6
let gm2_us      = (id_bal - id_zero) / (vd_bal - vd_zero) * 1e6
let balance_pct = (gm2_us * 0.12 - id2_ua) / id2_ua * 100
let net_pct     = id_bal / ((id_low - id_zero) / 2) * 100
let alpha2      = (vg_bal - vg_zero) / (vd_bal - vd_zero)
let gm2_wide_us = (id_pos - id_neg) / (vd_pos - vd_neg) * 1e6
let gm2_lin_pct = (gm2_wide_us / gm2_us - 1) * 100
let offset_mv   = (id_zero + (id_low - id_zero) / 2) / (gm2_us * 1e-6) * 1000

print isleep_na vb2_err_mv x2_cm_reset_err_mv x2_cm_err_mv vunit2_mv
print idd_ua idd_net_ua id2_ua gm2_us balance_pct net_pct alpha2
print gm2_wide_us gm2_lin_pct offset_mv
.endc

.end
