* ---------------------------------------------------------------------------
* mod_dc.sp  Whole modulator from release with a DC input
* ---------------------------------------------------------------------------
.include ../top/wisp.spice

.param vin_dc   = 0.2
.param sine_amp = 0
.param sine_hz  = 2k
.param t_en     = 1u
.include macro_sources.spice

* KLU at the configuration's reltol of 3e-4. The planted Rdeg fault, whose
* run at slow needed 1e-4 (doc/failures.md, whole circuit, 14), now runs
* the model bench alone. KLU took the run at typical from 581 s to 391 s of
* ngspice's analysis time at 3e-4, with the same mean (whole circuit, 15).
.options reltol=3e-4 klu

XTOP   vdd 0 inp inn vcmi iref clk en
+      t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0
+      dout valid wisp_events

.control
set num_threads=1
save v(dout) v(valid) v(clk) v(xtop.xcore.x1p) v(xtop.xcore.x1n)
tran 1n 57u 0 5n
rusage time
wrdata bits.txt v(dout) v(xtop.xcore.x1p)-v(xtop.xcore.x1n) v(valid) v(clk)
.endc
.end
