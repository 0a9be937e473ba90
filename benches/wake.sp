* ---------------------------------------------------------------------------
* wake.sp  Wake-up from release at two clock phases
* ---------------------------------------------------------------------------
.include ../top/wisp.spice

.param vin_dc   = 0.2
.param sine_amp = 0
.param sine_hz  = 2k
.param t_en     = 1u

* supply and reference
* A supply ramp from zero stands in for the operating point, which takes
* tens of thousands of iterations and once left the run on a bad path.
Vdd    vdd   0    pwl(0 0 0.5u {vdd})
Vref   vref  0    {vdd}
Iref   vref  iref 5u
Rref   iref  0    10meg
Cref   iref  0    5p

* inputs through the source impedance
Vinp   inps  0    dc {0.6 + vin_dc / 2} sin({0.6 + vin_dc / 2} {sine_amp / 2} {sine_hz} {t_en})
Vinn   inns  0    dc {0.6 - vin_dc / 2} sin({0.6 - vin_dc / 2} {-sine_amp / 2} {sine_hz} {t_en})
Vcmi   cmis  0    0.6
Rinp   inps  inp  1k
Rinn   inns  inn  1k
Rcmi   cmis  vcmi 1k

* clock and enable with real edges
Vclk   clks  0    pulse(0 {vdd} 100n 1n 1n 249n 500n)
Rclk   clks  clk  200
Ven    ens   0    pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
Ren    ens   en   200

* trims at code 4
Rt1    vdd   t1   10k
Rt0    0     t0   10k

XTOP   vdd 0 inp inn vcmi iref clk en
+      t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0
+      dout valid wisp

* output loads
Cdout  dout  0    100f
Cvalid valid 0    100f

.control
set num_threads=1
save v(vdd) v(valid) v(xtop.x1p) v(xtop.x1n) v(xtop.vcm) i(vdd)
+ i(v.xtop.vpit1) i(v.xtop.vpit2) i(v.xtop.vpid1) i(v.xtop.vpid2)
+ i(v.xtop.vpic1) i(v.xtop.vpic2) i(v.xtop.vpiv1) i(v.xtop.vpiv2)

* The second release falls a quarter clock later in the cycle.
foreach delay 1u 1.125u
  alterparam t_en = $delay
  reset
  tran 1n 42u 0 5n uic

  unlet cm10 vcm tvalid ivdd vsupply
  let t10 = $delay + 10u
  meas tran cm10  find v(xtop.x1p)+v(xtop.x1n) at=$&t10
  meas tran vcm   find v(xtop.vcm) at=41.9u
  let cm_err = abs(cm10 / 2 - vcm) * 1e3
  echo "cm_err_mv = $&cm_err"

  foreach line vpit1 vpit2 vpid1 vpid2 vpic1 vpic2 vpiv1 vpiv2
    unlet early final
    meas tran early find i(v.xtop.$line) at=$&t10
    meas tran final find i(v.xtop.$line) at=41.9u
    let error = abs(early / final - 1) * 100
    echo "bias_err_pct = $&error"
  end

  meas tran tvalid when v(valid)=0.6 rise=1
  let t32 = tvalid + 16u
  meas tran ivdd avg i(vdd) from=$&tvalid to=$&t32
  meas tran vsupply avg v(vdd) from=$&tvalid to=$&t32
  let power = -ivdd * vsupply * 1e6
  echo "active_uw = $&power"
end
.endc
.end
