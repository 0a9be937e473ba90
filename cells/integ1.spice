* ---------------------------------------------------------------------------
* integ1.spice  first Gm-C integrator with attenuator and DAC1
* ---------------------------------------------------------------------------

.subckt integ1 VDD VSS INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+ BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN

* ---------------------------------------------------------------------------
* Control logic
* ---------------------------------------------------------------------------

* bias enable
* Minimum widths throughout the logic, because every off device leaks a few
* nA at fast and 85 C and the block has 30 nA in sleep.
XMI1P  BIAS_OFF   BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMI1N  BIAS_OFF   BIAS_ON    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* plate controls
XMI2P  PLATE_CMB  PLATE_CM   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMI2N  PLATE_CMB  PLATE_CM   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMI3P  PLATE_INB  PLATE_IN   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMI3N  PLATE_INB  PLATE_IN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* fast-start control
XMI4P  FAST_VBB   FAST_VB    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMI4N  FAST_VBB   FAST_VB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* preset enable, PLATE_CM and BIAS_ON
* PLATE_CM is high asleep too, so the preset and the load fast start take
* BIAS_ON as well; on PLATE_CM alone their legs leaked 0.27 uA at fast, 85 C.
XMI5A  PRESETB    PLATE_CM   VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMI5B  PRESETB    BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMI5C  PRESETB    PLATE_CM   PRESET_M VSS sg13_lv_nmos w=0.3u l=0.13u
XMI5D  PRESET_M   BIAS_ON    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMI6P  PRESET     PRESETB    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMI6N  PRESET     PRESETB    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* DAC steering, NOR(YP, RESET) and NOR(YN, RESET)
* A low output turns its pMOS steering switch on, so RESET parks both sides on.
XMG1A  STEER_NA   YP         VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMG1B  STEER_N    RESET      STEER_NA VDD sg13_lv_pmos w=0.3u l=0.13u
XMG1C  STEER_N    YP         VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMG1D  STEER_N    RESET      VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMG2A  STEER_PA   YN         VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
XMG2B  STEER_P    RESET      STEER_PA VDD sg13_lv_pmos w=0.3u l=0.13u
XMG2C  STEER_P    YN         VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XMG2D  STEER_P    RESET      VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* ---------------------------------------------------------------------------
* Input plates and attenuator
* ---------------------------------------------------------------------------

* plate switches to VCMI
* L = 1 um has a lower threshold than minimum length, so the gate stays in
* strong inversion over 0.3 to 0.9 V at slow (2.2 kOhm at worst, near 0.7 V).
XMCMPN PLATE_P    PLATE_CM   VCMI VSS  sg13_lv_nmos w=10u l=1u
XMCMPP PLATE_P    PLATE_CMB  VCMI VDD  sg13_lv_pmos w=20u l=1u
XMCMNN PLATE_N    PLATE_CM   VCMI VSS  sg13_lv_nmos w=10u l=1u
XMCMNP PLATE_N    PLATE_CMB  VCMI VDD  sg13_lv_pmos w=20u l=1u

* plate switches to inputs
XMINPN PLATE_P    PLATE_IN   INP  VSS  sg13_lv_nmos w=10u l=1u
XMINPP PLATE_P    PLATE_INB  INP  VDD  sg13_lv_pmos w=20u l=1u
XMINNN PLATE_N    PLATE_IN   INN  VSS  sg13_lv_nmos w=10u l=1u
XMINNP PLATE_N    PLATE_INB  INN  VDD  sg13_lv_pmos w=20u l=1u

* Cin 33.8 pF and Cg 34.9 pF a side, alpha 0.483 as drawn
* The pair's gate tunnelling sets the droop, and the held node's time
* constant follows its size, so the node is 3.4 times the first cut's 20 pF,
* which takes the droop at full scale from 7.0 to 2.1 mV at fast, 85 C. The
* larger node also lowers the gate tunnelling shot noise. Cg's units are
* 1.6 % wider than Cin's, so that the node's fixed share (pair, wiring and
* the neutralising caps, which are not scaled with the units) leaves alpha
* where the 20 pF node had it.
* Eight units a cap, 4.222 pF for Cin and 4.358 pF for Cg.
XCINP1 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINP2 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINP3 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINP4 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINP5 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINP6 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINP7 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINP8 PLATE_P    GATE_P     cap_cmim w=53u l=53u
XCINN1 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCINN2 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCINN3 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCINN4 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCINN5 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCINN6 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCINN7 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCINN8 PLATE_N    GATE_N     cap_cmim w=53u l=53u
XCGP1  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGP2  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGP3  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGP4  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGP5  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGP6  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGP7  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGP8  GATE_P     VSS        cap_cmim w=53.85u l=53.85u
XCGN1  GATE_N     VSS        cap_cmim w=53.85u l=53.85u
XCGN2  GATE_N     VSS        cap_cmim w=53.85u l=53.85u
XCGN3  GATE_N     VSS        cap_cmim w=53.85u l=53.85u
XCGN4  GATE_N     VSS        cap_cmim w=53.85u l=53.85u
XCGN5  GATE_N     VSS        cap_cmim w=53.85u l=53.85u
XCGN6  GATE_N     VSS        cap_cmim w=53.85u l=53.85u
XCGN7  GATE_N     VSS        cap_cmim w=53.85u l=53.85u
XCGN8  GATE_N     VSS        cap_cmim w=53.85u l=53.85u

* hold switches, W/L 4 to charge the 70 pF node from its sleep level in time
* Opened with the gate at VSS, the channel sits at VB1 and the switch leaks at
* negative VGS. At 8/2 rather than 16/4 the overlap tunnelling, most of the
* switch's leakage, doubles instead of growing fourfold.
XMHP   GATE_P     HOLD       VB1  VSS  sg13_lv_nmos w=8u l=2u
XMHN   GATE_N     HOLD       VB1  VSS  sg13_lv_nmos w=8u l=2u

* ---------------------------------------------------------------------------
* Gm1 pair
* ---------------------------------------------------------------------------

* IT1 pin diode, same device as a tail
XMT0   IT1        IT1        VDD  VDD  sg13_lv_pmos w=100u l=20u ng=4
XMT0U  IT1        BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u

* split tails, 2000 um2 for flicker, W/L 5 for saturation at VSD 0.2 V
XMTP   SRC_P      IT1        VDD  VDD  sg13_lv_pmos w=100u l=20u ng=4
XMTN   SRC_N      IT1        VDD  VDD  sg13_lv_pmos w=100u l=20u ng=4

* pair, 160 um2 in weak inversion for gm/Id near 22 and low gate leakage
* GATE_P drives X1N so that a positive input raises X1P against X1N.
XM1    X1N        GATE_P     SRC_P SRC_P sg13_lv_pmos w=80u l=2u ng=8
XM2    X1P        GATE_N     SRC_N SRC_N sg13_lv_pmos w=80u l=2u ng=8

* cross neutralization, 0.39 pF
* Each output feeds back to the held gate of the device that drives the other
* output. The caps cancel the pair's drain overlap coupling, and the gate
* swing that they leave on the held node cancels most of the output
* conductance of the pair and loads as well, so they follow the node's size.
* With the 70 pF node the first cut's 0.13 pF left the X1 swing error at
* 0.63 % at slow. At 16 um the integrator's leak at typical is reversed by
* under 0.005 % of ID1, which is nil, and at 16.7 um by 0.065 %.
XCNP   X1P        GATE_P     cap_cmim w=16u l=16u
XCNN   X1N        GATE_N     cap_cmim w=16u l=16u

* Rdeg 80 kOhm, set for ID1 = Gm1 x 0.4 V at typical
XRDEG  SRC_P      SRC_N      VSS  rppd w=1u l=308.6u

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* cascodes, W/L 20 for a saturation voltage near 0.12 V, L 4 um for gain
XMCP   X1P        VCASN      LOAD_P VSS sg13_lv_nmos w=80u l=4u ng=8
XMCN   X1N        VCASN      LOAD_N VSS sg13_lv_nmos w=80u l=4u ng=8

* fixed loads, 5 uA, 1600 um2 each for flicker
XMLFP  LOAD_P     VLOAD      VSS  VSS  sg13_lv_nmos w=40u l=40u ng=5
XMLFN  LOAD_N     VLOAD      VSS  VSS  sg13_lv_nmos w=40u l=40u ng=5

* CMFB-controlled loads, 2 uA each, L 20 um for a small gate node
* Only the DAC share of the load current is controlled, so the small gate
* node keeps the second pole of the CM loop well above its crossover.
XMLCP  LOAD_P     VCTRL      VSS  VSS  sg13_lv_nmos w=8u l=20u ng=2
XMLCN  LOAD_N     VCTRL      VSS  VSS  sg13_lv_nmos w=8u l=20u ng=2

* fixed-load reference, 3 x 0.96 uA from IT1
* The fixed loads take slightly less than the tails, and the controlled loads
* take the rest with ID1 (4.09 uA). Fingers of equal width keep the 5:3 ratio.
* The reference is set so that the controlled loads carry four CMFB1 diode
* currents with X1 at VCM. At 56.4 um the balance needed X1 5 mV above VCM at
* slow, because the controlled loads then took 4.18 uA against 4 uA. Three fingers
* rather than one settle the load gate node three times faster once the fast
* start ends. With one, the fixed loads were still 1 % low 10 us after
* release at slow.
XMLR   VLOAD      IT1        VDD  VDD  sg13_lv_pmos w=57.6u l=20u ng=3
XMLD   VLOAD      VLOAD      VSS  VSS  sg13_lv_nmos w=24u l=40u ng=3
XMLDD  VLOAD      BIAS_OFF   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* load fast start, 10 uA into a diode of the same density
* The leg is a ten-finger copy of the VREF_N reference turned over by a pMOS
* mirror, so its current is an exact finger ratio of IV1 at every corner,
* which a short-L copy straight off IV1 is not. A copy of the IV1 diode's own
* size loaded IV1 so much that VB1 was 190 mV off when HOLD opened at slow.
* The leg and the preset below end when PLATE_CM opens at cycle 9, after
* HOLD, because their kicks on VREF_N and IV1 at cycle 6 left the held gates
* up to 37 mV low.
XMFLN  FAST_LC    VREF_N     FAST_LS VSS sg13_lv_nmos w=20u l=4u ng=10
* 10 um so that the leg loses under 1 % across the switch at slow
XMFLS  FAST_LS    PRESET     VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2

* copy cascode, gate at two stacked reference diodes
* The cascode holds the copy's drain near the reference diode's own voltage.
* Uncascoded, the copy saw 0.9 V at fast and ran 13 % over ten reference
* currents, so the fixed loads were 5.5 % high when the preset ended.
XMFLC  FAST_L0    FAST_CB    FAST_LC VSS sg13_lv_nmos w=40u l=1u ng=10
* one pMOS mirror finger, about 1.2 uA
XMFLB  FAST_CB    FAST_L0    VDD  VDD  sg13_lv_pmos w=5u l=4u
* The bias loop also rests with no current, and the leg stayed off at slow.
* This weak pull-up, on only during the preset, starts it.
XMFLU  FAST_CB    PRESETB    VDD  VDD  sg13_lv_pmos w=0.3u l=20u
XMFLB1 FAST_CB    FAST_CB    FAST_CM VSS sg13_lv_nmos w=2u l=4u
XMFLB2 FAST_CM    FAST_CM    FAST_LS VSS sg13_lv_nmos w=2u l=4u

* mirror gates to VDD asleep
* Off-state leakage of the wide source switch and the copy reached 6 nA at
* fast and 85 C, and the pMOS mirror repeated it into FAST_L2.
XMFLP  FAST_L0    BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.3u l=0.13u
* The pMOS mirror is at L = 4 um, because at 1 um the copy's higher
* source-drain voltage raised the fixed loads 7 % over their final value at
* fast during the preset, and X1 was 15 mV low when it ended.
XMFLD  FAST_L0    FAST_L0    VDD  VDD  sg13_lv_pmos w=40u l=4u ng=8
XMFL0  FAST_L1    FAST_L0    VDD  VDD  sg13_lv_pmos w=40u l=4u ng=8
* Both switches pass about 0.45 V, so they are long-L devices, whose lower
* threshold keeps them on at slow.
XMFL1  FAST_L1    PRESET     FAST_L2 VSS sg13_lv_nmos w=4u l=1u
* 8.16 um fingers, 2 % wider than the reference diode's, because with equal
* fingers the fixed loads ended the preset 1.7 % above their final current at
* fast and X1's common mode fell 6 mV when it ended.
XMFL2  FAST_L2    FAST_L2    VSS  VSS  sg13_lv_nmos w=81.6u l=40u ng=10
XMFL3  FAST_L2    PRESET     VLOAD VSS sg13_lv_nmos w=4u l=1u

* cascode bias, 1 uA from IC1, load replica plus 0.13 V across the resistor
* The loads get only about 0.2 V at slow, so that the cascodes stay saturated
* with X1 down to about 0.34 V. Loads near saturation cost less than a cascode
* in triode, but every 10 mV taken from them adds about 0.02 % to the X1 swing
* error at slow, so the resistor is 122 kOhm rather than 110 kOhm.
* Two fingers of XMC0's width keep the finger ratio. With one 4 um finger the
* current was 4 % lower at slow, and the X1 swing error rose by 0.02 %.
XMNB0  VCASN      IC1        VDD  VDD  sg13_lv_pmos w=4u l=8u ng=2
XRNB   VCASN      VCASN_D    VSS  rppd w=0.5u l=235u
XMNB1  VCASN_D    VCASN_D    VSS  VSS  sg13_lv_nmos w=8u l=40u
XMNBD  VCASN      BIAS_OFF   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XMNBE  VCASN_D    BIAS_OFF   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* CMFB1
* ---------------------------------------------------------------------------

* IC1 pin diode through a replica sense device
* XMCR holds XMC0's drain at the tails' drain voltage, about 0.17 V below VDD
* at slow and 0.66 V at fast. As a plain diode XMC0 left the tails 2.5 % low
* at slow and 4.5 % high at fast, and X1's common mode moved with the error.
XMC0   IC1_R      IC1        VDD  VDD  sg13_lv_pmos w=8u l=8u ng=4
XMC0U  IC1        BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
* 80 um carries 2 uA at the density of a sense device at balance
XMCR   IC1        VCM        IC1_R IC1_R sg13_lv_pmos w=80u l=2u ng=8

* split tails, 0.5 uA each, one XMC0 finger
XMCTA1 CM_SA1     IC1        VDD  VDD  sg13_lv_pmos w=2u l=8u
XMCTA2 CM_SA2     IC1        VDD  VDD  sg13_lv_pmos w=2u l=8u
XMCTB1 CM_SB1     IC1        VDD  VDD  sg13_lv_pmos w=2u l=8u
XMCTB2 CM_SB2     IC1        VDD  VDD  sg13_lv_pmos w=2u l=8u

* degeneration, 200 kOhm per pair
* Each pair sees one output's swing of up to 100 mV, which steered the plain
* weak-inversion pairs fully at slow, so the common-mode gain fell with the
* bitstream and the controlled loads followed it by 5 to 9 %. The resistors
* widen the linear range and carry no current at balance, so the tails keep
* their headroom.
* 500 kOhm was chosen while YN's track coupled to VLOAD and moved the loads
* with the bitstream. With the logic tracks shielded, that loop (35 to 48 kHz)
* left X1's common mode 12 mV low 10 us after release at fast, recovering
* from the preset's end. At 200 kOhm it crosses over at 66 to 82 kHz with
* 83 to 85 degrees of phase margin.
XRSA   CM_SA1     CM_SA2     VSS  rppd w=0.5u l=384u
XRSB   CM_SB1     CM_SB2     VSS  rppd w=0.5u l=384u

* sense pairs, weak inversion for headroom at X1 common mode 0.45 V
XMSA1  VSS        X1P        CM_SA1 CM_SA1 sg13_lv_pmos w=20u l=2u ng=2
XMSA2  VCTRL      VCM        CM_SA2 CM_SA2 sg13_lv_pmos w=20u l=2u ng=2
XMSB1  VSS        X1N        CM_SB1 CM_SB1 sg13_lv_pmos w=20u l=2u ng=2
XMSB2  VCTRL      VCM        CM_SB2 CM_SB2 sg13_lv_pmos w=20u l=2u ng=2

* controlled-load diode, half a controlled load, cascoded like the loads
* The cascode holds the diode's drain at the loads' drain voltage, so the 4:1
* ratio holds at every corner. With the diode's drain at VCTRL the loads took
* 4.7 % less than four diode currents at slow.
XMCD   VCTRL_D    VCTRL      VSS  VSS  sg13_lv_nmos w=4u l=20u
* one load-cascode finger, near the load cascodes' current density
XMCDC  VCTRL      VCASN      VCTRL_D VSS sg13_lv_nmos w=10u l=4u
XMCDD  VCTRL      BIAS_OFF   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Common-mode preset
* ---------------------------------------------------------------------------

* X1 starts at 0 V after sleep, and the tails' excess over the fixed loads
* alone took 10 us to lift 2 x 23 pF to VCM at slow. A follower of VCM drives
* both outputs until PLATE_CM opens, so CMFB1 takes over at its balance
* point and Gm2's gates are held with X1 at VCM.

* tail, about 16 uA from IV1, switched at its source to keep the kick off IV1
XMPT0  PRE_S1     PRESETB    VDD  VDD  sg13_lv_pmos w=4u l=0.13u
XMPT1  PRE_TAIL   IV1        PRE_S1 VDD sg13_lv_pmos w=16u l=2.5u ng=2

* pair, wide for weak inversion, so the tail keeps 0.1 V at slow
XMPI1  PRE_D1     PRE_IN     PRE_TAIL PRE_TAIL sg13_lv_pmos w=40u l=1u ng=4
XMPI2  PRE_OUT    PRE_OUT    PRE_TAIL PRE_TAIL sg13_lv_pmos w=40u l=1u ng=4

* input switch and clamp
* PLATE_CM opens the switch before PRESETB cuts the tail. With the gate on VCM
* the pair's collapse pulled VCM 15 to 21 mV low through its 450 kOhm source,
* and X1 followed it for several microseconds. The clamp then holds the
* floating gate at VSS, because a kicked gate below VSS turned the switch back
* on and VCM still fell 6 mV.
XMPIS  VCM        PLATE_CM   PRE_IN VSS  sg13_lv_nmos w=0.5u l=0.13u
XMPID  PRE_IN     PLATE_CMB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* mirror
XMPM1  PRE_D1     PRE_D1     VSS  VSS  sg13_lv_nmos w=8u l=1u ng=2
XMPM2  PRE_OUT    PRE_D1     VSS  VSS  sg13_lv_nmos w=8u l=1u ng=2

* output switches, long L for a low threshold at 0.45 V, open from cycle 9
XMPSP  X1P        PRESET     PRE_OUT VSS sg13_lv_nmos w=4u l=1u
XMPSN  X1N        PRESET     PRE_OUT VSS sg13_lv_nmos w=4u l=1u

* ---------------------------------------------------------------------------
* VB1 replica
* ---------------------------------------------------------------------------

* IV1 pin diode
XMV0   IV1        IV1        VDD  VDD  sg13_lv_pmos w=4u l=10u
XMV0U  IV1        BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u

* nMOS reference, 1 uA
XMV1   VREF_N     IV1        VDD  VDD  sg13_lv_pmos w=4u l=10u
XMV2   VREF_N     VREF_N     VSS  VSS  sg13_lv_nmos w=2u l=4u
XMV2D  VREF_N     BIAS_OFF   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* fast-start reference, 1 uA, L 2 um to keep the sink's gate small
XMV1F  VREF_F     IV1        VDD  VDD  sg13_lv_pmos w=4u l=10u
XMV2F  VREF_F     VREF_F     VSS  VSS  sg13_lv_nmos w=1u l=2u
XMV2FD VREF_F     BIAS_OFF   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* replica pair device at 1 uA, source 0.3 V below VDD through 300 kOhm
XRVB   VDD        VB1_SRC    VSS  rppd w=0.5u l=577u
XMVR   VB1        VB1        VB1_SRC VB1_SRC sg13_lv_pmos w=16u l=2u ng=2
XMVS   VB1        VREF_N     VB1_FOOT VSS sg13_lv_nmos w=2u l=4u
XMVSF  VB1_FOOT   BIAS_ON    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* VB1 fast start, the same replica at 80 uA
* The held nodes sleep near VDD less a threshold and must reach VB1 between
* the bias rising, about 2.5 us after release, and cycle 7. With the 70 pF
* node the 20 uA leg of the first cut left them 0.24 V high when HOLD opened.
* The leg is broken at its source, because opening the drain of this large
* device kicks VB1 through its gate-drain capacitance just before HOLD opens.
* The 3.5 kOhm resistor leaves about 0.25 kOhm for the switch.
* The first cut's 20 uA sink stays on VREF_N, and the other 60 uA mirror a
* reference of their own. With all 80 uA on VREF_N, which 1 uA charges, the
* sink's 640 um2 of gate slowed VREF_N, and the held gates were 71 mV above
* VB1's settled value at slow when HOLD opened half a microsecond early
* (extracted). With all 80 uA on the reference of their own, VREF_N lost the
* dip that the sink's switch gives it at cycle 7, which briefly lowers the
* fixed loads, and X1's common mode at fast was 3 mV further from its final
* value 10 us after release (schematic).
XMFV0  FAST_V1    FAST_VBB   VDD  VDD  sg13_lv_pmos w=8u l=0.13u
XRFV   FAST_V1    FAST_V2    VSS  rppd w=8u l=108u
XMFV1  VB1        VB1        FAST_V2 FAST_V2 sg13_lv_pmos w=1280u l=2u ng=128
XMFV2  FAST_V3    VREF_N     VSS  VSS  sg13_lv_nmos w=40u l=4u ng=20
XMFV4  FAST_V3    VREF_F     VSS  VSS  sg13_lv_nmos w=60u l=2u ng=60
XMFV3  VB1        FAST_VB    FAST_V3 VSS sg13_lv_nmos w=8u l=0.13u

* ---------------------------------------------------------------------------
* Integrating capacitors and reset
* ---------------------------------------------------------------------------

* C1 23 pF per side, V_unit1 80 mV with ID1 4 uA and 2 pF of integ2 input
* four equal units of 5.753 pF a side
XC1P1  X1P        VSS        cap_cmim w=61.875u l=61.875u
XC1P2  X1P        VSS        cap_cmim w=61.875u l=61.875u
XC1P3  X1P        VSS        cap_cmim w=61.875u l=61.875u
XC1P4  X1P        VSS        cap_cmim w=61.875u l=61.875u
XC1N1  X1N        VSS        cap_cmim w=61.875u l=61.875u
XC1N2  X1N        VSS        cap_cmim w=61.875u l=61.875u
XC1N3  X1N        VSS        cap_cmim w=61.875u l=61.875u
XC1N4  X1N        VSS        cap_cmim w=61.875u l=61.875u

* reset switch
XMRST  X1P        RESET      X1N  VSS  sg13_lv_nmos w=2u l=1u

* ---------------------------------------------------------------------------
* DAC1
* ---------------------------------------------------------------------------

* cascode bias, 1 uA, diode at the DAC density less 0.25 V
XMDB0  VCASP_D    VCASP_D    VDD  VDD  sg13_lv_pmos w=5u l=20u
XMDB0U VCASP_D    BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u
XRDB   VCASP_D    VCASP      VSS  rppd w=0.5u l=480u
XMDB1  VCASP      VREF_N     VCASP_F VSS sg13_lv_nmos w=2u l=4u
XMDBF  VCASP_F    BIAS_ON    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* ID1 pin, cascoded diode, W/L 1 for low noise in 0.4 V
* 800 um2 a device, because their flicker reaches the input in full while
* DAC1 is steered one way, and the noise has least margin at slow, 85 C.
XMD0   DAC_M0     ID1        VDD  VDD  sg13_lv_pmos w=28.3u l=28.3u ng=2
XMDC0  ID1        VCASP      DAC_M0 VDD sg13_lv_pmos w=20u l=2u ng=2
XMD0U  ID1        BIAS_ON    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u

* DAC source, 4 uA
XMD1   DAC_M1     ID1        VDD  VDD  sg13_lv_pmos w=28.3u l=28.3u ng=2
XMDC1  DAC_OUT    VCASP      DAC_M1 VDD sg13_lv_pmos w=20u l=2u ng=2

* steering, YP = 1 sources into X1N
* Both switches conduct while RESET is applied, splitting ID1 equally.
XMSP   X1P        STEER_P    DAC_OUT VDD sg13_lv_pmos w=4u l=0.5u
XMSN   X1N        STEER_N    DAC_OUT VDD sg13_lv_pmos w=4u l=0.5u

.ends integ1
