* ---------------------------------------------------------------------------
* bias_mirror.sp  Bias mirror compliance, noise, sleep and wake
* ---------------------------------------------------------------------------

.include ../cells/bias.spice

* Sparse, because KLU gives wrong .noise results
.options method=gear reltol=1e-4 klu=0

* ---------------------------------------------------------------------------
* Supplies and logic levels
* ---------------------------------------------------------------------------
* Each copy of the block, the loads and the IREF sources have their own supply,
* so that the block's own VDD current can be read apart.
VDDWAKE   vdd_wake     0 {vdd}
VDDSWEEP  vdd_sweep    0 {vdd}
VLOAD     vload        0 {vdd}
VREFSUP   vref_supply  0 {vdd}
VHI       hi           0 {vdd}
VON       bias_on      0 PWL(0 0 5u 0 5.001u {vdd})

* ---------------------------------------------------------------------------
* IREF sources, 5 uA behind 10 MOhm and 5 pF
* ---------------------------------------------------------------------------
IREFWAKE  vref_supply  iref_wake   5u
RREFWAKE  iref_wake    0           10meg
CREFWAKE  iref_wake    0           5p
IREFSWEEP vref_supply  iref_sweep  dc 5u ac 1
RREFSWEEP iref_sweep   0           10meg
CREFSWEEP iref_sweep   0           5p

* ---------------------------------------------------------------------------
* Wake copy, pMOS diode loads, code 4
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
CVCMWAKE  vcm_wake     0           1p

* ---------------------------------------------------------------------------
* Sweep copy, every pin from VDD-1.0 V to VDD-0.4 V, code 4
* ---------------------------------------------------------------------------
VPINBASE  pin_base     0           {vdd-0.65}
VPIN      pin          pin_base    0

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
CVCMSWEEP vcm_sweep    0           1p
HNOISE    id1_noise    0           VP_ID1 1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Compliance
* ---------------------------------------------------------------------------
* Points 20 to 120 span VDD-0.9 V to VDD-0.4 V, point 70 is VDD-0.65 V.
dc VPIN -0.35 0.25 0.005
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

print spread_max_pct pin_min_v

* ---------------------------------------------------------------------------
* ID1 noise at VDD-0.65 V, 100 Hz to 8 kHz
* ---------------------------------------------------------------------------
* ID1 is referred to the input through about 100 kOhm (0.4 V full scale / 4 uA).
noise v(id1_noise) IREFSWEEP dec 20 100 8k
setplot noise2
let id1_noise_parms = 1e12*onoise_total
let id1_noise_uv = 1e6*100k*onoise_total
print id1_noise_parms id1_noise_uv

* ---------------------------------------------------------------------------
* Sleep, then wake with BIAS_ON rising at 5 us
* ---------------------------------------------------------------------------
tran 10n 25u 0 10n
meas tran sleep_vdd_a AVG i(VDDWAKE) FROM=2u TO=4.9u
meas tran sleep_load_a AVG i(VLOAD) FROM=2u TO=4.9u
meas tran active_vdd_a AVG i(VDDWAKE) FROM=24u TO=25u
meas tran vcm_v FIND v(vcm_wake) AT=25u
let sleep_vdd_na = -1e9*sleep_vdd_a
let sleep_total_na = -1e9*(sleep_vdd_a + sleep_load_a)
let active_vdd_ua = -1e6*active_vdd_a

let rise = 5.001u
let vcm_late = (abs(v(vcm_wake) - vcm_v) gt 1m)*time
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
foreach name it1 it2 id1 id2 ic1 ic2 iv1 iv2
  let cur = i(vs_$name)
  let final = mean(cur[length(cur)-100,length(cur)-1])
  let {$name}_ua = 1e6*final
  let late = (abs(cur - final) gt 0.005*final)*time
  let settle = 1e6*(vecmax(late) - rise)
  if settle > settle_us
    let settle_us = settle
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

print it1_ua it2_ua id1_ua id2_ua ic1_ua ic2_ua iv1_ua iv2_ua
print err_max_pct settle_us sleep_vdd_na sleep_total_na active_vdd_ua
print vcm_v vcm_settle_us switch_drop_mv mirror_vds_v
.endc

.end
