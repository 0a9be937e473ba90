* ---------------------------------------------------------------------------
* wake.sp  Wake-up from release at two clock phases
* ---------------------------------------------------------------------------
.include ../top/wisp.spice

* Two macros in one run, released a quarter clock apart, so that no run
* depends on a reset of the simulator between releases.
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
+        doutb validb wisp

* A 10 GOhm shunt on every node lets the sleep operating point of two macros
* converge at the slow corner, where 1 TOhm did not. It draws about 0.1 uA a
* macro, against about 50 uA running.
.options rshunt=1e10

.control
set num_threads=1
save v(vdda) v(valida) v(xa.x1p) v(xa.x1n) v(xa.vcm) i(vdda) i(v.xa.vpit1) i(v.xa.vpit2) i(v.xa.vpid1) i(v.xa.vpid2) i(v.xa.vpic1) i(v.xa.vpic2) i(v.xa.vpiv1) i(v.xa.vpiv2) v(vddb) v(validb)
+ v(xb.x1p) v(xb.x1n) v(xb.vcm) i(vddb) i(v.xb.vpit1) i(v.xb.vpit2) i(v.xb.vpid1) i(v.xb.vpid2) i(v.xb.vpic1) i(v.xb.vpic2) i(v.xb.vpiv1) i(v.xb.vpiv2)
+ @n.xa.xint1.xmlfp.nsg13_lv_nmos[ids] @n.xa.xint1.xmlfn.nsg13_lv_nmos[ids]
+ @n.xa.xint1.xmlcp.nsg13_lv_nmos[ids] @n.xa.xint1.xmlcn.nsg13_lv_nmos[ids]
+ @n.xb.xint1.xmlfp.nsg13_lv_nmos[ids] @n.xb.xint1.xmlfn.nsg13_lv_nmos[ids]
+ @n.xb.xint1.xmlcp.nsg13_lv_nmos[ids] @n.xb.xint1.xmlcn.nsg13_lv_nmos[ids]
+ @n.xa.xint1.xmtp.nsg13_lv_pmos[ids] @n.xa.xint1.xmtn.nsg13_lv_pmos[ids]
+ @n.xb.xint1.xmtp.nsg13_lv_pmos[ids] @n.xb.xint1.xmtn.nsg13_lv_pmos[ids]
tran 1n 42u 0 5n

let t10a = t_ena + 10u
let t10b = t_enb + 10u

foreach name a b
  unlet cm10 vcm tvalid ivdd vsupply
  let t10 = t10{$name}

  * final values 60 cycles later, at the same clock phase
  let t40 = t10 + 30u

  let x1sum = v(x{$name}.x1p) + v(x{$name}.x1n)
  meas tran cm10 find x1sum at=$&t10
  meas tran vcm  find v(x{$name}.vcm) at=$&t40
  let cm_err = abs(cm10 / 2 - vcm) * 1e3
  echo "cm_err_mv = $&cm_err"

  foreach line vpit1 vpit2 vpid1 vpid2 vpic1 vpic2 vpiv1 vpiv2
    unlet early final
    meas tran early find i(v.x{$name}.$line) at=$&t10
    meas tran final find i(v.x{$name}.$line) at=$&t40
    let error = abs(early / final - 1) * 100
    echo "bias_err_pct = $&error"
  end

  * first-integrator tails and loads, both sides together
  unlet early final
  let both = @n.x{$name}.xint1.xmtp.nsg13_lv_pmos[ids] + @n.x{$name}.xint1.xmtn.nsg13_lv_pmos[ids]
  meas tran early find both at=$&t10
  meas tran final find both at=$&t40
  let error = abs(early / final - 1) * 100
  echo "integ1 tails"
  echo "bias_err_pct = $&error"

  foreach load xmlf xmlc
    unlet early final
    let both = @n.x{$name}.xint1.{$load}p.nsg13_lv_nmos[ids] + @n.x{$name}.xint1.{$load}n.nsg13_lv_nmos[ids]
    meas tran early find both at=$&t10
    meas tran final find both at=$&t40
    let error = abs(early / final - 1) * 100
    echo "integ1 $load loads"
    echo "bias_err_pct = $&error"
  end

  meas tran tvalid when v(valid{$name})=0.6 rise=1
  let t32 = tvalid + 16u
  meas tran ivdd    avg i(vdd{$name}) from=$&tvalid to=$&t32
  meas tran vsupply avg v(vdd{$name}) from=$&tvalid to=$&t32
  let power = -ivdd * vsupply * 1e6
  echo "active_uw = $&power"
end
.endc
.end
