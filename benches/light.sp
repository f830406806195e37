light: light-range efficiency at 50 uA
* ==============================================================================
* light.sp  Light-range rectifier efficiency at 50 uA
* ==============================================================================

* The light range has a high output resistance, so VRECT starts near its
* loaded level (1.37 V) to settle within the run.

.param iload  = 50u
.param vstart = 1.37
.param tstop  = 8u

.include benches/efficiency.inc
.end
