* ---------------------------------------------------------------------------
* bias_mirror.sp  Bias mirror compliance, noise, VCM, sleep and wake
* ---------------------------------------------------------------------------

.include ../cells/bias.spice
.include iref_source.spice

* Sparse, because KLU gives wrong .noise results
.options method=gear reltol=1e-4 klu=0

* ---------------------------------------------------------------------------
* Supplies and logic levels
* ---------------------------------------------------------------------------
* Each copy of the block, the loads and the host's sources have their own
* supply, so that the block's own VDD current can be read apart.
VDDWAKE   vdd_wake     0 {vdd}
VDDSWEEP  vdd_sweep    0 {vdd}
VLOAD     vload        0 {vdd}
VREFSUP   vref_supply  0 {vdd}
VHI       hi           0 {vdd}
VON       bias_on      0 PWL(0 0 5u 0 5.001u {vdd})

* ---------------------------------------------------------------------------
* Host reference sources, each read by a 0 V probe at the pin
* ---------------------------------------------------------------------------
XREFWAKE  vref_supply  0 host_wake   iref_source
VPINWAKE  host_wake    iref_wake   0
XREFSWEEP vref_supply  0 host_sweep  iref_source
VPINSWEEP host_sweep   iref_sweep  0

* A third source on a swept output finds the host's own compliance.
VHOSTTOP  host_top     0           {vdd}
VHOSTDROP host_top     host_test   0
XREFTEST  vref_supply  0 host_out    iref_source
VPINTEST  host_out     host_test   0

* ---------------------------------------------------------------------------
* Wake copy, asleep until 5 us, pMOS diode loads, code 4
* ---------------------------------------------------------------------------
XWAKE vdd_wake 0 iref_wake bias_on hi 0 0 hi 0 0 hi 0 0 hi 0 0
+ wake_it1 wake_it2 wake_id1 wake_id2 wake_ic1 wake_ic2 wake_iv1 wake_iv2 vcm_wake bias

VS_IT1    load_it1     wake_it1    0
VS_IT2    load_it2     wake_it2    0
VS_ID1    load_id1     wake_id1    0
VS_ID2    load_id2     wake_id2    0
VS_IC1    load_ic1     wake_ic1    0
VS_IC2    load_ic2     wake_ic2    0
VS_IV1    load_iv1     wake_iv1    0
VS_IV2    load_iv2     wake_iv2    0
XML_IT1   load_it1     load_it1    vload vload sg13_lv_pmos w=4u l=2u ng=1
XML_IT2   load_it2     load_it2    vload vload sg13_lv_pmos w=4u l=2u ng=1
XML_ID1   load_id1     load_id1    vload vload sg13_lv_pmos w=4u l=2u ng=1
XML_ID2   load_id2     load_id2    vload vload sg13_lv_pmos w=4u l=2u ng=1
XML_IC1   load_ic1     load_ic1    vload vload sg13_lv_pmos w=4u l=2u ng=1
XML_IC2   load_ic2     load_ic2    vload vload sg13_lv_pmos w=4u l=2u ng=1
XML_IV1   load_iv1     load_iv1    vload vload sg13_lv_pmos w=4u l=2u ng=1
XML_IV2   load_iv2     load_iv2    vload vload sg13_lv_pmos w=4u l=2u ng=1

* VCM's load in the macro: CMFB1's and CMFB2's sense gates, XMCR and wiring.
* Asleep VCM floats, and in the macro the pMOS gates on it pull it to about
* 0.73 V at fast, 85 C. The 1 GOhm starts it from VDD instead, the worst case
* for the release, and takes under 1 nA once the block is on.
CVCMWAKE  vcm_wake     0           2p
RVCMWAKE  vcm_wake     vdd_wake    1g

* ---------------------------------------------------------------------------
* Clamp copy, asleep, with a host that could drive the pin above VDD
* ---------------------------------------------------------------------------
VHIGH     vhigh        0           {vdd+1}
ICLAMP    vhigh        iref_clamp  5u
XCLAMP vdd_sweep 0 iref_clamp 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hi hi hi hi hi hi hi hi vcm_clamp bias

* ---------------------------------------------------------------------------
* Sweep copy, every pin from VDD-1.0 V to VDD-0.4 V, code 4
* ---------------------------------------------------------------------------
VPINBASE  pin_base     0           {vdd-0.65}
VPIN      pin          pin_base    dc 0 ac 1

XSWEEP vdd_sweep 0 iref_sweep hi hi 0 0 hi 0 0 hi 0 0 hi 0 0
+ sweep_it1 sweep_it2 sweep_id1 sweep_id2 sweep_ic1 sweep_ic2 sweep_iv1 sweep_iv2 vcm_sweep bias

VP_IT1    pin          sweep_it1   0
VP_IT2    pin          sweep_it2   0
VP_ID1    pin          sweep_id1   0
VP_ID2    pin          sweep_id2   0
VP_IC1    pin          sweep_ic1   0
VP_IC2    pin          sweep_ic2   0
VP_IV1    pin          sweep_iv1   0
VP_IV2    pin          sweep_iv2   0
CVCMSWEEP vcm_sweep    0           2p
IVCMAC    0            vcm_sweep   dc 0 ac 1
HNOISE    id1_noise    0           VP_ID1 1

* ---------------------------------------------------------------------------
* Noise copy, the block alone behind a noiseless reference
* ---------------------------------------------------------------------------
* The host's mirror adds its own noise to ID1, so the block's own share is
* read from this copy, whose reference is an ideal 5 uA beside a noiseless
* 10 MOhm.
VREFQUIET vref_quiet   0           {vdd}
IREFQUIET vref_quiet   iref_quiet  5u
RREFQUIET iref_quiet   0           10meg noisy=0
CREFQUIET iref_quiet   0           5p
XQUIET vdd_sweep 0 iref_quiet hi hi 0 0 hi 0 0 hi 0 0 hi 0 0
+ pin pin quiet_id1 pin pin pin pin pin vcm_quiet bias
VQ_ID1    pin          quiet_id1   0
HQUIET    id1_quiet    0           VQ_ID1 1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Compliance
* ---------------------------------------------------------------------------
* Points 20 to 120 span VDD-0.9 V to VDD-0.4 V, point 70 is VDD-0.65 V.
dc VPIN -0.35 0.25 0.005
rusage time
let first = 20
let last = 120
let mid = 70
let spread_max_pct = 0
let pin_volts = v(pin)
let pin_min_v = pin_volts[0]
foreach name it1 it2 id1 id2 ic1 ic2 iv1 iv2
  let cur = i(vp_$name)
  let inrange = cur[first,last]
  let spread = 100*(vecmax(inrange) - vecmin(inrange))/cur[mid]
  if spread > spread_max_pct
    let spread_max_pct = spread
  end
  let k = 0
  while k < last
    if abs(cur[k]/cur[last] - 1) > 0.005
      if pin_volts[k+1] > pin_min_v
        let pin_min_v = pin_volts[k+1]
      end
    end
    let k = k + 1
  end
end
let iref_pin_ua = 1e6*i(vpinsweep)[mid]
let iref_v = v(iref_sweep)[mid]
let ncas_v = v(xsweep.ncas)[mid]
let pin_switch_mv = 1e3*(iref_v - ncas_v)
let vcm_v = v(vcm_sweep)[mid]
let vcasn_copy_v = v(xsweep.vcm_r1)[mid]
let x1_low_v = vcm_v - 0.125

echo "spread_max_pct = $&spread_max_pct"
echo "pin_min_v = $&pin_min_v"
echo "iref_pin_ua = $&iref_pin_ua"
echo "iref_v = $&iref_v"
echo "pin_switch_mv = $&pin_switch_mv"
echo "vcm_v = $&vcm_v"
echo "vcasn_copy_v = $&vcasn_copy_v"
echo "x1_low_v = $&x1_low_v"

* ---------------------------------------------------------------------------
* The host's compliance against the pin voltage
* ---------------------------------------------------------------------------
* The host's output is swept down from VDD; its compliance is the highest
* output voltage at which its mirror device still gives its current at
* VDD-0.7 V within 0.5 %; the host's own 10 MOhm is added back.
dc VHOSTDROP 0.02 0.7 0.005
rusage time
let host = i(vpintest) + v(host_test)/10meg
let host_volts = v(host_test)
let host_ref = host[length(host)-1]
let host_limit_v = 0
let k = 0
while k < length(host)
  if abs(host[k]/host_ref - 1) < 0.005
    if host_limit_v = 0
      let host_limit_v = host_volts[k]
    end
  end
  let k = k + 1
end
let host_margin_v = host_limit_v - dc1.iref_v
let clamp_mv = 1e3*(v(iref_clamp)[0] - v(vdd_sweep)[0])
echo "clamp_mv = $&clamp_mv"
echo "host_limit_v = $&host_limit_v"
echo "host_margin_v = $&host_margin_v"

* ---------------------------------------------------------------------------
* VCM's source impedance, 1 A of test current
* ---------------------------------------------------------------------------
ac dec 10 100 1meg
rusage time
meas ac vcm_z_1k FIND vm(vcm_sweep) AT=1k
let vcm_z_kohm = vcm_z_1k/1k
echo "vcm_z_kohm = $&vcm_z_kohm"

* ---------------------------------------------------------------------------
* ID1 noise at VDD-0.65 V, 100 Hz to 8 kHz, with the host and without
* ---------------------------------------------------------------------------
* ID1 is referred to the input through about 100 kOhm (0.4 V full scale / 4 uA).
* The integrated noise is the current plot once each run ends.
noise v(id1_noise) VPIN dec 20 100 8k
rusage time
let id1_noise_parms = 1e12*onoise_total
let id1_noise_uv = 1e6*100k*onoise_total
echo "id1_noise_parms = $&id1_noise_parms"
echo "id1_noise_uv = $&id1_noise_uv"
noise v(id1_quiet) VPIN dec 20 100 8k
rusage time
let id1_own_noise_parms = 1e12*onoise_total
let id1_own_noise_uv = 1e6*100k*onoise_total
echo "id1_own_noise_parms = $&id1_own_noise_parms"
echo "id1_own_noise_uv = $&id1_own_noise_uv"

* ---------------------------------------------------------------------------
* Sleep, then wake with BIAS_ON rising at 5 us
* ---------------------------------------------------------------------------
tran 10n 25u 0 10n
rusage time
meas tran sleep_vdd_a AVG i(VDDWAKE) FROM=2u TO=4.9u
meas tran sleep_pin_a AVG i(VPINWAKE) FROM=2u TO=4.9u
meas tran sleep_pin_v AVG v(iref_wake) FROM=2u TO=4.9u
meas tran active_vdd_a AVG i(VDDWAKE) FROM=24u TO=25u
meas tran vcm_wake_v FIND v(vcm_wake) AT=25u
let sleep_vdd_na = -1e9*sleep_vdd_a
let sleep_pin_na = 1e9*sleep_pin_a
let sleep_total_na = sleep_vdd_na + sleep_pin_na
let active_vdd_ua = -1e6*active_vdd_a

let rise = 5.001u
let vcm_late = (abs(v(vcm_wake) - vcm_wake_v) gt 1m)*time
let vcm_settle_us = 1e6*(vecmax(vcm_late) - rise)

let nom_it1 = 5
let nom_it2 = 2.5
let nom_id1 = 4
let nom_id2 = 1
let nom_ic1 = 2
let nom_ic2 = 2
let nom_iv1 = 1
let nom_iv2 = 1
let settle_us = 0
let err_max_pct = 0
let err_5us_pct = 0
foreach name it1 it2 id1 id2 ic1 ic2 iv1 iv2
  let cur = i(vs_$name)
  let final = mean(cur[length(cur)-100,length(cur)-1])
  let {$name}_ua = 1e6*final
  let late = (abs(cur - final) gt 0.005*final)*time
  let settle = 1e6*(vecmax(late) - rise)
  if settle > settle_us
    let settle_us = settle
  end
  meas tran at_wake FIND i(vs_$name) AT=10.001u
  let err_wake = abs(100*(at_wake/final - 1))
  if err_wake > err_5us_pct
    let err_5us_pct = err_wake
  end
  let err = abs(100*(1e6*final/nom_$name - 1))
  if err > err_max_pct
    let err_max_pct = err
  end
end

let drop = v(xwake.id1_cascode) - v(xwake.id1_drain)
let switch_drop_mv = 1e3*drop[length(drop)-1]
let drain = v(xwake.id1_drain)
let mirror_vds_v = drain[length(drain)-1]

echo "it1_ua = $&it1_ua"
echo "it2_ua = $&it2_ua"
echo "id1_ua = $&id1_ua"
echo "id2_ua = $&id2_ua"
echo "ic1_ua = $&ic1_ua"
echo "ic2_ua = $&ic2_ua"
echo "iv1_ua = $&iv1_ua"
echo "iv2_ua = $&iv2_ua"
echo "err_max_pct = $&err_max_pct"
echo "settle_us = $&settle_us"
echo "err_5us_pct = $&err_5us_pct"
echo "vcm_settle_us = $&vcm_settle_us"
echo "sleep_vdd_na = $&sleep_vdd_na"
echo "sleep_pin_na = $&sleep_pin_na"
echo "sleep_total_na = $&sleep_total_na"
echo "sleep_pin_v = $&sleep_pin_v"
echo "active_vdd_ua = $&active_vdd_ua"
echo "switch_drop_mv = $&switch_drop_mv"
echo "mirror_vds_v = $&mirror_vds_v"
.endc

.end
