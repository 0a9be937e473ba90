* ---------------------------------------------------------------------------
* mod_sine.sp  Whole modulator from release, -6 dBFS at 2 kHz
* ---------------------------------------------------------------------------
.include ../top/wisp.spice

.param vin_dc   = 0
.param sine_amp = 0.2
.param sine_hz  = 2k
.param t_en     = 1u
.include macro_sources.spice

* KLU, as in mod_dc (doc/failures.md, whole circuit, 15)
.options klu

XTOP   vdd 0 inp inn vcmi iref clk en
+      t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0
+      dout valid wisp_events

.control
set num_threads=1
save v(dout) v(valid) v(clk) v(xtop.xcore.x1p) v(xtop.xcore.x1n)
* VALID rises near 23.5 us, then one whole period of the sine
tran 1n 530u 0 5n
rusage time
wrdata bits.txt v(dout) v(xtop.xcore.x1p)-v(xtop.xcore.x1n) v(valid) v(clk)
.endc
.end
