* ---------------------------------------------------------------------------
* macro_sources.spice  Bench sources and loads around one macro
* ---------------------------------------------------------------------------
* The deck sets vin_dc (differential DC), sine_amp (differential peak),
* sine_hz and t_en (EN rising), and instantiates the macro on these nets:
* vdd 0 inp inn vcmi iref clk en t1 t0 ... dout valid.

* supply and the host's reference source, on its own supply
* Vpiref reads the current into the pin, apart from the host's own 10 MOhm.
.include iref_source.spice
Vdd    vdd   0    {vdd}
Vref   vref  0    {vdd}
Xiref  vref  0    iref_host iref_source
Vpiref iref_host iref 0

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

* output loads
Cdout  dout  0    100f
Cvalid valid 0    100f

* A 1 TOhm shunt on every node lets the sleep operating point converge; at
* 1 pA a volt it is far below the leakage of any node, and without it the
* slow corner's operating point failed after every stepping method.
.options rshunt=1e12
