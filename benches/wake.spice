* ---------------------------------------------------------------------------
* wake.spice  Wake-up of one macro from release: sources, probes and measures
* ---------------------------------------------------------------------------
* benches/wake.py writes one deck a macro around this body: macro a is
* released at 1 us and macro b a quarter clock later. The deck sets t_en (EN
* rising), logic_transistors (1 where the macro keeps its whole logic as
* transistors) and waveforms (1 for macro a), and instantiates the macro as
* xm on these nets:
* vdd 0 inp inn vcmi iref clk en t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0 dout valid.
.param vin_dc = 0.2

* supply, the host's reference source on its own supply, and inputs
* Vpiref reads the current into the pin, apart from the host's own 10 MOhm.
.include iref_source.spice
Vdd    vdd   0    {vdd}
Vref   vref  0    {vdd}
Xiref  vref  0    iref_host iref_source
Vpiref iref_host iref 0
Vinp   inps  0    {0.6 + vin_dc / 2}
Vinn   inns  0    {0.6 - vin_dc / 2}
Vcmi   cmis  0    0.6
Rinp   inps  inp  1k
Rinn   inns  inn  1k
Rcmi   cmis  vcmi 1k

* clock and EN, each edge with a corner at every quarter of its 1 ns
.include clock.spice
Ven    ens   0    pwl(0 0 {t_en} 0 {t_en + q} {vdd/4} {t_en + 2*q} {vdd/2} {t_en + 3*q} {vdd*3/4} {t_en + 4*q} {vdd})
Ren    ens   en   200

* trims at code 4
Rt1    vdd   t1   10k
Rt0    0     t0   10k

* output loads
Cdout  dout  0    100f
Cvalid valid 0    100f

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

Xprobe_xmtp  xm.xcore.xint1.src_p  xm.xcore.it1 vdd pmos_probe w=100u l=20u ng=4
Xprobe_xmtn  xm.xcore.xint1.src_n  xm.xcore.it1 vdd pmos_probe w=100u l=20u ng=4
Xprobe_xmlfp xm.xcore.xint1.load_p xm.xcore.xint1.vload  nmos_probe w=40u l=40u ng=5
Xprobe_xmlfn xm.xcore.xint1.load_n xm.xcore.xint1.vload  nmos_probe w=40u l=40u ng=5
Xprobe_xmlcp xm.xcore.xint1.load_p xm.xcore.xint1.vctrl  nmos_probe w=8u  l=20u ng=2
Xprobe_xmlcn xm.xcore.xint1.load_n xm.xcore.xint1.vctrl  nmos_probe w=8u  l=20u ng=2

* A 10 GOhm shunt on every node lets the sleep operating point converge at
* the slow corner, where 1 TOhm did not. It draws about 0.1 uA, against
* about 50 uA running.
.options rshunt=1e10

* The transistor logic stopped the release at 3e-4 (timestep too small at
* IREF, 20 ns after EN at typical).
.options reltol=1e-4

.control
set num_threads=1
save v(vdd) v(xm.vddl) v(valid) v(xm.xcore.x1p) v(xm.xcore.x1n) v(xm.xcore.vcm) v(xm.xcore.xint1.vctrl) v(xm.xcore.hold) i(vdd) i(vpiref) v(iref)
+ v(xm.xcore.xint1.gate_p) v(xm.xcore.xint1.gate_n) v(xm.xcore.xint1.vb1)
+ i(v.xm.xcore.vpit1) i(v.xm.xcore.vpit2) i(v.xm.xcore.vpid1) i(v.xm.xcore.vpid2) i(v.xm.xcore.vpic1) i(v.xm.xcore.vpic2) i(v.xm.xcore.vpiv1) i(v.xm.xcore.vpiv2)
+ i(v.xprobe_xmtp.vsense) i(v.xprobe_xmtn.vsense) i(v.xprobe_xmlfp.vsense) i(v.xprobe_xmlfn.vsense) i(v.xprobe_xmlcp.vsense) i(v.xprobe_xmlcn.vsense)
tran 1n 42u 0 5n
rusage time

* A run that stopped early has no final values.
let t_last = time[length(time) - 1]
if t_last < 41.9u
  echo "wake: the run stopped at $&t_last s"
  quit 1
end

let t10 = t_en + 10u
* final values 60 cycles later, at the same clock phase
let t40 = t10 + 30u

let x1sum = v(xm.xcore.x1p) + v(xm.xcore.x1n)
meas tran cm10 find x1sum at=$&t10
meas tran vcm  find v(xm.xcore.vcm) at=$&t40
let cm_err = abs(cm10 / 2 - vcm) * 1e3
echo "cm_err_mv = $&cm_err"

* held gates against the final VB1 as HOLD opens
let gate_cm = (v(xm.xcore.xint1.gate_p) + v(xm.xcore.xint1.gate_n)) / 2
meas tran thold when v(xm.xcore.hold)=0.5 fall=1
meas tran gate8 find gate_cm at=$&thold
meas tran vb1   find v(xm.xcore.xint1.vb1) at=$&t40
let hold_err = (gate8 - vb1) * 1e3
echo "hold_err_mv = $&hold_err"

foreach line vpit1 vpit2 vpid1 vpid2 vpic1 vpic2 vpiv1 vpiv2
  unlet early final
  meas tran early find i(v.xm.xcore.$line) at=$&t10
  meas tran final find i(v.xm.xcore.$line) at=$&t40
  let error = abs(early / final - 1) * 100
  echo "bias_err_pct = $&error"
end

* first-integrator tails and loads, both sides together
foreach device xmt xmlf xmlc
  unlet early final
  let both = i(v.xprobe_{$device}p.vsense) + i(v.xprobe_{$device}n.vsense)
  meas tran early find both at=$&t10
  meas tran final find both at=$&t40
  let error = abs(early / final - 1) * 100
  echo "integ1 $device"
  echo "bias_err_pct = $&error"
end

* active power over 32 clocks after VALID
meas tran tvalid when v(valid)=0.6 rise=1
let t32 = tvalid + 16u
* The pin's power is the current into it times its voltage, which the host
* delivers on the macro's behalf.
meas tran ivdd    avg i(vdd) from=$&tvalid to=$&t32
meas tran vsupply avg v(vdd) from=$&tvalid to=$&t32
let pin_power = i(vpiref) * v(iref)
meas tran ppin    avg pin_power from=$&tvalid to=$&t32
let power = (-ivdd * vsupply + ppin) * 1e6
let pin_uw = ppin * 1e6
echo "iref_pin_uw = $&pin_uw"

if logic_transistors = 1
  echo "active_uw = $&power"

  * switched rail, ramp after EN and droop once it is up
  meas tran supply_at_en find v(vdd) at=$&t_en
  let rail_high = 0.9 * supply_at_en
  meas tran tramp when v(xm.vddl)=$&rail_high rise=1
  let ramp_ns = (tramp - t_en) * 1e9
  echo "vddl_ramp_ns = $&ramp_ns"
  let rail_drop = v(vdd) - v(xm.vddl)
  let t_up = tramp + 1u
  meas tran drop_max max rail_drop from=$&t_up to=41u
  let droop_mv = drop_max * 1e3
  echo "vddl_droop_mv = $&droop_mv"
else
  echo "active_events_uw = $&power"
end

* waveforms for the datasheet
if waveforms = 1
  let x1_cm   = (v(xm.xcore.x1p) + v(xm.xcore.x1n)) / 2
  let fixed   = i(v.xprobe_xmlfp.vsense) + i(v.xprobe_xmlfn.vsense)
  let control = i(v.xprobe_xmlcp.vsense) + i(v.xprobe_xmlcn.vsense)
  wrdata wake.txt x1_cm v(xm.xcore.vcm) fixed control v(xm.xcore.xint1.vctrl)
end
.endc
