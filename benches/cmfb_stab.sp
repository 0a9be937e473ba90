* ---------------------------------------------------------------------------
* cmfb_stab.sp  Common-mode loop phase margins of both integrators
* ---------------------------------------------------------------------------
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/bias.spice
.include iref_source.spice

* Each CMFB compares its output common mode with VCM in the same pairs, so
* the closed-loop response H = Xcm / VCM is T / (1 + T) and the loop gain is
* T = H / (1 - H), with no source inside a block. Near crossover this agrees
* with a cut loop (checked once on integ2 within 0.5 deg); at low frequency,
* where 1 - H is small, T is not accurate. Each integrator has a bias block
* of its own, whose VCM reaches it through the 0 V source that carries the
* injection, so that neither loop's injection reaches the other.

VDD    vdd        0          {vdd}

* ---------------------------------------------------------------------------
* integ1, reset on, with integ2's input as load
* ---------------------------------------------------------------------------
VCMI1  vcmi1      0          0.6
RINP1  vcmi1      inp1       1k
RINN1  vcmi1      inn1       1k
VINJ1  vcm_b1     vcm1       dc 0 ac 1

XREF1  vdd 0 iref1_host iref_source
VPIREF1 iref1_host iref1 0
XBIAS1 vdd 0 iref1 on1 on1 off1 off1 on1 off1 off1 on1 off1 off1 on1 off1 off1
+      it1 vdd id1 vdd ic1 vdd iv1 vdd vcm_b1 bias

VON1   on1        0          {vdd}
VOFF1  off1       0          0

XINT1  vdd 0 inp1 inn1 vcmi1 x1p x1n vcm1 it1 id1 ic1 iv1
+      on1 off1 on1 off1 on1 on1 on1 off1 integ1

CX2P   x1p        0          2p
CX2N   x1n        0          2p

* ---------------------------------------------------------------------------
* integ2, reset on, driven from integ1's output impedance, comparator load
* ---------------------------------------------------------------------------
VINJ2  vcm_b2     vcm2       dc 0 ac 1
EX1    x1s        0          vcm_b2     0          1
RX1P   x1s        x1p2       100k
RX1N   x1s        x1n2       100k
CX1P   x1p2       0          21p
CX1N   x1n2       0          21p

XREF2  vdd 0 iref2_host iref_source
VPIREF2 iref2_host iref2 0
XBIAS2 vdd 0 iref2 on1 on1 off1 off1 on1 off1 off1 on1 off1 off1 on1 off1 off1
+      vdd it2 vdd id2 vdd ic2 vdd iv2 vcm_b2 bias

XINT2  vdd 0 x1p2 x1n2 x2p x2n vcm2 it2 id2 ic2 iv2
+      on1 off1 off1 on1 on1 on1 off1 integ2

CCMPP  x2p        0          30f
CCMPN  x2n        0          30f

.options klu=0

* A 1 TOhm shunt on every node lets the operating point converge by gmin
* stepping, as in the whole-macro decks; without it ngspice reached it only
* through its transient fallback. At 1 pA a volt it loads no node of either loop.
.options rshunt=1e12

.control
set num_threads=1
ac dec 100 10 1g
rusage time

let loop1  = ((v(x1p) + v(x1n)) / (2 * v(vcm1))) / (1 - (v(x1p) + v(x1n)) / (2 * v(vcm1)))
let mag1   = db(loop1)
let phase1 = 180 / pi * cph(loop1)
meas ac fu1 when mag1=0 fall=1
meas ac ph1 find phase1 at=fu1
let pm1_deg = 180 + ph1
echo "pm1_deg = $&pm1_deg"
let fu1_khz = fu1 / 1000
echo "fu1_khz = $&fu1_khz"

let loop2  = ((v(x2p) + v(x2n)) / (2 * v(vcm2))) / (1 - (v(x2p) + v(x2n)) / (2 * v(vcm2)))
let mag2   = db(loop2)
let phase2 = 180 / pi * cph(loop2)
meas ac fu2 when mag2=0 fall=1
meas ac ph2 find phase2 at=fu2
let pm2_deg = 180 + ph2
echo "pm2_deg = $&pm2_deg"
let fu2_khz = fu2 / 1000
echo "fu2_khz = $&fu2_khz"
.endc

.end
