# Rectifier design notes

## 1 Failures met while designing

Each failure below was seen in a schematic run and is kept with its cause and the fix.

| Block or bench | What failed | Cause | Fix |
|---|---|---|---|
| range_shift | With VRECT at 1.95 V and VOUT pulled down to 0.55 V while RANGE and RST_N followed VOUT, SEL stayed high (heavy range) at tt, ss_cold and ff_hot. | The level shifter is a latch whose set stack holds its state once set. Nothing in the VRECT domain pulled it back when the VOUT-domain inputs sagged together. | A long pfet_01v8_hvt from VRECT, gated by RST_N, now pulls the latch to the light state. It acts on any RST_N well below VRECT, including VOUT at zero, and leaks only in the subthreshold region while RST_N is released. |
| Characterisation and rectifier testbenches | Every measure of VRECT returned zero and the figures were voided. | In an ngspice control section, `let vrect = ...` replaces the node vector of the same name (node names are not case sensitive), so later measures read a constant. | Measure results take names that no node uses (vrect_mean), and only the printed figure is called vrect. |
| Bridge characterisation, light range | Runs started at an estimated VRECT still drifted by 50 to 90 mV over the last 20 periods. | The light range has an output resistance of a few kohm, so VRECT settles with a time constant of microseconds on 1 nF, and each run also starts with a dip while the coil network rings up. | The sweep script restarts a drifting run from the final value extrapolated from three consecutive 20-period means, and repeats until the drift is below 3 mV. |
