# Rectifier design notes

## 1 Failures met while designing

Each failure below was seen in a schematic run and is kept with its cause and the fix.

| Block or bench | What failed | Cause | Fix |
|---|---|---|---|
| range_shift | With VRECT at 1.95 V and VOUT pulled down to 0.55 V while RANGE and RST_N followed VOUT, SEL stayed high (heavy range) at tt, ss_cold and ff_hot. | The level shifter is a latch whose set stack holds its state once set. Nothing in the VRECT domain pulled it back when the VOUT-domain inputs sagged together. | A long pfet_01v8_hvt from VRECT, gated by RST_N, now pulls the latch to the light state. It acts on any RST_N well below VRECT, including VOUT at zero, and leaks only in the subthreshold region while RST_N is released. |
| Characterisation and rectifier testbenches | Every measure of VRECT returned zero and the figures were voided. | In an ngspice control section, `let vrect = ...` replaces the node vector of the same name (node names are not case sensitive), so later measures read a constant. | Measure results take names that no node uses (vrect_mean), and only the printed figure is called vrect. |
| Bridge characterisation, light range | Runs started at an estimated VRECT still drifted by 50 to 90 mV over the last 20 periods. | The light range has an output resistance of a few kohm, so VRECT settles with a time constant of microseconds on 1 nF, and each run also starts with a dip while the coil network rings up. | The sweep script restarts a drifting run from the final value extrapolated from three consecutive 20-period means, and repeats until the drift is below 3 mV. |
| Doubler, light range | The first-cut light segment (5 um NMOS, 40 um PMOS) gave 54% at 80 uA at tt and 43% at 50 uA, against the specification's 55%. | A strong light segment holds the latch up to a high loop current, so charge returns from VRECT each period (10 pC against 6 pC delivered). | The light segment was cut to 0.4 of the first cut (2 um, 16 um) from the bridge characterisation. The light testbench gives 57.8% at ff_hot (whole sign-off run, `signoff run signoff/gratwin.toml`, schematic). The light PMOS pair later went to 48 um at L 0.5 um (light-range note). |
| Heavy and light testbenches | The operating point failed (gmin and source stepping), the run started from a fallback state with reset asserted, and the heavy range ran light with VRECT at 0.83 V. | The tag model's arm integrator is a current source into a capacitor with no DC path. | The tag fragment's integrator now has smooth edges and a defined DC value (it rests at its upper stop when released), so the operating point converges with reset released and no .ic on the tag is needed. A run whose RST_N falls below 0.6 V inside the window prints no figure. The heavy testbench gives 84.3% at tt after the change, as before it (`signoff sim signoff/gratwin.toml heavy --corner tt`, schematic). |
| Heavy and light testbenches | ngspice stopped with "ambiguous output redirect". | In a control section, `let x = a > 0` reads the > as a redirection. | Comparisons are made only inside if statements. |
| heavy_gate, comparator turn-off only (fourth rect_voltage attempt) | With the heavy PMOS turned off by a comparator near zero current, VRECT stayed at 1.242 V at tt and reverse charge at 44 pC a period, as in the latched bridge. | The incoming PMOS turns on from the falling coil end, so the bridge flips the moment the outgoing PMOS turns off and the coil ends stay a square wave; the source, still in its positive half, drives current back through the incoming PMOS. | Turn-on was also made to wait for the own coil end to pass VRECT (own variant). The square-wave bound is in the attempt record. |
| heavy_gate, ss_cold | VRECT collapsed to 0.80 V at 1 mA, with the coil ends 0.64 V above VRECT. | Standard-threshold PMOS in the comparator logic barely switch on 1.2 V at ss and -40 C, so the transmission gates never opened. | The logic gates were moved to the low-threshold devices. |
| heavy_gate, bias nodes | The comparators fired at random points of the period. | The coil ends swing the common-gate sources by 1.7 V and the raw nodes kick the sink gates, so the shared gate and sink-bias nodes bounced by tens of millivolts. | MIM capacitors hold the comparator gate to VRECT and the sink bias to VSS. |
| heavy_gate, off latch | One side's PMOS stayed off for a whole half period and its coil end rode the drain junction 0.6 V above VRECT. | The overshoot of the coil end at commutation armed that side's latch, which then held the PMOS off through its own conduction. | The latch arms only after the turn-off comparator has stayed high for about 3 ns. |
| heavy_gate, thresholds over corners | The own variant reached 1.275 V at tt with the coil end 0.17 V above VRECT, but conducted 4.4 mA backwards at ff_hot and let the coil ends into the drain junctions at ss_cold. | The comparator thresholds are set where a current-mode output crosses an inverter's threshold, which moves by tens of millivolts with the corner and VRECT. | Not mended. A differential second stage would set the thresholds by the sink ratios alone; the product keeps the latched gating. |

## 2 Open behaviour

range_shift holds SEL low whenever RST_N is low, at any VOUT, and it cannot enter the heavy range while RANGE and RST_N are below about 0.6 V. Once in the heavy range, a fall of VOUT below 0.6 V with RST_N still released (following VOUT) and VRECT near 1.35 V leaves SEL high in a transient run of 2 us at tt, ss_cold and ff_hot. With VRECT at 1.95 V the same fall returns SEL low. A pull-up that tells the two cases apart would have to sense VOUT against a threshold and would draw static current, so the block relies on the POR asserting RST_N before VOUT falls that far.
