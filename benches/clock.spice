* ---------------------------------------------------------------------------
* clock.spice  2 MHz bench clock with a corner at every quarter of each edge
* ---------------------------------------------------------------------------
* Rising edges from 0.1 us + k * 0.5 us, 1 ns long. The corners cap the step
* near 0.1 ns across each edge, which Newton needed at slow in seq_power and
* at fast in the wake bench.
.param q = 0.25n
Vclk   clks  0    pwl(0      0         {q}         {vdd/4}    {2*q}         {vdd/2}    {3*q}         {vdd*3/4}  {4*q}         {vdd}
+                     {250n} {vdd}     {250n + q}  {vdd*3/4}  {250n + 2*q}  {vdd/2}    {250n + 3*q}  {vdd/4}    {250n + 4*q}  0
+                     500n   0) r=0 td=100n
Rclk   clks  clk  200
