* ---------------------------------------------------------------------------
* wisp.spice  Top netlist of the modulator macro
* ---------------------------------------------------------------------------
* The sequencer's gate-level netlists are built by `make seq` from rtl/.
* wisp keeps the switched logic as transistors, wisp_events runs it
* event-driven; both share wisp_core.

.include ../build/seq/seq_always_on.spice
.include ../build/seq/seq_switched.spice
.include seq_events.spice

.subckt wisp_core VDD VSS INP INN VCMI IREF CLK EN
+ TRIM_GM1_2 TRIM_GM1_1 TRIM_GM1_0 TRIM_GM2_2 TRIM_GM2_1 TRIM_GM2_0
+ TRIM_DAC1_2 TRIM_DAC1_1 TRIM_DAC1_0 TRIM_DAC2_2 TRIM_DAC2_1 TRIM_DAC2_0
+ DOUT VALID
+ VDDL CLK_SWITCHED CLEAR_N LOAD_START_DONE VB_START_DONE HOLD_OPEN PLATE_CM_OPEN
+ PLATE_IN_CLOSED RESET_RELEASED VALID_ON VALID_OFF

* sequencer, always-on on VDD, header to VDDL
XAON   VDD_AON VSS CLK EN LOAD_START_DONE VB_START_DONE HOLD_OPEN PLATE_CM_OPEN PLATE_IN_CLOSED
+      RESET_RELEASED VALID_ON VALID_OFF CLKC CLK_SWITCHED CLEAR_N BIAS_ON FAST_LOAD FAST_VB
+      HOLD PLATE_CM PLATE_IN RESET VALID seq_always_on
XPWR   VDD_HDR VSS EN VDDL logic_power

* blocks

XBIAS  VDD VSS IREF BIAS_ON TRIM_GM1_2 TRIM_GM1_1 TRIM_GM1_0 TRIM_GM2_2 TRIM_GM2_1 TRIM_GM2_0
+      TRIM_DAC1_2 TRIM_DAC1_1 TRIM_DAC1_0 TRIM_DAC2_2 TRIM_DAC2_1 TRIM_DAC2_0
+      IT1_B IT2_B ID1_B ID2_B IC1_B IC2_B IV1_B IV2_B VCM bias

XINT1  VDD VSS INP INN VCMI X1P X1N VCM IT1 ID1 IC1 IV1
+      BIAS_ON FAST_VB HOLD PLATE_CM PLATE_IN RESET YP YN integ1

XINT2  VDD VSS X1P X1N X2P X2N VCM IT2 ID2 IC2 IV2
+      BIAS_ON FAST_LOAD FAST_VB HOLD RESET YP YN integ2

XCOMP  VDD VSS X2P X2N CLKC RESET YP YN DOUT comparator

* bias line current probes
* Each is a 0 V source in series with a bias line, so that the wake bench can
* read the line's current. It carries no voltage and changes nothing.
VPIT1  IT1 IT1_B 0
VPIT2  IT2 IT2_B 0
VPID1  ID1 ID1_B 0
VPID2  ID2 ID2_B 0
VPIC1  IC1 IC1_B 0
VPIC2  IC2 IC2_B 0
VPIV1  IV1 IV1_B 0
VPIV2  IV2 IV2_B 0

* logic supply probes
* The sleep bench reads the always-on logic and the header apart from the
* analog blocks through these 0 V sources.
VPAON  VDD VDD_AON 0
VPHDR  VDD VDD_HDR 0

* wire load estimates, top-level routing
CwCLK   CLK       VSS 50f
CwCLKC  CLKC      VSS 30f
CwEN    EN        VSS 20f
CwX1P   X1P       VSS 20f
CwX1N   X1N       VSS 20f
CwX2P   X2P       VSS 15f
CwX2N   X2N       VSS 15f
CwYP    YP        VSS 30f
CwYN    YN        VSS 30f
CwDOUT  DOUT      VSS 20f
CwVALID VALID     VSS 20f
CwBIAS  BIAS_ON   VSS 30f
CwFL    FAST_LOAD VSS 25f
CwFV    FAST_VB   VSS 25f
CwHOLD  HOLD      VSS 25f
CwPCM   PLATE_CM  VSS 20f
CwPIN   PLATE_IN  VSS 20f
CwRST   RESET     VSS 25f
CwVCM   VCM       VSS 20f
CwIT1   IT1       VSS 10f
CwIT2   IT2       VSS 10f
CwID1   ID1       VSS 10f
CwID2   ID2       VSS 10f
CwIC1   IC1       VSS 10f
CwIC2   IC2       VSS 10f
CwIV1   IV1       VSS 10f
CwIV2   IV2       VSS 10f

.ends wisp_core

* ---------------------------------------------------------------------------
* Macro, switched logic as transistors
* ---------------------------------------------------------------------------
.subckt wisp VDD VSS INP INN VCMI IREF CLK EN
+ TRIM_GM1_2 TRIM_GM1_1 TRIM_GM1_0 TRIM_GM2_2 TRIM_GM2_1 TRIM_GM2_0
+ TRIM_DAC1_2 TRIM_DAC1_1 TRIM_DAC1_0 TRIM_DAC2_2 TRIM_DAC2_1 TRIM_DAC2_0
+ DOUT VALID
XCORE  VDD VSS INP INN VCMI IREF CLK EN
+      TRIM_GM1_2 TRIM_GM1_1 TRIM_GM1_0 TRIM_GM2_2 TRIM_GM2_1 TRIM_GM2_0
+      TRIM_DAC1_2 TRIM_DAC1_1 TRIM_DAC1_0 TRIM_DAC2_2 TRIM_DAC2_1 TRIM_DAC2_0
+      DOUT VALID VDDL CLK_SWITCHED CLEAR_N LOAD_START_DONE VB_START_DONE HOLD_OPEN
+      PLATE_CM_OPEN PLATE_IN_CLOSED RESET_RELEASED VALID_ON VALID_OFF wisp_core
XSW    VDDL VSS CLK_SWITCHED CLEAR_N LOAD_START_DONE VB_START_DONE HOLD_OPEN PLATE_CM_OPEN
+      PLATE_IN_CLOSED RESET_RELEASED VALID_ON VALID_OFF seq_switched
.ends wisp

* ---------------------------------------------------------------------------
* Macro, switched logic event-driven
* ---------------------------------------------------------------------------
.subckt wisp_events VDD VSS INP INN VCMI IREF CLK EN
+ TRIM_GM1_2 TRIM_GM1_1 TRIM_GM1_0 TRIM_GM2_2 TRIM_GM2_1 TRIM_GM2_0
+ TRIM_DAC1_2 TRIM_DAC1_1 TRIM_DAC1_0 TRIM_DAC2_2 TRIM_DAC2_1 TRIM_DAC2_0
+ DOUT VALID
XCORE  VDD VSS INP INN VCMI IREF CLK EN
+      TRIM_GM1_2 TRIM_GM1_1 TRIM_GM1_0 TRIM_GM2_2 TRIM_GM2_1 TRIM_GM2_0
+      TRIM_DAC1_2 TRIM_DAC1_1 TRIM_DAC1_0 TRIM_DAC2_2 TRIM_DAC2_1 TRIM_DAC2_0
+      DOUT VALID VDDL CLK_SWITCHED CLEAR_N LOAD_START_DONE VB_START_DONE HOLD_OPEN
+      PLATE_CM_OPEN PLATE_IN_CLOSED RESET_RELEASED VALID_ON VALID_OFF wisp_core
XSW    VDDL VSS CLK_SWITCHED CLEAR_N LOAD_START_DONE VB_START_DONE HOLD_OPEN PLATE_CM_OPEN
+      PLATE_IN_CLOSED RESET_RELEASED VALID_ON VALID_OFF seq_switched_events
.ends wisp_events
