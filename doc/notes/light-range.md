# Light-range margin

## 1 Design

In the light range only the light segment of the doubler works, and its own latched interval after each current reversal sets the efficiency. The interval grows where the thresholds fall, so fast process and high temperature are the worst case. The first cut's light PMOS pair (pfet_01v8_hvt, 16 um, L 0.15 um) gave 57.8% at ff_hot, and its width had no margin left to give: half, full and double width gave 58.0, 57.8 and 55.7%.

The threshold of the hvt PMOS rises with channel length. A constant-current reading (100 nA times W/L, 50 mV across the device, run with the kit's combined library at ff and 85 C) gives |Vtp| of 0.81 V at L 0.15 um, 0.90 V at 0.35 um, 0.92 V at 0.5 um and 0.96 V at 1 um, while nfet_01v8 falls from 0.61 V at 0.15 um to 0.53 V at 0.5 um. The light PMOS pair is therefore made long (48 um, L 0.5 um, 12 fingers of 4 um), which widens the dead band of the light segment and keeps its strength. The NMOS pair stays at L 0.15 um, where its threshold is highest.

## 2 Coil-end capacitance of the floorplan

Before the core was drawn, its coil-end wiring was estimated from the floorplan and put into the doubler's schematic. Each coil end carries a met3/met4 strap of about 20 um by 30 um and about 80 drain fingers, and the estimate is 150 fF to VSS and 100 fF to VRECT on each side. With the first-cut light segment it moved ff_hot from 57.83 to 57.81% (`signoff sim signoff/gratwin.toml light --corner ff_hot`, schematic). The drawn core's extraction replaces the estimate.

## 3 Failure at the crossings

With the first-cut light segment and the floorplan estimate, the light testbench at the crossings gave the figures below (`signoff sim scripts/crossings.toml light --corner CORNER`, schematic). fs at 85 C and ff at 85 C with high R and C fell below the 57% that the light range was to keep. The first cut gave 57.8 to 72.8% over the three corners in its whole sign-off run.

| Corner | First cut (%) | Long light PMOS (%) |
|---|---|---|
| tt | not rerun | 71.0 |
| ss_cold | not rerun | 76.3 |
| ff_hot | 57.8 | 63.1 |
| ss at 85 C | 65.3 | 69.9 |
| ff at -40 C | 69.5 | 72.4 |
| sf at -40 C | 71.3 | 75.6 |
| sf at 85 C | 63.0 | 68.5 |
| fs at 85 C | 56.2 | 62.0 |
| ss at -40 C, low R and C | 73.3 | 76.8 |
| ff at 85 C, high R and C | 56.2 | 61.7 |
| fs at -40 C | no figure | no figure |

The right-hand column comes from the long light PMOS (`signoff sim signoff/gratwin.toml light --corner tt,ss_cold,ff_hot` and the crossing runs above, schematic with the floorplan estimate). A variant at L 0.35 um (32 um) gave 62.4% at ff_hot, and one at L 1 um (96 um) gave 64.5%, which was not taken because its gate puts about 0.8 pF more on each coil end. Heavy-range efficiency did not move (82.35% at ff_hot, 84.31% at tt, `signoff sim signoff/gratwin.toml heavy --corner ff_hot,tt`), nor did start-up (14.9 us at ss_cold, 8.7 us at ff_hot, `signoff sim signoff/gratwin.toml startup --corner ss_cold,ff_hot`).

At fs and -40 C the light testbench gives no figure with either light segment. Its operating point does not converge, the run falls back to a transient start with VRECT at 0.71 V, and reset is still held at the end of the 8 us run, so the bench voids the run. The case is listed in the pending list.
