* ============================================================================
* detector.spice  PGOOD threshold detector with reference and divider
* ============================================================================

.subckt detector VSTORE TRIM0 TRIM1 TRIM2 TRIM3 PD PGOOD VREF TAP_CLAMP IBCLAMP BGOOD VSS

* reference and bias-good
xref      VSTORE   VREF     IBCMP    IBCLAMP  BGOOD    READY    VSS      vref

* trimmed divider, shared with the clamp
xdiv      VSTORE   TRIM0    TRIM1    TRIM2    TRIM3    TAP_FALL TAP_RISE TAP_CLAMP VSS divider

* comparator with tap-switched hysteresis
xcmp      VSTORE   VREF     TAP_RISE TAP_FALL IBCMP    READY    PD       PGOOD    VSS comparator

* wire estimates between the three cells
xwvref    VREF     VSS      cparasitic  C=4f
xwibcmp   IBCMP    VSS      cparasitic  C=3f
xwrise    TAP_RISE VSS      cparasitic  C=3f
xwfall    TAP_FALL VSS      cparasitic  C=3f

.ends detector
