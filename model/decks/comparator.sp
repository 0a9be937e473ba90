* ---------------------------------------------------------------------------
* comparator.sp  Comparator offset and delay to the DAC drivers
* ---------------------------------------------------------------------------

.include $ROOT/benches/clock.spice

VDD    VDD   0     {vdd}
VRST   RESET 0     0

* ---------------------------------------------------------------------------
* X2 input
* ---------------------------------------------------------------------------

* A slow ramp from -4 to +4 mV and back, 40 uV a clock, for the offset, then
* +-50 mV alternating every clock for the delay.
VID    VD    0     pwl(0 -4m 2u -4m 102u 4m 202u -4m 210u -4m 210.34u -4m
+                      210.35u 50m 210.84u 50m 210.85u -50m 211.34u -50m
+                      211.35u 50m 211.84u 50m 211.85u -50m 212.34u -50m
+                      212.35u 50m 212.84u 50m 212.85u -50m 213.34u -50m
+                      213.35u 50m 213.84u 50m 213.85u -50m 214.34u -50m
+                      214.35u 50m 214.84u 50m 214.85u -50m 215.34u -50m
+                      215.35u 50m 215.84u 50m 215.85u -50m 216.34u -50m)
EX2P   X2P   X2C   VD    0     0.5
EX2N   X2N   X2C   VD    0    -0.5
* X2's common mode is the bias block's VCM at the corner, which
* model/extract.py sets as vcm from integ1_transfer's run.
VX2C   X2C   0     {vcm}

XDUT   VDD 0 X2P X2N CLK RESET YP YN DOUT comparator
CYP    YP    0     0.1p
CYN    YN    0     0.1p
CDOUT  DOUT  0     100f

* A 1 ns step limit, because at slow the run stopped at a clock edge with
* timestep too small under the 5 ns limit. Gear and reltol 1e-4, because at
* fast, with X2's common mode at the bias block's 0.481 V, it stopped at the
* clock edge at 11.1 us with the step limit at 1 and 0.9 ns, and at 212.85 us
* with 0.5 ns.
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vd) v(clk) v(yp) v(yn)
tran 1n 216.5u 0 1n
wrdata comparator.txt v(vd) v(clk) v(yp) v(yn)
.endc

.end
