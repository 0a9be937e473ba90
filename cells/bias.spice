* ---------------------------------------------------------------------------
* bias.spice  Bias mirror with trims, sleep switches and VCM
* ---------------------------------------------------------------------------

.subckt bias VDD VSS IREF BIAS_ON TRIM_GM1_2 TRIM_GM1_1 TRIM_GM1_0 TRIM_GM2_2 TRIM_GM2_1 TRIM_GM2_0
+ TRIM_DAC1_2 TRIM_DAC1_1 TRIM_DAC1_0 TRIM_DAC2_2 TRIM_DAC2_1 TRIM_DAC2_0
+ IT1 IT2 ID1 ID2 IC1 IC2 IV1 IV2 VCM

* Every mirror device is made of one finger (w=0.25u l=8u) that carries 62.5 nA,
* so each output is an exact finger count of the reference. Every cascode has
* 1u of width at l=2u for each finger below it, which keeps all cascode sources
* at one voltage whatever the trim code.

* ---------------------------------------------------------------------------
* Sleep control
* ---------------------------------------------------------------------------
XMINVP           BIAS_OFF           BIAS_ON      VDD               VDD  sg13_lv_pmos w=0.5u    l=0.13u  ng=1           ; static inverter
XMINVN           BIAS_OFF           BIAS_ON      VSS               VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1           ; short channel, leaks least asleep
CWOFF            BIAS_OFF           VSS          5f                                                                                       ; wire load estimate

* pin switch, clamp and footers
* Asleep the pin rises to VDD, where the host's source stops, and the footers
* hold every mirror and cascode gate at VSS. The nMOS switch is a stack of
* three, because the middle nodes rise asleep and turn the upper devices off
* below VGS = 0, which cuts the pin's leakage about threefold for the same
* drop. At slow the bottom device has only VDD less 0.52 V of gate drive, so
* L = 0.3 um, whose threshold is lower than at minimum length.
* The host's 5 pF comes back from VDD at release. Through the nMOS stack alone
* it took 3 us to empty at slow and the outputs settled within 0.5 % only
* 3.6 us after release, so a pMOS that conducts while the pin is high stands
* beside the stack.
XMPINSW1         IREF               BIAS_ON      pin_mid1          VSS  sg13_lv_nmos w=5u      l=0.3u   ng=1           ; 25 mV with the pMOS at slow
XMPINSW2         pin_mid1           BIAS_ON      pin_mid2          VSS  sg13_lv_nmos w=5u      l=0.3u   ng=1
XMPINSW3         pin_mid2           BIAS_ON      NCAS              VSS  sg13_lv_nmos w=5u      l=0.3u   ng=1
XMPINSWP         IREF               BIAS_OFF     NCAS              VDD  sg13_lv_pmos w=10u     l=1u     ng=1           ; long L, 2 nA asleep at fast
XMPINCLAMP       VDD                VDD          IREF              VDD  sg13_lv_pmos w=4u      l=1u     ng=1           ; off unless the pin is above VDD
XMCASFOOT        NCAS               BIAS_OFF     VSS               VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1
XMGATEFOOT       NGATE              BIAS_OFF     VSS               VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1
CWIREF           IREF               VSS          50f                                                                                      ; wire load estimate

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
* The resistor lifts the cascode gates 0.13 V above the mirror gates, which
* puts the mirror drains near 0.19 V. At fast the reference cascode is left
* with about 30 mV and runs in triode, so the outputs read about 1 % high there.
* The host's 10 MOhm takes V(IREF)/10 MOhm (about 40 nA), so at typical and
* slow the outputs read 0.7 to 1.3 % low.
XRCAS            NCAS               NGATE        VSS               rppd w=0.5u l=50u                                                   ; 26 kOhm
XMREFCAS         NGATE              NCAS         ref_cascode       VSS  sg13_lv_nmos w=80u     l=2u     ng=80          ; weak inversion, saturates near 0.08 V
XMREFSW          ref_cascode        BIAS_ON      ref_drain         VSS  sg13_lv_nmos w=4u      l=0.13u  ng=1           ; same drop per finger as the outputs
XMREFMIR1        ref_drain          NGATE        ref_stack1        VSS  sg13_lv_nmos w=40u     l=8u     ng=160         ; 2 uA/sq, gm/Id near 15, 4x area for ID1 noise
XMREFMIR2        ref_stack1         NGATE        VSS               VSS  sg13_lv_nmos w=40u     l=8u     ng=160
CWCAS            NCAS               VSS          50f                                                                                      ; wire load estimate
CWGATE           NGATE              VSS          50f                                                                                      ; wire load estimate

* ---------------------------------------------------------------------------
* Trimmed outputs, 12 fixed units and legs of 1, 2 and 4 units
* ---------------------------------------------------------------------------
* The BIAS_ON switch sits between cascode and mirror device, where a millivolt
* of drop moves the current by 0.1 % instead of about 2 % in the source.

* IT1, 5 uA, unit of 5 fingers
XMIT1CAS         IT1                NCAS         it1_cascode       VSS  sg13_lv_nmos w=60u     l=2u     ng=60          ; 60 fingers, 12 units
XMIT1SW          it1_cascode        BIAS_ON      it1_drain         VSS  sg13_lv_nmos w=3u      l=0.13u  ng=1           ; 0.05u per finger, 1 to 2 mV
XMIT1MIR         it1_drain          NGATE        VSS               VSS  sg13_lv_nmos w=15u     l=8u     ng=60          ; single fingers, its noise is common mode
XMIT1_LEG1CAS    IT1                NCAS         it1_leg1_cascode  VSS  sg13_lv_nmos w=5u      l=2u     ng=5           ; 1 unit
XMIT1_LEG1TRIM   it1_leg1_cascode   TRIM_GM1_0   it1_leg1_trim     VSS  sg13_lv_nmos w=1.25u   l=0.13u  ng=1           ; 0.25u per finger, 0.3 mV
XMIT1_LEG1SW     it1_leg1_trim      BIAS_ON      it1_leg1_drain    VSS  sg13_lv_nmos w=0.25u   l=0.13u  ng=1
XMIT1_LEG1MIR    it1_leg1_drain     NGATE        VSS               VSS  sg13_lv_nmos w=1.25u   l=8u     ng=5
XMIT1_LEG2CAS    IT1                NCAS         it1_leg2_cascode  VSS  sg13_lv_nmos w=10u     l=2u     ng=10          ; 2 units
XMIT1_LEG2TRIM   it1_leg2_cascode   TRIM_GM1_1   it1_leg2_trim     VSS  sg13_lv_nmos w=2.5u    l=0.13u  ng=1
XMIT1_LEG2SW     it1_leg2_trim      BIAS_ON      it1_leg2_drain    VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1
XMIT1_LEG2MIR    it1_leg2_drain     NGATE        VSS               VSS  sg13_lv_nmos w=2.5u    l=8u     ng=10
XMIT1_LEG4CAS    IT1                NCAS         it1_leg4_cascode  VSS  sg13_lv_nmos w=20u     l=2u     ng=20          ; 4 units
XMIT1_LEG4TRIM   it1_leg4_cascode   TRIM_GM1_2   it1_leg4_trim     VSS  sg13_lv_nmos w=5u      l=0.13u  ng=1
XMIT1_LEG4SW     it1_leg4_trim      BIAS_ON      it1_leg4_drain    VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1
XMIT1_LEG4MIR    it1_leg4_drain     NGATE        VSS               VSS  sg13_lv_nmos w=5u      l=8u     ng=20

* IT2, 2.5 uA, unit of 2.5 fingers
XMIT2CAS         IT2                NCAS         it2_cascode       VSS  sg13_lv_nmos w=30u     l=2u     ng=30          ; 30 fingers, 12 units
XMIT2SW          it2_cascode        BIAS_ON      it2_drain         VSS  sg13_lv_nmos w=1.5u    l=0.13u  ng=1           ; 0.05u per finger, 1 to 2 mV
XMIT2MIR         it2_drain          NGATE        VSS               VSS  sg13_lv_nmos w=7.5u    l=8u     ng=30
XMIT2_LEG1CAS    IT2                NCAS         it2_leg1_cascode  VSS  sg13_lv_nmos w=2.5u    l=2u     ng=2           ; 1 unit
XMIT2_LEG1TRIM   it2_leg1_cascode   TRIM_GM2_0   it2_leg1_trim     VSS  sg13_lv_nmos w=0.625u  l=0.13u  ng=1
XMIT2_LEG1SW     it2_leg1_trim      BIAS_ON      it2_leg1_drain    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIT2_LEG1MIR    it2_leg1_drain     NGATE        VSS               VSS  sg13_lv_nmos w=0.5u    l=8u     ng=2
XMIT2_LEG1HALF1  it2_leg1_drain     NGATE        it2_leg1_half     VSS  sg13_lv_nmos w=0.25u   l=8u     ng=1           ; two fingers in series give the half finger
XMIT2_LEG1HALF2  it2_leg1_half      NGATE        VSS               VSS  sg13_lv_nmos w=0.25u   l=8u     ng=1
XMIT2_LEG2CAS    IT2                NCAS         it2_leg2_cascode  VSS  sg13_lv_nmos w=5u      l=2u     ng=5           ; 2 units
XMIT2_LEG2TRIM   it2_leg2_cascode   TRIM_GM2_1   it2_leg2_trim     VSS  sg13_lv_nmos w=1.25u   l=0.13u  ng=1
XMIT2_LEG2SW     it2_leg2_trim      BIAS_ON      it2_leg2_drain    VSS  sg13_lv_nmos w=0.25u   l=0.13u  ng=1
XMIT2_LEG2MIR    it2_leg2_drain     NGATE        VSS               VSS  sg13_lv_nmos w=1.25u   l=8u     ng=5
XMIT2_LEG4CAS    IT2                NCAS         it2_leg4_cascode  VSS  sg13_lv_nmos w=10u     l=2u     ng=10          ; 4 units
XMIT2_LEG4TRIM   it2_leg4_cascode   TRIM_GM2_2   it2_leg4_trim     VSS  sg13_lv_nmos w=2.5u    l=0.13u  ng=1
XMIT2_LEG4SW     it2_leg4_trim      BIAS_ON      it2_leg4_drain    VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1
XMIT2_LEG4MIR    it2_leg4_drain     NGATE        VSS               VSS  sg13_lv_nmos w=2.5u    l=8u     ng=10

* ID1, 4.09 uA, unit of 4.125 fingers
* ID1 is 65.5 fingers rather than 64, which centres the typical bitstream
* mean at +200 mV. Legs of half fingers cannot make the 4.125-finger unit
* exactly, so leg 1 is 3 % short and leg 2 is 3 % long, which leaves every
* code within 0.43 % of (12 + code) / 16.
XMID1CAS         ID1                NCAS         id1_cascode       VSS  sg13_lv_nmos w=49u     l=2u     ng=49          ; 49 fingers, 11.9 units
XMID1SW          id1_cascode        BIAS_ON      id1_drain         VSS  sg13_lv_nmos w=2.45u   l=0.13u  ng=1           ; 0.05u per finger, 1 to 2 mV
XMID1MIR1        id1_drain          NGATE        id1_stack1        VSS  sg13_lv_nmos w=24.5u   l=8u     ng=98          ; 2x2 stack, 4x area, sets the DAC1 flicker
XMID1MIR2        id1_stack1         NGATE        VSS               VSS  sg13_lv_nmos w=24.5u   l=8u     ng=98
XMID1_LEG1CAS    ID1                NCAS         id1_leg1_cascode  VSS  sg13_lv_nmos w=4u      l=2u     ng=4           ; 0.97 unit, 4 fingers
XMID1_LEG1TRIM   id1_leg1_cascode   TRIM_DAC1_0  id1_leg1_trim     VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1
XMID1_LEG1SW     id1_leg1_trim      BIAS_ON      id1_leg1_drain    VSS  sg13_lv_nmos w=0.2u    l=0.13u  ng=1
XMID1_LEG1MIR1   id1_leg1_drain     NGATE        id1_leg1_stack1   VSS  sg13_lv_nmos w=2u      l=8u     ng=8
XMID1_LEG1MIR2   id1_leg1_stack1    NGATE        VSS               VSS  sg13_lv_nmos w=2u      l=8u     ng=8
XMID1_LEG2CAS    ID1                NCAS         id1_leg2_cascode  VSS  sg13_lv_nmos w=8.5u    l=2u     ng=8           ; 2.06 units, 8.5 fingers
XMID1_LEG2TRIM   id1_leg2_cascode   TRIM_DAC1_1  id1_leg2_trim     VSS  sg13_lv_nmos w=2.125u  l=0.13u  ng=1
XMID1_LEG2SW     id1_leg2_trim      BIAS_ON      id1_leg2_drain    VSS  sg13_lv_nmos w=0.425u  l=0.13u  ng=1
XMID1_LEG2MIR1   id1_leg2_drain     NGATE        id1_leg2_stack1   VSS  sg13_lv_nmos w=4.25u   l=8u     ng=17
XMID1_LEG2MIR2   id1_leg2_stack1    NGATE        VSS               VSS  sg13_lv_nmos w=4.25u   l=8u     ng=17
XMID1_LEG4CAS    ID1                NCAS         id1_leg4_cascode  VSS  sg13_lv_nmos w=16.5u   l=2u     ng=16          ; 4 units, 16.5 fingers
XMID1_LEG4TRIM   id1_leg4_cascode   TRIM_DAC1_2  id1_leg4_trim     VSS  sg13_lv_nmos w=4.125u  l=0.13u  ng=1
XMID1_LEG4SW     id1_leg4_trim      BIAS_ON      id1_leg4_drain    VSS  sg13_lv_nmos w=0.825u  l=0.13u  ng=1
XMID1_LEG4MIR1   id1_leg4_drain     NGATE        id1_leg4_stack1   VSS  sg13_lv_nmos w=8.25u   l=8u     ng=33
XMID1_LEG4MIR2   id1_leg4_stack1    NGATE        VSS               VSS  sg13_lv_nmos w=8.25u   l=8u     ng=33

* ID2, 1 uA, unit of 1 finger
XMID2CAS         ID2                NCAS         id2_cascode       VSS  sg13_lv_nmos w=12u     l=2u     ng=12          ; 12 fingers, 12 units
XMID2SW          id2_cascode        BIAS_ON      id2_drain         VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=1           ; 0.05u per finger, 1 to 2 mV
XMID2MIR         id2_drain          NGATE        VSS               VSS  sg13_lv_nmos w=3u      l=8u     ng=12
XMID2_LEG1CAS    ID2                NCAS         id2_leg1_cascode  VSS  sg13_lv_nmos w=1u      l=2u     ng=1           ; 1 unit
XMID2_LEG1TRIM   id2_leg1_cascode   TRIM_DAC2_0  id2_leg1_trim     VSS  sg13_lv_nmos w=0.25u   l=0.13u  ng=1
XMID2_LEG1SW     id2_leg1_trim      BIAS_ON      id2_leg1_drain    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMID2_LEG1MIR    id2_leg1_drain     NGATE        VSS               VSS  sg13_lv_nmos w=0.25u   l=8u     ng=1
XMID2_LEG2CAS    ID2                NCAS         id2_leg2_cascode  VSS  sg13_lv_nmos w=2u      l=2u     ng=2           ; 2 units
XMID2_LEG2TRIM   id2_leg2_cascode   TRIM_DAC2_1  id2_leg2_trim     VSS  sg13_lv_nmos w=0.5u    l=0.13u  ng=1
XMID2_LEG2SW     id2_leg2_trim      BIAS_ON      id2_leg2_drain    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMID2_LEG2MIR    id2_leg2_drain     NGATE        VSS               VSS  sg13_lv_nmos w=0.5u    l=8u     ng=2
XMID2_LEG4CAS    ID2                NCAS         id2_leg4_cascode  VSS  sg13_lv_nmos w=4u      l=2u     ng=4           ; 4 units
XMID2_LEG4TRIM   id2_leg4_cascode   TRIM_DAC2_2  id2_leg4_trim     VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1
XMID2_LEG4SW     id2_leg4_trim      BIAS_ON      id2_leg4_drain    VSS  sg13_lv_nmos w=0.2u    l=0.13u  ng=1
XMID2_LEG4MIR    id2_leg4_drain     NGATE        VSS               VSS  sg13_lv_nmos w=1u      l=8u     ng=4

* ---------------------------------------------------------------------------
* Fixed outputs
* ---------------------------------------------------------------------------

* IC1, 2 uA
XMIC1CAS         IC1                NCAS         ic1_cascode       VSS  sg13_lv_nmos w=32u     l=2u     ng=32          ; 32 fingers
XMIC1SW          ic1_cascode        BIAS_ON      ic1_drain         VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1
XMIC1MIR         ic1_drain          NGATE        VSS               VSS  sg13_lv_nmos w=8u      l=8u     ng=32

* IC2, 2 uA
XMIC2CAS         IC2                NCAS         ic2_cascode       VSS  sg13_lv_nmos w=32u     l=2u     ng=32          ; 32 fingers
XMIC2SW          ic2_cascode        BIAS_ON      ic2_drain         VSS  sg13_lv_nmos w=1.6u    l=0.13u  ng=1
XMIC2MIR         ic2_drain          NGATE        VSS               VSS  sg13_lv_nmos w=8u      l=8u     ng=32

* IV1, 1 uA
XMIV1CAS         IV1                NCAS         iv1_cascode       VSS  sg13_lv_nmos w=16u     l=2u     ng=16          ; 16 fingers
XMIV1SW          iv1_cascode        BIAS_ON      iv1_drain         VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1
XMIV1MIR         iv1_drain          NGATE        VSS               VSS  sg13_lv_nmos w=4u      l=8u     ng=16

* IV2, 1 uA
XMIV2CAS         IV2                NCAS         iv2_cascode       VSS  sg13_lv_nmos w=16u     l=2u     ng=16          ; 16 fingers
XMIV2SW          iv2_cascode        BIAS_ON      iv2_drain         VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1
XMIV2MIR         iv2_drain          NGATE        VSS               VSS  sg13_lv_nmos w=4u      l=8u     ng=16

* ---------------------------------------------------------------------------
* VCM, load replica plus the swing allowance
* ---------------------------------------------------------------------------
* X1 must clear the load cascodes' saturation at its low peak and the pair's
* at its high peak, and the low side moves with the load stack. VCM is
* therefore copied from the first integrator's load stack: a load diode at
* the loads' density with the cascode-bias resistor (XMNB1 and XRNB) gives
* VCASN, and a cascode finger as a source follower takes it down to the load
* node. The added resistor and the follower's lower density lift it by the
* allowance, part fixed and part proportional to temperature like the
* cascode's saturation voltage. VCM sits 0.19 to 0.26 V above the
* integrator's load node at every corner and crossing (0.415 V at slow,
* 0.481 V at fast), with 23 to 34 kOhm of source impedance where the
* resistor chain gave 450 kOhm.
* VCM has no footer. CMFB1's sense pMOS and XMCR hang on it with their
* channels near VDD asleep, and held at VSS they drew 67 nA of gate current
* at fast, 85 C. It floats near 0.7 V asleep, and the 1 uA sink brings it
* down after release.

* 1 uA from the mirror, turned over by a pMOS pair
XMVCMCAS         vcm_sink           NCAS         vcm_cascode       VSS  sg13_lv_nmos w=16u     l=2u     ng=16          ; 16 fingers, 1 uA
XMVCMSW          vcm_cascode        BIAS_ON      vcm_drain         VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1
XMVCMMIR         vcm_drain          NGATE        VSS               VSS  sg13_lv_nmos w=4u      l=8u     ng=16
XMVCMDIODE       vcm_sink           vcm_sink     VDD               VDD  sg13_lv_pmos w=2u      l=8u     ng=1           ; long L for the 1:1 ratio
XMVCMOUT         vcm_gate           vcm_sink     VDD               VDD  sg13_lv_pmos w=2u      l=8u     ng=1           ; 1:1 with the diode

* VCASN replica, 1 uA
XRVCMNB          vcm_gate           vcm_r1       VSS               rppd w=0.5u l=235u                                                  ; XRNB, 122 kOhm
XRVCMA           vcm_r1             vcm_load     VSS               rppd w=0.5u l=340u                                                  ; 176 kOhm, fixed share of the allowance
XMVCMLOAD        vcm_load           vcm_load     VSS               VSS  sg13_lv_nmos w=8u      l=40u    ng=1           ; XMNB1, the loads' density
XMVCMGF          vcm_gate           BIAS_OFF     VSS               VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1
CWVCMG           vcm_gate           VSS          10f                                                                                      ; wire load estimate

* follower, cascode fingers at a fraction of their density
XMVCMH           vcm_fdrain         BIAS_OFF     VDD               VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1           ; header, because the follower leaks at VGS = 0
XMVCMF           vcm_fdrain         vcm_gate     VCM               VSS  sg13_lv_nmos w=80u     l=4u     ng=8           ; cascode fingers at 1/7 of their density
XMVCMSCAS        VCM                NCAS         vcm_scascode      VSS  sg13_lv_nmos w=16u     l=2u     ng=16          ; 16 fingers, 1 uA
XMVCMSSW         vcm_scascode       BIAS_ON      vcm_sdrain        VSS  sg13_lv_nmos w=0.8u    l=0.13u  ng=1
XMVCMSMIR        vcm_sdrain         NGATE        VSS               VSS  sg13_lv_nmos w=4u      l=8u     ng=16
CWSINK           vcm_sink           VSS          10f                                                                                      ; wire load estimate

.ends bias
