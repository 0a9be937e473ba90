* ---------------------------------------------------------------------------
* seq_power.sp  Sequencer on transistors through power-up and releases
* ---------------------------------------------------------------------------
.include ../build/seq/seq_always_on.spice
.include ../build/seq/seq_switched.spice

* Events, EN at the 50 % point. Rising CLK edges are at 0.1 us + k * 0.5 us.
* The first release comes 120 ns after a rising edge, the second 0.5 ns
* before one, the brief one falls 50 ns after it rises, and the last rises
* 1 us after that fall. The sleeps between them are about 1 us.
.param t_ramp         = 0.2u
.param t_release      = 1.22u
.param t_early        = 9.5995u
.param t_brief        = 17.72u
.param t_again        = 18.77u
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
.param v_en    = {vdd * powered}
Vdd    vdd   0    pwl(0 {vdd * powered} {t_ramp} {vdd * powered} {t_ramp + 2u} {vdd})

* The clock has a corner at every quarter of each 1 ns edge, and so has EN.
* EN also has a flat corner every 2 ns for 150 ns after the first release,
* which holds the step near 1 ns while VDDL ramps from zero, because steps
* of 1.2 to 2.4 ns there stopped the run at slow. EN stays low throughout
* the power-up run.
.include clock.spice
Ven    ens   0    pwl(0 0
+                     {t_release - 2*q} 0            {t_release - q} {v_en/4}         {t_release} {v_en/2}       {t_release + q} {v_en*3/4}     {t_release + 2*q} {v_en}
+                     {t_release + 2n} {v_en}    {t_release + 4n} {v_en}    {t_release + 6n} {v_en}    {t_release + 8n} {v_en}    {t_release + 10n} {v_en}
+                     {t_release + 12n} {v_en}   {t_release + 14n} {v_en}   {t_release + 16n} {v_en}   {t_release + 18n} {v_en}   {t_release + 20n} {v_en}
+                     {t_release + 22n} {v_en}   {t_release + 24n} {v_en}   {t_release + 26n} {v_en}   {t_release + 28n} {v_en}   {t_release + 30n} {v_en}
+                     {t_release + 32n} {v_en}   {t_release + 34n} {v_en}   {t_release + 36n} {v_en}   {t_release + 38n} {v_en}   {t_release + 40n} {v_en}
+                     {t_release + 42n} {v_en}   {t_release + 44n} {v_en}   {t_release + 46n} {v_en}   {t_release + 48n} {v_en}   {t_release + 50n} {v_en}
+                     {t_release + 52n} {v_en}   {t_release + 54n} {v_en}   {t_release + 56n} {v_en}   {t_release + 58n} {v_en}   {t_release + 60n} {v_en}
+                     {t_release + 62n} {v_en}   {t_release + 64n} {v_en}   {t_release + 66n} {v_en}   {t_release + 68n} {v_en}   {t_release + 70n} {v_en}
+                     {t_release + 72n} {v_en}   {t_release + 74n} {v_en}   {t_release + 76n} {v_en}   {t_release + 78n} {v_en}   {t_release + 80n} {v_en}
+                     {t_release + 82n} {v_en}   {t_release + 84n} {v_en}   {t_release + 86n} {v_en}   {t_release + 88n} {v_en}   {t_release + 90n} {v_en}
+                     {t_release + 92n} {v_en}   {t_release + 94n} {v_en}   {t_release + 96n} {v_en}   {t_release + 98n} {v_en}   {t_release + 100n} {v_en}
+                     {t_release + 102n} {v_en}  {t_release + 104n} {v_en}  {t_release + 106n} {v_en}  {t_release + 108n} {v_en}  {t_release + 110n} {v_en}
+                     {t_release + 112n} {v_en}  {t_release + 114n} {v_en}  {t_release + 116n} {v_en}  {t_release + 118n} {v_en}  {t_release + 120n} {v_en}
+                     {t_release + 122n} {v_en}  {t_release + 124n} {v_en}  {t_release + 126n} {v_en}  {t_release + 128n} {v_en}  {t_release + 130n} {v_en}
+                     {t_release + 132n} {v_en}  {t_release + 134n} {v_en}  {t_release + 136n} {v_en}  {t_release + 138n} {v_en}  {t_release + 140n} {v_en}
+                     {t_release + 142n} {v_en}  {t_release + 144n} {v_en}  {t_release + 146n} {v_en}  {t_release + 148n} {v_en}  {t_release + 150n} {v_en}
+                     {t_release_fall - 2*q} {v_en}  {t_release_fall - q} {v_en*3/4}  {t_release_fall} {v_en/2}  {t_release_fall + q} {v_en/4}  {t_release_fall + 2*q} 0
+                     {t_early - 2*q} 0              {t_early - q} {v_en/4}           {t_early} {v_en/2}         {t_early + q} {v_en*3/4}       {t_early + 2*q} {v_en}
+                     {t_early_fall - 2*q} {v_en}    {t_early_fall - q} {v_en*3/4}    {t_early_fall} {v_en/2}    {t_early_fall + q} {v_en/4}    {t_early_fall + 2*q} 0
+                     {t_brief - 2*q} 0              {t_brief - q} {v_en/4}           {t_brief} {v_en/2}         {t_brief + q} {v_en*3/4}       {t_brief + 2*q} {v_en}
+                     {t_brief_fall - 2*q} {v_en}    {t_brief_fall - q} {v_en*3/4}    {t_brief_fall} {v_en/2}    {t_brief_fall + q} {v_en/4}    {t_brief_fall + 2*q} 0
+                     {t_again - 2*q} 0              {t_again - q} {v_en/4}           {t_again} {v_en/2}         {t_again + q} {v_en*3/4}       {t_again + 2*q} {v_en}
+                     {t_again_fall - 2*q} {v_en}    {t_again_fall - q} {v_en*3/4}    {t_again_fall} {v_en/2}    {t_again_fall + q} {v_en/4}    {t_again_fall + 2*q} 0)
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
* Both runs cap the step at 5 ns. Steps of 10 ns stopped the slow run in a
* span where nothing switched.
.options reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(en) v(vddl) v(clkc) v(clk_switched) v(clear_n)
+ v(bias_on) v(fast_load) v(fast_vb) v(hold) v(plate_cm) v(plate_in) v(reset) v(valid)
+ v(load_start_done) v(vb_start_done) v(hold_open) v(plate_cm_open) v(plate_in_closed)
+ v(reset_released) v(valid_on) v(valid_off)
+ v(xsw.cycle_0_) v(xsw.cycle_1_) v(xsw.cycle_2_) v(xsw.cycle_3_) v(xsw.cycle_4_) v(xsw.cycle_5_)
+ v(xsw.cycle_6_) v(xsw.cycle_7_) v(xsw.cycle_8_) v(xsw.cycle_9_) v(xsw.cycle_10_)
tran 0.5n 3.2u 0 5n
rusage time
wrdata seq_power_up.txt v(vdd) v(en) v(vddl) v(clkc) v(clk_switched) v(clear_n)
+ v(bias_on) v(fast_load) v(fast_vb) v(hold) v(plate_cm) v(plate_in) v(reset) v(valid)
+ v(load_start_done) v(vb_start_done) v(hold_open) v(plate_cm_open) v(plate_in_closed)
+ v(reset_released) v(valid_on) v(valid_off)
+ v(xsw.cycle_0_) v(xsw.cycle_1_) v(xsw.cycle_2_) v(xsw.cycle_3_) v(xsw.cycle_4_) v(xsw.cycle_5_)
+ v(xsw.cycle_6_) v(xsw.cycle_7_) v(xsw.cycle_8_) v(xsw.cycle_9_) v(xsw.cycle_10_)

alterparam powered = 1
reset
tran 0.5n 27u 0 5n
rusage time
wrdata seq_power.txt v(vdd) v(en) v(vddl) v(clkc) v(clk_switched) v(clear_n)
+ v(bias_on) v(fast_load) v(fast_vb) v(hold) v(plate_cm) v(plate_in) v(reset) v(valid)
+ v(load_start_done) v(vb_start_done) v(hold_open) v(plate_cm_open) v(plate_in_closed)
+ v(reset_released) v(valid_on) v(valid_off)
+ v(xsw.cycle_0_) v(xsw.cycle_1_) v(xsw.cycle_2_) v(xsw.cycle_3_) v(xsw.cycle_4_) v(xsw.cycle_5_)
+ v(xsw.cycle_6_) v(xsw.cycle_7_) v(xsw.cycle_8_) v(xsw.cycle_9_) v(xsw.cycle_10_)
.endc
.end
