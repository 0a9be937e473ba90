* ---------------------------------------------------------------------------
* logic_power.spice  Header, driver and decoupling of the switched logic rail
* ---------------------------------------------------------------------------

.subckt logic_power VDD VSS EN VDDL

* header driver
* GATE follows EN inverted, so the header conducts only while EN is high.
XMDRVP GATE  EN    VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
XMDRVN GATE  EN    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* header
* l=0.3u leaks 0.55 nA/um off at fast 85 C against 4.3 nA/um at l=0.13u.
* w=8u charges the decoupling in about 100 ns, well inside the 500 ns before
* the synchroniser releases the switched flops, and drops under 1 mV on the
* switched logic's average current.
XMHDR  VDDL  GATE  VDD  VDD  sg13_lv_pmos w=8u   l=0.3u

* decoupling
* Each clock edge draws about 0.4 pC from VDDL at fast, both edges alike, so
* 29 pF holds the droop under 20 mV. pMOS in inversion (gate on VSS) leaks
* 0.41 nA/um2 at fast 85 C, a ninth of the nMOS, and only while VDDL is up.
* l=1u keeps the channel's RC near 20 ps, shorter than an edge.
XCDEC1 VDDL  VSS   VDDL VDDL sg13_lv_pmos w=600u l=1u ng=60
XCDEC2 VDDL  VSS   VDDL VDDL sg13_lv_pmos w=600u l=1u ng=60
XCDEC3 VDDL  VSS   VDDL VDDL sg13_lv_pmos w=600u l=1u ng=60
XCDEC4 VDDL  VSS   VDDL VDDL sg13_lv_pmos w=600u l=1u ng=60

.ends logic_power
