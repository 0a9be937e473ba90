* ---------------------------------------------------------------------------
* wake.sp  Wake-up from release at two clock phases
* ---------------------------------------------------------------------------
.include ../top/wisp.spice

* Two macros in one run, released a quarter clock apart, so that no run
* depends on a reset of the simulator between releases. Macro a keeps its
* whole logic as transistors and alone gives the active power; macro b runs
* its switched logic event-driven, as the other whole-macro benches do.
.param vin_dc = 0.2
.param t_ena  = 1u
.param t_enb  = 1.125u
.csparam t_ena = {t_ena}
.csparam t_enb = {t_enb}

* shared clock, inputs and trims
Vclk   clks  0    pulse(0 {vdd} 100n 1n 1n 249n 500n)
Vinp   inps  0    {0.6 + vin_dc / 2}
Vinn   inns  0    {0.6 - vin_dc / 2}
Vcmi   cmis  0    0.6
Vtrim  vtrim 0    {vdd}
Rt1    vtrim t1   10k
Rt0    0     t0   10k

* macro a, released at t_ena
Vdda     vdda    0       {vdd}
Vrefa    vrefa   0       {vdd}
Irefa    vrefa   irefa   5u
Rrefa    irefa   0       10meg
Crefa    irefa   0       5p
Rinpa    inps    inpa    1k
Rinna    inns    inna    1k
Rcmia    cmis    vcmia   1k
Rclka    clks    clka    200
Vena     ensa    0       pwl(0 0 {t_ena} 0 {t_ena + 1n} {vdd})
Rena     ensa    ena     200
Cdouta   douta   0       100f
Cvalida  valida  0       100f
Xa       vdda 0 inpa inna vcmia irefa clka ena
+        t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0
+        douta valida wisp

* macro b, released at t_enb
Vddb     vddb    0       {vdd}
Vrefb    vrefb   0       {vdd}
Irefb    vrefb   irefb   5u
Rrefb    irefb   0       10meg
Crefb    irefb   0       5p
Rinpb    inps    inpb    1k
Rinnb    inns    innb    1k
Rcmib    cmis    vcmib   1k
Rclkb    clks    clkb    200
Venb     ensb    0       pwl(0 0 {t_enb} 0 {t_enb + 1n} {vdd})
Renb     ensb    enb     200
Cdoutb   doutb   0       100f
Cvalidb  validb  0       100f
Xb       vddb 0 inpb innb vcmib irefb clkb enb
+        t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0
+        doutb validb wisp_events

* ---------------------------------------------------------------------------
* Replica current probes
* ---------------------------------------------------------------------------
* The flat extracted netlist numbers its devices, so the first integrator's
* tail and load currents are read from replicas of the schematic's devices.
* Each replica sees copies of its device's terminal voltages, and the copies
* draw nothing from the macro. Sizes must follow cells/integ1.spice.
.subckt nmos_probe drain gate w=1u l=1u ng=1
Edrain  d      0  drain 0  1
Egate   g      0  gate  0  1
Vsense  d      dm 0
XM      dm     g  0     0  sg13_lv_nmos w={w} l={l} ng={ng}
.ends nmos_probe

.subckt pmos_probe drain gate source w=1u l=1u ng=1
Esource s      0  source 0  1
Edrain  d      0  drain  0  1
Egate   g      0  gate   0  1
Vsense  s      sm 0
XM      d      g  sm     s  sg13_lv_pmos w={w} l={l} ng={ng}
.ends pmos_probe

* macro a
Xprobe_a_xmtp  xa.xcore.xint1.src_p  xa.xcore.it1 vdda pmos_probe w=100u l=20u ng=4
Xprobe_a_xmtn  xa.xcore.xint1.src_n  xa.xcore.it1 vdda pmos_probe w=100u l=20u ng=4
Xprobe_a_xmlfp xa.xcore.xint1.load_p xa.xcore.xint1.vload  nmos_probe w=40u l=40u ng=5
Xprobe_a_xmlfn xa.xcore.xint1.load_n xa.xcore.xint1.vload  nmos_probe w=40u l=40u ng=5
Xprobe_a_xmlcp xa.xcore.xint1.load_p xa.xcore.xint1.vctrl  nmos_probe w=8u  l=20u ng=2
Xprobe_a_xmlcn xa.xcore.xint1.load_n xa.xcore.xint1.vctrl  nmos_probe w=8u  l=20u ng=2

* macro b
Xprobe_b_xmtp  xb.xcore.xint1.src_p  xb.xcore.it1 vddb pmos_probe w=100u l=20u ng=4
Xprobe_b_xmtn  xb.xcore.xint1.src_n  xb.xcore.it1 vddb pmos_probe w=100u l=20u ng=4
Xprobe_b_xmlfp xb.xcore.xint1.load_p xb.xcore.xint1.vload  nmos_probe w=40u l=40u ng=5
Xprobe_b_xmlfn xb.xcore.xint1.load_n xb.xcore.xint1.vload  nmos_probe w=40u l=40u ng=5
Xprobe_b_xmlcp xb.xcore.xint1.load_p xb.xcore.xint1.vctrl  nmos_probe w=8u  l=20u ng=2
Xprobe_b_xmlcn xb.xcore.xint1.load_n xb.xcore.xint1.vctrl  nmos_probe w=8u  l=20u ng=2

* A 10 GOhm shunt on every node lets the sleep operating point of two macros
* converge at the slow corner, where 1 TOhm did not. It draws about 0.1 uA a
* macro, against about 50 uA running.
.options rshunt=1e10

* Macro a's transistor logic stopped the release at 3e-4 (timestep too small
* at IREF, 20 ns after EN at typical).
.options reltol=1e-4

.control
set num_threads=1
save v(vdda) v(xa.vddl) v(valida) v(xa.xcore.x1p) v(xa.xcore.x1n) v(xa.xcore.vcm) v(xa.xcore.xint1.vctrl) v(xa.xcore.hold) i(vdda) v(xa.xcore.xint1.gate_p) v(xa.xcore.xint1.gate_n) v(xa.xcore.xint1.vb1)
+ i(v.xa.xcore.vpit1) i(v.xa.xcore.vpit2) i(v.xa.xcore.vpid1) i(v.xa.xcore.vpid2) i(v.xa.xcore.vpic1) i(v.xa.xcore.vpic2) i(v.xa.xcore.vpiv1) i(v.xa.xcore.vpiv2)
+ v(vddb) v(validb) v(xb.xcore.x1p) v(xb.xcore.x1n) v(xb.xcore.vcm) v(xb.xcore.hold) i(vddb) v(xb.xcore.xint1.gate_p) v(xb.xcore.xint1.gate_n) v(xb.xcore.xint1.vb1)
+ i(v.xb.xcore.vpit1) i(v.xb.xcore.vpit2) i(v.xb.xcore.vpid1) i(v.xb.xcore.vpid2) i(v.xb.xcore.vpic1) i(v.xb.xcore.vpic2) i(v.xb.xcore.vpiv1) i(v.xb.xcore.vpiv2)
+ i(v.xprobe_a_xmtp.vsense) i(v.xprobe_a_xmtn.vsense) i(v.xprobe_a_xmlfp.vsense) i(v.xprobe_a_xmlfn.vsense)
+ i(v.xprobe_a_xmlcp.vsense) i(v.xprobe_a_xmlcn.vsense) i(v.xprobe_b_xmtp.vsense) i(v.xprobe_b_xmtn.vsense)
+ i(v.xprobe_b_xmlfp.vsense) i(v.xprobe_b_xmlfn.vsense) i(v.xprobe_b_xmlcp.vsense) i(v.xprobe_b_xmlcn.vsense)
tran 1n 42u 0 5n

let t10a = t_ena + 10u
let t10b = t_enb + 10u

foreach name a b
  unlet cm10 vcm vb1 gate8 thold tvalid ivdd vsupply
  let t10 = t10{$name}

  * final values 60 cycles later, at the same clock phase
  let t40 = t10 + 30u

  let x1sum = v(x{$name}.xcore.x1p) + v(x{$name}.xcore.x1n)
  meas tran cm10 find x1sum at=$&t10
  meas tran vcm  find v(x{$name}.xcore.vcm) at=$&t40
  let cm_err = abs(cm10 / 2 - vcm) * 1e3
  echo "cm_err_mv = $&cm_err"

  * held gates against the final VB1 as HOLD opens
  let gate_cm = (v(x{$name}.xcore.xint1.gate_p) + v(x{$name}.xcore.xint1.gate_n)) / 2
  meas tran thold when v(x{$name}.xcore.hold)=0.5 fall=1
  meas tran gate8 find gate_cm at=$&thold
  meas tran vb1   find v(x{$name}.xcore.xint1.vb1) at=$&t40
  let hold_err = (gate8 - vb1) * 1e3
  echo "hold_err_mv = $&hold_err"

  foreach line vpit1 vpit2 vpid1 vpid2 vpic1 vpic2 vpiv1 vpiv2
    unlet early final
    meas tran early find i(v.x{$name}.xcore.$line) at=$&t10
    meas tran final find i(v.x{$name}.xcore.$line) at=$&t40
    let error = abs(early / final - 1) * 100
    echo "bias_err_pct = $&error"
  end

  * first-integrator tails and loads, both sides together
  unlet early final
  let both = i(v.xprobe_{$name}_xmtp.vsense) + i(v.xprobe_{$name}_xmtn.vsense)
  meas tran early find both at=$&t10
  meas tran final find both at=$&t40
  let error = abs(early / final - 1) * 100
  echo "integ1 tails"
  echo "bias_err_pct = $&error"

  foreach load xmlf xmlc
    unlet early final
    let both = i(v.xprobe_{$name}_{$load}p.vsense) + i(v.xprobe_{$name}_{$load}n.vsense)
    meas tran early find both at=$&t10
    meas tran final find both at=$&t40
    let error = abs(early / final - 1) * 100
    echo "integ1 $load loads"
    echo "bias_err_pct = $&error"
  end
end

* active power, macro a alone, whose logic is all transistors
meas tran tvalid when v(valida)=0.6 rise=1
let t32 = tvalid + 16u
meas tran ivdd    avg i(vdda) from=$&tvalid to=$&t32
meas tran vsupply avg v(vdda) from=$&tvalid to=$&t32
let power = -ivdd * vsupply * 1e6
echo "active_uw = $&power"

* switched rail of macro a, ramp after EN and droop once it is up
meas tran supply_at_en find v(vdda) at=$&t_ena
let rail_high = 0.9 * supply_at_en
meas tran tramp when v(xa.vddl)=$&rail_high rise=1
let ramp_ns = (tramp - t_ena) * 1e9
echo "vddl_ramp_ns = $&ramp_ns"
let rail_drop = v(vdda) - v(xa.vddl)
let t_up = tramp + 1u
meas tran drop_max max rail_drop from=$&t_up to=41u
let droop_mv = drop_max * 1e3
echo "vddl_droop_mv = $&droop_mv"

* macro b for comparison
unlet tvalid ivdd vsupply
meas tran tvalid when v(validb)=0.6 rise=1
let t32 = tvalid + 16u
meas tran ivdd    avg i(vddb) from=$&tvalid to=$&t32
meas tran vsupply avg v(vddb) from=$&tvalid to=$&t32
let power = -ivdd * vsupply * 1e6
echo "active_events_uw = $&power"

* waveforms of macro a for the datasheet
let x1_cm   = (v(xa.xcore.x1p) + v(xa.xcore.x1n)) / 2
let fixed   = i(v.xprobe_a_xmlfp.vsense) + i(v.xprobe_a_xmlfn.vsense)
let control = i(v.xprobe_a_xmlcp.vsense) + i(v.xprobe_a_xmlcn.vsense)
wrdata wake.txt x1_cm v(xa.xcore.vcm) fixed control v(xa.xcore.xint1.vctrl)
.endc
.end
