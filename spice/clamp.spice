* ============================================================================
* clamp.spice  Shunt clamp of the VSTORE rail
* ============================================================================

.subckt clamp VSTORE VREF TAP_CLAMP IBCLAMP BGOOD PD BLEED CLAMPING VSS

* amplifier, TAP_CLAMP against VREF
xota      VSTORE   TAP_CLAMP VREF  GATE  IBCLAMP BGOOD PD CLAMPING VSS  clamp_ota

* shunt, 300 uA at a gate of 0.85 V on ss at 0 C
xmcl      VSTORE   GATE     VSS    VSS   sg13_hv_nmos  w=40u l=0.45u ng=8

* lifts the gate with a fast VSTORE edge, about 37 fF
xcc       VSTORE   GATE     cap_cmim  w=5u l=5u

* bleed sink, 20 uA at 1.2 V, hv switch so that it leaks only pA when off
xrbleed   VSTORE   BLEEDD   VSS   rppd  w=1u l=230u b=0 m=1
xmbleed   BLEEDD   BLEED    VSS    VSS   sg13_hv_nmos  w=4u l=0.45u ng=1

* routing, OTA to MCL and the MCL drain strap
xwgate    GATE     VSS      cparasitic  C=5f
xwdrain   VSTORE   VSS      cparasitic  C=10f

.ends clamp
