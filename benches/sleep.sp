* ---------------------------------------------------------------------------
* sleep.sp  Whole macro asleep with the clock running
* ---------------------------------------------------------------------------
.include ../top/wisp.spice

* EN stays low for the whole run
.param vin_dc   = 0.2
.param sine_amp = 0
.param sine_hz  = 2k
.param t_en     = 1
.include macro_sources.spice

XTOP   vdd 0 inp inn vcmi iref clk en
+      t1 t0 t0 t1 t0 t0 t1 t0 t0 t1 t0 t0
+      dout valid wisp

.control
set num_threads=1
save i(vdd) i(vpiref) i(v.xtop.xcore.vpaon) i(v.xtop.xcore.vphdr) v(iref) v(valid) v(dout)
tran 1n 12u 0 5n
rusage time
meas tran ivdd avg i(vdd) from=2u to=12u
meas tran ipin avg i(vpiref) from=2u to=12u
meas tran vpin avg v(iref) from=2u to=12u
meas tran ialways avg i(v.xtop.xcore.vpaon) from=2u to=12u
meas tran iheader avg i(v.xtop.xcore.vphdr) from=2u to=12u
let iref_pin = ipin * 1e6
let iq = -ivdd * 1e6 + iref_pin
let always_on = ialways * 1e6
let header = iheader * 1e6
let analog = -ivdd * 1e6 - always_on - header
echo "iq_ua = $&iq"
echo "iref_ua = $&iref_pin"
echo "always_on_ua = $&always_on"
echo "header_ua = $&header"
echo "analog_ua = $&analog"
echo "iref_pin_v = $&vpin"
.endc
.end
