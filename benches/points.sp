points: efficiency, VRECT and VOUT at one field, range and load
* ==============================================================================
* points.sp  Efficiency, VRECT and VOUT at one operating point
* ==============================================================================

* The heavy and light testbenches at any load, with amp, heavy and iload
* from the command line. VRECT starts near its loaded level, interpolated
* from the doubler core's own points (1.30 V unloaded to 1.24 V at 1 mA in
* the heavy range, 1.46 V to 1.37 V at 50 uA in the light range).

* Above 1.1 V per side the limiter clamps, and the start is 1.71 V, its set
* point. A start at 1.40 V left the limiter's hold node released, so VRECT
* overshot to 1.9 V (1.3 V per side) and 2.3 V (2.0 V per side), the dropout
* flag rose and reset asserted, which voided the 1 mA points.

.param vstart = {amp > 1.1 ? 1.71 : (heavy > 0.5 ? 1.30 - 60*iload : 1.46 - 1800*iload)}
.param tstop  = {amp > 1.1 || heavy < 0.5 ? 8u : 5u}

.include benches/efficiency.inc
.end
