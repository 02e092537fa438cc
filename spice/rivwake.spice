* ============================================================================
* rivwake.spice  Top level of the rivwake harvester macro
* ============================================================================

* ----------------------------------------------------------------------------
* RF front end: L-match, bank and rectifier
* ----------------------------------------------------------------------------
.subckt rivwake_rf RFP RFN VSTORE MATCH0 MATCH1 MATCH2 VSS coil_q=0

* one half-coil in each leg keeps RF+ and RF- in antiphase
xcoilp    RFP      RFPI     VSS  coil  coil_q={coil_q}
xcoiln    RFN      RFNI     VSS  coil  coil_q={coil_q}
xbank     RFPI     RFNI     MATCH0 MATCH1 MATCH2 VSS  capbank

xrect     RFPI     RFNI     VSTORE VSS  rect

* about 300 um of RF line each
xwirep    RFPI     VSS      cparasitic  C=15f
xwiren    RFNI     VSS      cparasitic  C=15f

.ends rivwake_rf

* ----------------------------------------------------------------------------
* Core: detector, clamp and load switch on VSTORE
* ----------------------------------------------------------------------------
.subckt rivwake_core VSTORE VOUT PGOOD PD TRIM0 TRIM1 TRIM2 TRIM3 BLEED CLAMPING
+ VSS

xdet      VSTORE   TRIM0 TRIM1 TRIM2 TRIM3 PD PGOOD VREF TAP_CLAMP IBCLAMP
+         BGOOD    VSS      detector
xclamp    VSTORE   VREF     TAP_CLAMP IBCLAMP BGOOD PD BLEED CLAMPING VSS  clamp
xswitch   VSTORE   PD       PGOOD  VOUT  VSS  loadswitch

* about 500 um of VSTORE rail
xwirevs   VSTORE   VSS      cparasitic  C=40f

.ends rivwake_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
* The two parts meet only at VSTORE and VSS, so a bench that holds VSTORE
* may run them as two decks.
.subckt rivwake RFP RFN VSTORE VOUT PGOOD PD TRIM0 TRIM1 TRIM2 TRIM3
+ MATCH0 MATCH1 MATCH2 BLEED CLAMPING VSS coil_q=0

xrf       RFP      RFN      VSTORE MATCH0 MATCH1 MATCH2 VSS  rivwake_rf
+         coil_q={coil_q}
xcore     VSTORE   VOUT     PGOOD  PD  TRIM0 TRIM1 TRIM2 TRIM3 BLEED CLAMPING
+         VSS      rivwake_core

.ends rivwake
