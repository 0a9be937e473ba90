* ---------------------------------------------------------------------------
* comparator.spice  StrongARM comparator, SR latch and DAC drivers
* ---------------------------------------------------------------------------

.subckt comparator VDD VSS X2P X2N CLK RESET YP YN DOUT

* clock buffer
XMCKN1 CLKB  CLK   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCKP1 CLKB  CLK   VDD VDD sg13_lv_pmos w=1u   l=0.13u

* tail, on while CLK is high
* Strong, because a current-starved latch has a stable midpoint.
XMTAIL TAIL  CLKB  VDD VDD sg13_lv_pmos w=4u   l=0.13u

* input pair
* Long L for the lower long-channel threshold, because the gates sit at 0.45 V
* and the slow corner leaves only 1.08 V.
XMIN1  NODEP X2N   TAIL TAIL sg13_lv_pmos w=8u  l=1u
XMIN2  NODEN X2P   TAIL TAIL sg13_lv_pmos w=8u  l=1u

* regeneration
XMXP1  OUTP  OUTN  NODEP VDD sg13_lv_pmos w=2u  l=0.13u
XMXP2  OUTN  OUTP  NODEN VDD sg13_lv_pmos w=2u  l=0.13u
XMXN1  OUTP  OUTN  VSS  VSS  sg13_lv_nmos w=1u  l=0.13u
XMXN2  OUTN  OUTP  VSS  VSS  sg13_lv_nmos w=1u  l=0.13u

* reset to VSS while CLK is low
XMRS1  OUTP  CLKB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMRS2  OUTN  CLKB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMRS3  NODEP CLKB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMRS4  NODEN CLKB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* latch drivers, NOR gates
* RESET forces RSTB low, so the latch holds Q low in sleep and in reset. A
* bare NAND latch with both inputs high has a metastable midpoint, which an
* operating point finds and keeps. The SETB gate's second input is tied low,
* so OUTP and OUTN see equal loads.
XMSP1  SETB  OUTP  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMSP2  SETB  VSS   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMSP3  SETB  OUTP  SETM VDD  sg13_lv_pmos w=2u   l=0.13u
XMSP4  SETM  VSS   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
XMSN1  RSTB  OUTN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMSN2  RSTB  RESET VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMSN3  RSTB  OUTN  RSTM VDD  sg13_lv_pmos w=2u   l=0.13u
XMSN4  RSTM  RESET VDD  VDD  sg13_lv_pmos w=2u   l=0.13u

* SR latch, NAND pair: SETB low sets, RSTB low resets, both high holds
XMLA1  Q     SETB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMLA2  Q     QB    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMLA3  Q     SETB  QM   VSS  sg13_lv_nmos w=1u   l=0.13u
XMLA4  QM    QB    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMLB1  QB    RSTB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMLB2  QB    Q     VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMLB3  QB    RSTB  QBM  VSS  sg13_lv_nmos w=1u   l=0.13u
XMLB4  QBM   Q     VSS  VSS  sg13_lv_nmos w=1u   l=0.13u

* matched DAC drivers, one inverter pair per side
XMDP1  YPB   Q     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMDP2  YPB   Q     VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMDP3  YP    YPB   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMDP4  YP    YPB   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u
XMDN1  YNB   QB    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMDN2  YNB   QB    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMDN3  YN    YNB   VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XMDN4  YN    YNB   VDD  VDD  sg13_lv_pmos w=2u   l=0.13u

* output buffer
* A dummy load on QB matches the buffer's load on Q.
XMOB1  DOUTB Q     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMOB2  DOUTB Q     VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMOB3  DOUT  DOUTB VSS  VSS  sg13_lv_nmos w=2u   l=0.13u
XMOB4  DOUT  DOUTB VDD  VDD  sg13_lv_pmos w=4u   l=0.13u
XMOD1  DUMB  QB    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XMOD2  DUMB  QB    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u

* wire load estimates
CwOUTP OUTP  VSS 2f
CwOUTN OUTN  VSS 2f
CwQ    Q     VSS 3f
CwQB   QB    VSS 3f

.ends comparator
