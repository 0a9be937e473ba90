* ---------------------------------------------------------------------------
* iref_source.spice  Host reference source for the IREF pin
* ---------------------------------------------------------------------------

* pMOS mirror from the host's VDD
* 800 um2 a device keeps its flicker noise below the reference's own, and
* W/L = 2 leaves about 0.25 V of compliance below VDD at slow.
.subckt iref_source VDD VSS OUT
IIDEAL   diode    VSS      5u
XMDIODE  diode    diode    VDD   VDD  sg13_lv_pmos w=40u l=20u ng=4
XMOUT    OUT      diode    VDD   VDD  sg13_lv_pmos w=40u l=20u ng=4

* the host's output impedance
ROUT     OUT      VSS      10meg
COUT     OUT      VSS      5p
.ends iref_source
