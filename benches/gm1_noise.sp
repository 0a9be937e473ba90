* ---------------------------------------------------------------------------
* gm1_noise.sp  Gm1 input-referred noise from .noise
* ---------------------------------------------------------------------------

.include ../cells/integ1.spice
.include ../cells/bias.spice

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

VDD    VDD   0     {vdd}
VCMI   VCMI  0     0.6

* bias block with the host's reference source; its unused legs sink from VDD
.include iref_source.spice
XREF   VDD 0 IREF_HOST iref_source
VPIREF IREF_HOST IREF 0
VTRIM  TRIM1 0     {vdd}
VTRIM0 TRIM0 0     0
XBIAS  VDD 0 IREF BIAS_ON TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0 TRIM1 TRIM0 TRIM0
+      IT1 VDD ID1 VDD IC1 VDD IV1 VDD VCM bias

* ---------------------------------------------------------------------------
* Controls after wake-up, DAC1 steered to one side
* ---------------------------------------------------------------------------

VBON   BIAS_ON   0  {vdd}
VFV    FAST_VB   0  0
VHOLD  HOLD      0  0
VPCM   PLATE_CM  0  0
VPIN   PLATE_IN  0  {vdd}
VRST   RESET     0  0
VYP    YP        0  {vdd}
VYN    YN        0  0

* ---------------------------------------------------------------------------
* Differential input
* ---------------------------------------------------------------------------

VIN    SIG   0     dc 0 ac 1
EINP   INP   VCMI  SIG 0  0.5
EINN   INN   VCMI  SIG 0 -0.5

* ---------------------------------------------------------------------------
* Device under test, outputs held at VCM
* ---------------------------------------------------------------------------

XDUT   VDD 0 INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

* The held gates have no DC path once HOLD is open. An inductor to VB1 puts
* them where HOLD leaves them and is open across the band (6e11 Ohm at
* 100 Hz against the 70 pF node's 23 MOhm). A resistor tie would carry their
* gate leakage and leave them off VB1 at fast.
LGP    XDUT.GATE_P  XDUT.VB1  1g
LGN    XDUT.GATE_N  XDUT.VB1  1g

* X1 sits where CMFB1 holds it. A buffer keeps the sources' current off VCM.
EX1    X1CM  0     VCM 0  1
VX1P   X1P   X1CM  0
VX1N   X1N   X1CM  0

* differential output current into a noiseless 1 Ohm
FOUTP  0     IOUT  VX1P  1
FOUTN  IOUT  0     VX1N  1
ROUT   IOUT  0     1 noisy=0

* With the preset and fast-start legs off, their nodes are set only by
* leakage, and the operating point fell back to a transient one, which left
* the held gates 31 mV below VB1 at slow. More iterations and a 1 TOhm shunt
* on every node let it converge at every corner. The shunts, about ten of
* them on each held gate with the kit's capacitor and MOS inner nodes, move
* both held gates about 5 mV together, and the noise by under 0.1 %.
.options klu=0 itl1=1000 rshunt=1e12

.control
set num_threads=1
noise v(IOUT) VIN dec 40 100 8k 1
rusage time
wrdata gm1_noise_density.txt noise1.inoise_spectrum
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
print all > shares.txt
.endc

.end
