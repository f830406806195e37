heavy: heavy-range efficiency, rectified node and reverse charge at 1 mA
* ==============================================================================
* heavy.sp  Heavy-range rectifier efficiency and VRECT at 1 mA
* ==============================================================================

* VRECT starts at 1.24 V, its loaded level within 25 mV at every corner.

.param iload  = 1m
.param vstart = 1.24
.param tstop  = 5u

.include benches/efficiency.inc
.end
