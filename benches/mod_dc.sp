* ---------------------------------------------------------------------------
* mod_dc.sp  Whole modulator from release with a DC input
* ---------------------------------------------------------------------------
.include ../top/wisp.spice

.param vin_dc   = 0.2
.param sine_amp = 0
.param sine_hz  = 2k
.param t_en     = 1u
.include macro_sources.spice

* The configuration's reltol of 3e-4 stopped this deck at slow (timestep too
* small 9.1 us after the start) with integ1's Rdeg mistyped tenfold, in the
* model bench's run at 0 V of the planted fault rdeg_decimal_point, so that
* the fault's SNDR went unread. 1e-4, as in the wake and block decks, ran it
* through (doc/failures.md, whole circuit, 14).
.options reltol=1e-4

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
