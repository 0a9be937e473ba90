* ---------------------------------------------------------------------------
* seq_power.sp  Sequencer on transistors through power-up and releases
* ---------------------------------------------------------------------------
.include ../build/seq/seq_always_on.spice
.include ../build/seq/seq_switched.spice

* Events, EN at the 50 % point. Rising CLK edges are at 0.1 us + k * 0.5 us.
.param t_ramp         = 0.2u
.param t_release      = 4.22u
.param t_early        = 14.0995u
.param t_brief        = 23.22u
.param t_again        = 24.27u
.param t_release_fall = {t_release + 7.2805u}
.param t_early_fall   = {t_early + 7.3005u}
.param t_brief_fall   = {t_brief + 50.5n}
.param t_again_fall   = {t_again + 7.2305u}

* supply and inputs
* The first run ramps VDD with EN low, which is the macro's only reset. The
* second starts powered: at slow, the ramp left floating nodes in the clock
* gate and the flops above their rail, and every later run stopped at a
* clock edge with a step of 1e-21 s.
.param powered = 0
Vdd    vdd   0    pwl(0 {vdd * powered} {t_ramp} {vdd * powered} {t_ramp + 2u} {vdd})

* The clock has a corner at every quarter of each 1 ns edge, and so has EN.
.include clock.spice
Ven    ens   0    pwl(0 0
+                     {t_release - 2*q} 0           {t_release - q} {vdd/4}         {t_release} {vdd/2}       {t_release + q} {vdd*3/4}     {t_release + 2*q} {vdd}
+                     {t_release_fall - 2*q} {vdd}  {t_release_fall - q} {vdd*3/4}  {t_release_fall} {vdd/2}  {t_release_fall + q} {vdd/4}  {t_release_fall + 2*q} 0
+                     {t_early - 2*q} 0             {t_early - q} {vdd/4}           {t_early} {vdd/2}         {t_early + q} {vdd*3/4}       {t_early + 2*q} {vdd}
+                     {t_early_fall - 2*q} {vdd}    {t_early_fall - q} {vdd*3/4}    {t_early_fall} {vdd/2}    {t_early_fall + q} {vdd/4}    {t_early_fall + 2*q} 0
+                     {t_brief - 2*q} 0             {t_brief - q} {vdd/4}           {t_brief} {vdd/2}         {t_brief + q} {vdd*3/4}       {t_brief + 2*q} {vdd}
+                     {t_brief_fall - 2*q} {vdd}    {t_brief_fall - q} {vdd*3/4}    {t_brief_fall} {vdd/2}    {t_brief_fall + q} {vdd/4}    {t_brief_fall + 2*q} 0
+                     {t_again - 2*q} 0             {t_again - q} {vdd/4}           {t_again} {vdd/2}         {t_again + q} {vdd*3/4}       {t_again + 2*q} {vdd}
+                     {t_again_fall - 2*q} {vdd}    {t_again_fall - q} {vdd*3/4}    {t_again_fall} {vdd/2}    {t_again_fall + q} {vdd/4}    {t_again_fall + 2*q} 0)
Ren    ens   en   200

* logic as in the top netlist
XAON   vdd 0 clk en load_start_done vb_start_done hold_open plate_cm_open plate_in_closed
+      reset_released valid_on valid_off clkc clk_switched clear_n bias_on fast_load fast_vb
+      hold plate_cm plate_in reset valid seq_always_on
XSW    vddl 0 clk_switched clear_n load_start_done vb_start_done hold_open plate_cm_open
+      plate_in_closed reset_released valid_on valid_off seq_switched
XPWR   vdd 0 en vddl logic_power

* wires and loads, a switch gate and its wire on each control
Cclk   clk       0 50f
Cen    en        0 20f
Cclkc  clkc      0 30f
Cbias  bias_on   0 30f
Cfl    fast_load 0 30f
Cfv    fast_vb   0 30f
Chold  hold      0 30f
Cpcm   plate_cm  0 30f
Cpin   plate_in  0 30f
Crst   reset     0 30f
Cvalid valid     0 30f

* The looser reltol of the other benches stopped this run at a clock edge
* at typical and at fast. The 1 TOhm shunt on every node is as in mod_dc.
.options reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(en) v(vddl) v(clkc) v(clk_switched) v(clear_n)
+ v(bias_on) v(fast_load) v(fast_vb) v(hold) v(plate_cm) v(plate_in) v(reset) v(valid)
+ v(load_start_done) v(vb_start_done) v(hold_open) v(plate_cm_open) v(plate_in_closed)
+ v(reset_released) v(valid_on) v(valid_off)
+ v(xsw.cycle_0_) v(xsw.cycle_1_) v(xsw.cycle_2_) v(xsw.cycle_3_) v(xsw.cycle_4_) v(xsw.cycle_5_)
+ v(xsw.cycle_6_) v(xsw.cycle_7_) v(xsw.cycle_8_) v(xsw.cycle_9_) v(xsw.cycle_10_)
tran 0.5n 4u 0 1n
wrdata seq_power_up.txt v(vdd) v(en) v(vddl) v(clkc) v(clk_switched) v(clear_n)
+ v(bias_on) v(fast_load) v(fast_vb) v(hold) v(plate_cm) v(plate_in) v(reset) v(valid)
+ v(load_start_done) v(vb_start_done) v(hold_open) v(plate_cm_open) v(plate_in_closed)
+ v(reset_released) v(valid_on) v(valid_off)
+ v(xsw.cycle_0_) v(xsw.cycle_1_) v(xsw.cycle_2_) v(xsw.cycle_3_) v(xsw.cycle_4_) v(xsw.cycle_5_)
+ v(xsw.cycle_6_) v(xsw.cycle_7_) v(xsw.cycle_8_) v(xsw.cycle_9_) v(xsw.cycle_10_)

alterparam powered = 1
reset
tran 0.5n 33u 0 1n
wrdata seq_power.txt v(vdd) v(en) v(vddl) v(clkc) v(clk_switched) v(clear_n)
+ v(bias_on) v(fast_load) v(fast_vb) v(hold) v(plate_cm) v(plate_in) v(reset) v(valid)
+ v(load_start_done) v(vb_start_done) v(hold_open) v(plate_cm_open) v(plate_in_closed)
+ v(reset_released) v(valid_on) v(valid_off)
+ v(xsw.cycle_0_) v(xsw.cycle_1_) v(xsw.cycle_2_) v(xsw.cycle_3_) v(xsw.cycle_4_) v(xsw.cycle_5_)
+ v(xsw.cycle_6_) v(xsw.cycle_7_) v(xsw.cycle_8_) v(xsw.cycle_9_) v(xsw.cycle_10_)
.endc
.end
