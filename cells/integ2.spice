* ---------------------------------------------------------------------------
* integ2.spice  second Gm-C integrator with coupling caps and DAC2
* ---------------------------------------------------------------------------

.subckt integ2 VDD VSS X1P X1N X2P X2N VCM IT2 ID2 IC2 IV2
+ BIAS_ON FAST_LOAD FAST_VB HOLD RESET YP YN

* Ratioed mirrors are built from equal fingers. In weak inversion the current
* per micron of these devices moves by up to 50 % with finger width.

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------

* bias enable
XMI1P  BIAS_OFF   BIAS_ON    VDD       VDD       sg13_lv_pmos w=0.5u l=0.13u
XMI1N  BIAS_OFF   BIAS_ON    VSS       VSS       sg13_lv_nmos w=0.3u l=0.13u

* DAC steering, NOR(YP, RESET) and NOR(YN, RESET)
* A low output turns its pMOS steering switch on, so RESET parks both sides on.
XMG1A  STEER_NA   YP         VDD       VDD       sg13_lv_pmos w=1u   l=0.13u
XMG1B  STEER_N    RESET      STEER_NA  VDD       sg13_lv_pmos w=1u   l=0.13u
XMG1C  STEER_N    YP         VSS       VSS       sg13_lv_nmos w=0.3u l=0.13u
XMG1D  STEER_N    RESET      VSS       VSS       sg13_lv_nmos w=0.3u l=0.13u
XMG2A  STEER_PA   YN         VDD       VDD       sg13_lv_pmos w=1u   l=0.13u
XMG2B  STEER_P    RESET      STEER_PA  VDD       sg13_lv_pmos w=1u   l=0.13u
XMG2C  STEER_P    YN         VSS       VSS       sg13_lv_nmos w=0.3u l=0.13u
XMG2D  STEER_P    RESET      VSS       VSS       sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Coupling capacitors and hold switches
* ---------------------------------------------------------------------------

* Cin and Cg, 1 pF each, alpha 0.475 with the pair's gate
* Gm2 offset and droop are divided by the first integrator's gain, so small
* capacitors are enough. Each X1 node sees about 0.5 pF.
XCINP  X1P        GATE_P     cap_cmim w=25.7u l=25.7u
XCINN  X1N        GATE_N     cap_cmim w=25.7u l=25.7u
XCGP   GATE_P     VSS        cap_cmim w=25.7u l=25.7u
XCGN   GATE_N     VSS        cap_cmim w=25.7u l=25.7u

* hold switches to VB2, long L for low leakage when open at negative VGS
XMHP   GATE_P     HOLD       IV2       VSS       sg13_lv_nmos w=0.5u l=2u
XMHN   GATE_N     HOLD       IV2       VSS       sg13_lv_nmos w=0.5u l=2u

* ---------------------------------------------------------------------------
* Gm2 pair
* ---------------------------------------------------------------------------

* IT2 pin diode and pull-up
XMT0   IT2        IT2        VDD       VDD       sg13_lv_pmos w=20u  l=10u ng=2
XMT0U  IT2        BIAS_ON    VDD       VDD       sg13_lv_pmos w=0.5u l=0.13u

* split tails, 2.5 uA each, W/L 2 stays saturated at VSD 0.25 V
XMTP   SRC_P      IT2        VDD       VDD       sg13_lv_pmos w=20u  l=10u ng=2
XMTN   SRC_N      IT2        VDD       VDD       sg13_lv_pmos w=20u  l=10u ng=2

* pair, gm near 46 uS at 2.5 uA, L 2u for output resistance
* GATE_P drives X2N so that a positive X1 differential raises X2P against X2N.
XM1    X2N        GATE_P     SRC_P     SRC_P     sg13_lv_pmos w=20u  l=2u ng=5
XM2    X2P        GATE_N     SRC_N     SRC_N     sg13_lv_pmos w=20u  l=2u ng=5

* Rdeg 72 kOhm, set for ID2 = Gm2 x 0.12 V at typical (D near 2.7)
XRDEG  SRC_P      SRC_N      VSS       rppd w=0.5u l=140u

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* cascodes, W/L 2 per finger for a low VGS so X2 may fall to 0.35 V
XMCP   X2P        VCASN      LOAD_P    VSS       sg13_lv_nmos w=12u  l=2u ng=3
XMCN   X2N        VCASN      LOAD_N    VSS       sg13_lv_nmos w=12u  l=2u ng=3

* loads, 3 uA each (tail plus half of DAC2), three fingers of the master
XMLP   LOAD_P     VLOAD      VSS       VSS       sg13_lv_nmos w=3u   l=2u ng=3
XMLN   LOAD_N     VLOAD      VSS       VSS       sg13_lv_nmos w=3u   l=2u ng=3

* load master, one finger at 1 uA from CMFB2
* The 0.12 V across XRCB lifts VCASN above VLOAD with the same current, so the
* cascodes never starve while the loads are on.
XRCB   VCASN      VLOAD      VSS       rppd w=0.5u l=240u
XMCD   VLOAD      VCASN      LOAD_M    VSS       sg13_lv_nmos w=4u   l=2u
XMLD   LOAD_M     VLOAD      VSS       VSS       sg13_lv_nmos w=1u   l=2u
XMLDD  VLOAD      BIAS_OFF   VSS       VSS       sg13_lv_nmos w=0.3u l=0.13u
XMCDD  VCASN      BIAS_OFF   VSS       VSS       sg13_lv_nmos w=0.3u l=0.13u

* load fast start, about 10 uA into ten master fingers
* XMFL0 is short to keep its drain swing off the IC2 node. A 1000 um2 device
* here kicked VB2 by about 70 mV when FAST_LOAD fell.
XMFL0  FAST_L1    IC2        VDD       VDD       sg13_lv_pmos w=20u  l=2u ng=2
XMFL1  FAST_L1    FAST_LOAD  VLOAD     VSS       sg13_lv_nmos w=2u   l=0.13u
XMFL2  VLOAD      FAST_LOAD  FAST_L2   VSS       sg13_lv_nmos w=2u   l=0.13u
XMFL3  FAST_L2    VLOAD      VSS       VSS       sg13_lv_nmos w=10u  l=2u ng=10

* ---------------------------------------------------------------------------
* CMFB2
* ---------------------------------------------------------------------------

* IC2 pin diode and pull-up
XMC0   IC2        IC2        VDD       VDD       sg13_lv_pmos w=20u  l=10u ng=2
XMC0U  IC2        BIAS_ON    VDD       VDD       sg13_lv_pmos w=0.5u l=0.13u

* tails, 1 uA per pair, one finger of the pin diode
XMCTA  CM_SA      IC2        VDD       VDD       sg13_lv_pmos w=10u  l=10u
XMCTB  CM_SB      IC2        VDD       VDD       sg13_lv_pmos w=10u  l=10u

* sense pairs, weak inversion for tail headroom at 0.45 V (slow)
XMSA1  VSS        X2P        CM_SA     CM_SA     sg13_lv_pmos w=8u   l=1u
XMSA2  VCASN      VCM        CM_SA     CM_SA     sg13_lv_pmos w=8u   l=1u
XMSB1  VSS        X2N        CM_SB     CM_SB     sg13_lv_pmos w=8u   l=1u
XMSB2  VCASN      VCM        CM_SB     CM_SB     sg13_lv_pmos w=8u   l=1u

* ---------------------------------------------------------------------------
* VB2 replica
* ---------------------------------------------------------------------------

* replica pair device at 1 uA, source 0.25 V below VDD
* The IV2 pin is the replica drain and carries VB2 to the hold switches.
XRVB   VDD        VB2_SRC    VSS       rppd w=0.5u l=486u
XMVR   IV2        IV2        VB2_SRC   VB2_SRC   sg13_lv_pmos w=8u   l=2u ng=2
XMVRU  IV2        BIAS_ON    VDD       VDD       sg13_lv_pmos w=0.5u l=0.13u

* VB2 fast start, the same replica at 20 uA
XRFV   VDD        FAST_V1    VSS       rppd w=1u   l=48.3u
XMFV1  FAST_V2    FAST_V2    FAST_V1   FAST_V1   sg13_lv_pmos w=160u l=2u ng=40
XMFV2  FAST_V2    FAST_VB    IV2       VSS       sg13_lv_nmos w=4u   l=0.13u
XMFV3  FAST_V2    FAST_VB    FAST_V3   VSS       sg13_lv_nmos w=1u   l=0.13u
XMFV4  FAST_V3    FAST_NREF  VSS       VSS       sg13_lv_nmos w=20u  l=4u ng=10

* fast-start sink reference, 2 uA from IC2 into one tenth of the sink
XMFR0  FAST_R1    IC2        VDD       VDD       sg13_lv_pmos w=20u  l=10u ng=2
XMFR1  FAST_R1    FAST_VB    FAST_NREF VSS       sg13_lv_nmos w=1u   l=0.13u
XMFR2  FAST_NREF  FAST_NREF  VSS       VSS       sg13_lv_nmos w=2u   l=4u

* ---------------------------------------------------------------------------
* Integrating capacitors and reset
* ---------------------------------------------------------------------------

* C2, 9.8 pF per side for 50 mV of X2 differential per unit
XC2P1  X2P        VSS        cap_cmim w=57u l=57u
XC2P2  X2P        VSS        cap_cmim w=57u l=57u
XC2N1  X2N        VSS        cap_cmim w=57u l=57u
XC2N2  X2N        VSS        cap_cmim w=57u l=57u

XMRST  X2P        RESET      X2N       VSS       sg13_lv_nmos w=1u   l=0.5u

* ---------------------------------------------------------------------------
* DAC2
* ---------------------------------------------------------------------------

* ID2 pin, cascoded diode biased by its own 0.15 V resistor drop
* The drop is kept small so that the pin stays above 0.3 V at slow.
XMD0   DAC_M0     DAC_G      VDD       VDD       sg13_lv_pmos w=8u   l=10u
XMDC0  DAC_G      ID2        DAC_M0    VDD       sg13_lv_pmos w=8u   l=2u
XRDC   DAC_G      ID2        VSS       rppd w=0.5u l=292u
XMD0U  DAC_G      BIAS_ON    VDD       VDD       sg13_lv_pmos w=0.5u l=0.13u

* DAC source, 1 uA, flat within 0.01 % for X2 from 0.3 to 0.6 V (slow)
XMD1   DAC_M1     DAC_G      VDD       VDD       sg13_lv_pmos w=8u   l=10u
XMDC1  DAC_OUT    ID2        DAC_M1    VDD       sg13_lv_pmos w=8u   l=2u

* steering, YP = 1 sources into X2N
XMSP   X2P        STEER_P    DAC_OUT   VDD       sg13_lv_pmos w=1u   l=0.5u
XMSN   X2N        STEER_N    DAC_OUT   VDD       sg13_lv_pmos w=1u   l=0.5u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

* wire load estimate
CWX2P  X2P        VSS        20f
CWX2N  X2N        VSS        20f
CWGP   GATE_P     VSS        5f
CWGN   GATE_N     VSS        5f
CWSP   SRC_P      VSS        5f
CWSN   SRC_N      VSS        5f
CWVB   IV2        VSS        20f
CWVL   VLOAD      VSS        10f

.ends integ2
