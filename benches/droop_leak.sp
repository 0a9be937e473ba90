* ---------------------------------------------------------------------------
* droop_leak.sp  Held-gate leakage of integ1 by device
* ---------------------------------------------------------------------------

.include ../cells/integ1.spice
.include ../cells/bias.spice

.param alpha = 0.48
.param swing = 0.2
.csparam alpha = {alpha}
.csparam swing = {swing}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}
VCMI   VCMI  0     0.6

* VCM from the bias block with the host's reference source; its current
* outputs sink from VDD
.include iref_source.spice
XREF   VDD 0 IREF_HOST iref_source
VPIREF IREF_HOST IREF 0
VTRIM  TRIM1 0     {vdd}
VTRIM0 TRIM0 0     0
XBIAS  VDD 0 IREF BIAS_ON TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0
+      VDD VDD VDD VDD VDD VDD VDD VDD VCM bias

IIT1   IT1   0     5u
RIT1   IT1   0     10meg
IID1   ID1   0     4u
RID1   ID1   0     10meg
IIC1   IC1   0     2u
RIC1   IC1   0     10meg
IIV1   IV1   0     1u
RIV1   IV1   0     10meg

* ---------------------------------------------------------------------------
* Controls after the hold sequence, reset on
* ---------------------------------------------------------------------------

VBON   BIAS_ON   0  {vdd}
VFV    FAST_VB   0  0
VHOLD  HOLD      0  0
VPCM   PLATE_CM  0  0
VPIN   PLATE_IN  0  {vdd}
VRST   RESET     0  {vdd}
VYP    YP        0  0
VYN    YN        0  {vdd}

* ---------------------------------------------------------------------------
* Input and forced held gates
* ---------------------------------------------------------------------------

* The caps are open at DC, so the plates only set the state, and the gates
* are forced: every device current into a held gate is read at the gate
* voltage that the input gives it.
VINP   INP   0     0.6
VINN   INN   0     0.6
VGP    GP    0     0.8 ac 1
VGN    GN    0     0.8
RGP    GP    XDUT.GATE_P  1m
RGN    GN    XDUT.GATE_N  1m

XDUT   VDD 0 INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

CX2P   X1P   0     2p
CX2N   X1N   0     2p

* The running state's operating point needs more than the default 100
* iterations, because the preset and fast-start legs are off.
.options method=gear reltol=1e-4 itl1=1000

.control
set num_threads=1

* held value, VB1 with the gates where HOLD left them
op
let vb1 = v(xdut.vb1)
set vhold = "$&vb1"
alter vgp dc = $vhold
alter vgn dc = $vhold
op
let vb1 = v(xdut.vb1)
set vhold = "$&vb1"
echo "vhold = $vhold"

* Each device current into a held gate, out of the node positive: the pair's
* gate to source, drain and bulk, and at the hold switch's held end its
* channel, gate overlap tunnelling, GIDL and junction. The pMOS figures are
* in the model's n-type sign. Read at rest and at full scale, side P less
* side N.
alter vgp dc = $vhold
alter vgn dc = $vhold
op
let total     = -i(vgp) + i(vgn)
let pair_s    = -@n.xdut.xm1.nsg13_lv_pmos[igs] + @n.xdut.xm2.nsg13_lv_pmos[igs]
let pair_d    = -@n.xdut.xm1.nsg13_lv_pmos[igd] + @n.xdut.xm2.nsg13_lv_pmos[igd]
let pair_b    = -@n.xdut.xm1.nsg13_lv_pmos[igb] + @n.xdut.xm2.nsg13_lv_pmos[igb]
let pair_cs   = -@n.xdut.xm1.nsg13_lv_pmos[igcs] + @n.xdut.xm2.nsg13_lv_pmos[igcs]
let pair_cd   = -@n.xdut.xm1.nsg13_lv_pmos[igcd] + @n.xdut.xm2.nsg13_lv_pmos[igcd]
let hold_all  = @n.xdut.xmhp.nsg13_lv_nmos[ide] - @n.xdut.xmhn.nsg13_lv_nmos[ide]
let hold_ch   = @n.xdut.xmhp.nsg13_lv_nmos[ids] - @n.xdut.xmhn.nsg13_lv_nmos[ids]
let hold_ov   = -@n.xdut.xmhp.nsg13_lv_nmos[igd] + @n.xdut.xmhn.nsg13_lv_nmos[igd]
let hold_gidl = @n.xdut.xmhp.nsg13_lv_nmos[igidl] - @n.xdut.xmhn.nsg13_lv_nmos[igidl]
let hold_jn   = @n.xdut.xmhp.nsg13_lv_nmos[ijd] - @n.xdut.xmhn.nsg13_lv_nmos[ijd]
let rest_p    = -i(vgp)
let pair_p    = -@n.xdut.xm1.nsg13_lv_pmos[ige]
let hold_p    = @n.xdut.xmhp.nsg13_lv_nmos[ide]
echo "rest_p = $&rest_p"
echo "rest_pair_p = $&pair_p"
echo "rest_hold_p = $&hold_p"
set rest_total = "$&total"
set rest_pair_s = "$&pair_s"
set rest_pair_d = "$&pair_d"
set rest_pair_b = "$&pair_b"
set rest_pair_cs = "$&pair_cs"
set rest_pair_cd = "$&pair_cd"
set rest_hold_all = "$&hold_all"
set rest_hold_ch = "$&hold_ch"
set rest_hold_ov = "$&hold_ov"
set rest_hold_gidl = "$&hold_gidl"
set rest_hold_jn = "$&hold_jn"

* full scale: the plates at the inputs, each gate alpha * swing from its held value
alter vinp dc = 0.6 + swing
alter vinn dc = 0.6 - swing
alter vgp dc = $vhold + alpha * swing
alter vgn dc = $vhold - alpha * swing
op
let total     = -i(vgp) + i(vgn)
let pair_s    = -@n.xdut.xm1.nsg13_lv_pmos[igs] + @n.xdut.xm2.nsg13_lv_pmos[igs]
let pair_d    = -@n.xdut.xm1.nsg13_lv_pmos[igd] + @n.xdut.xm2.nsg13_lv_pmos[igd]
let pair_b    = -@n.xdut.xm1.nsg13_lv_pmos[igb] + @n.xdut.xm2.nsg13_lv_pmos[igb]
let pair_cs   = -@n.xdut.xm1.nsg13_lv_pmos[igcs] + @n.xdut.xm2.nsg13_lv_pmos[igcs]
let pair_cd   = -@n.xdut.xm1.nsg13_lv_pmos[igcd] + @n.xdut.xm2.nsg13_lv_pmos[igcd]
let hold_all  = @n.xdut.xmhp.nsg13_lv_nmos[ide] - @n.xdut.xmhn.nsg13_lv_nmos[ide]
let hold_ch   = @n.xdut.xmhp.nsg13_lv_nmos[ids] - @n.xdut.xmhn.nsg13_lv_nmos[ids]
let hold_ov   = -@n.xdut.xmhp.nsg13_lv_nmos[igd] + @n.xdut.xmhn.nsg13_lv_nmos[igd]
let hold_gidl = @n.xdut.xmhp.nsg13_lv_nmos[igidl] - @n.xdut.xmhn.nsg13_lv_nmos[igidl]
let hold_jn   = @n.xdut.xmhp.nsg13_lv_nmos[ijd] - @n.xdut.xmhn.nsg13_lv_nmos[ijd]
let vsrc_p = v(xdut.src_p)
let vx1p = v(x1p)
echo "vsrc_p = $&vsrc_p"
echo "vx1p = $&vx1p"

* conductance per held gate, differential, in pS
let dv = 2 * alpha * swing
let g_total_ps = 1e12 * (total - $rest_total) / dv
let g_pair_s_ps = 1e12 * (pair_s - $rest_pair_s) / dv
let g_pair_d_ps = 1e12 * (pair_d - $rest_pair_d) / dv
let g_pair_b_ps = 1e12 * (pair_b - $rest_pair_b) / dv
let g_pair_cs_ps = 1e12 * (pair_cs - $rest_pair_cs) / dv
let g_pair_cd_ps = 1e12 * (pair_cd - $rest_pair_cd) / dv
let g_hold_all_ps = 1e12 * (hold_all - $rest_hold_all) / dv
let g_hold_ch_ps = 1e12 * (hold_ch - $rest_hold_ch) / dv
let g_hold_ov_ps = 1e12 * (hold_ov - $rest_hold_ov) / dv
let g_hold_gidl_ps = 1e12 * (hold_gidl - $rest_hold_gidl) / dv
let g_hold_jn_ps = 1e12 * (hold_jn - $rest_hold_jn) / dv
let g_parts_ps = g_pair_s_ps + g_pair_d_ps + g_pair_b_ps + g_hold_ch_ps + g_hold_ov_ps + g_hold_gidl_ps + g_hold_jn_ps
echo "g_total_ps = $&g_total_ps"
echo "g_pair_s_ps = $&g_pair_s_ps"
echo "g_pair_d_ps = $&g_pair_d_ps"
echo "g_pair_b_ps = $&g_pair_b_ps"
echo "g_pair_cs_ps = $&g_pair_cs_ps"
echo "g_pair_cd_ps = $&g_pair_cd_ps"
echo "g_hold_all_ps = $&g_hold_all_ps"
echo "g_hold_ch_ps = $&g_hold_ch_ps"
echo "g_hold_ov_ps = $&g_hold_ov_ps"
echo "g_hold_gidl_ps = $&g_hold_gidl_ps"
echo "g_hold_jn_ps = $&g_hold_jn_ps"
echo "g_parts_ps = $&g_parts_ps"
set g_total = "$&g_total_ps"

* time constant of the held node, its capacitance from the gate's admittance
ac lin 1 1k 1k
let cnode = imag(-i(vgp)) / (2 * pi * 1e3)
let cnode_pf = 1e12 * cnode
let tau_ms = 1e15 * cnode / $g_total
echo "cnode_pf = $&cnode_pf"
echo "tau_ms = $&tau_ms"
.endc

.end
