# Coil-end stress, attempt 2: coil-end overshoot clamp on its own gate

This record is attempt 2 for the rows coil_stress, coil_over_rect and coil_under_vss.

## 1 Result

The rows are not met. A coil-end clamp that turns on when a coil end rises a threshold above VRECT lowers all three figures at every corner, most of all the excursion below VSS, but it leaves the high coil end about one PMOS threshold above VRECT. It also breaks limiter_leakage at ff_hot and takes 2.5 points of light-range efficiency there, so it was not kept.

## 2 What was changed

Waveforms of the clamp testbench at ss_cold (light range, 2.0 V per side) showed three facts that attempt 1 had not separated.

| Time from field-on | VRECT | Largest figure in the interval | Shunt gate |
|---|---|---|---|
| 0.6 to 0.7 us | 0.75 V | 1.100 V above VRECT, 0.703 V below VSS | 0.05 V |
| 0.8 to 0.9 us | 1.46 V | 2.853 V across the coil ends | 0.2 to 0.7 V |
| 1.5 to 3 us | 1.69 to 1.76 V | 0.85 V above VRECT, 2.76 V across the coil ends | 0.87 V |

The maxima fall before the limiter's fast path is armed, but the clamped state misses the rows too. Because the coil-end shunts sit on the shunt gate near 0.87 V, they saturate, and the rest of each current peak reaches VRECT through the light segment and the PMOS drain junctions.

The limiter got a second pair of coil-end clamps with a gate node of their own. A pfet_01v8_lvt from each coil end (W 10 um, L 0.35 um, gate on VRECT, n-well on VRECT) pulls that node up once the coil end is one threshold above VRECT, and 20 kohm of res_high_po pulls it down. The node drives two nfet_01v8 of 400 um and 0.15 um, one from each coil end to VSS. Both clamps share the node, so while the high end's clamp sinks current, the low end's clamp conducts in reverse with the full node voltage as gate drive and holds the low coil end near VSS. The sense devices' n-well is on VRECT, because a well on the coil end would be forward-biased by the node whenever that end is low.

## 3 Runs

Every figure comes from the schematic. The variant cell was run with `signoff sim` on a work-folder copy of signoff/gratwin.toml that names the variant limiter, with the testbenches of the work tree. The clamp figures come from the clamp testbench at 2.0 V per side and heavy = 0. On the committed tree the stress maxima at heavy = 1 equal those at heavy = 0, because they fall in the first microsecond, before reset releases.

## 4 Figures

The stress figures of the variant and of the committed tree are given below (clamp testbench, heavy = 0).

| Figure | Corner | Committed tree | Attempt 2 | Limit |
|---|---|---|---|---|
| clamp.vcoil_max | tt | 2.677 V | 2.324 V | at most 1.95 V |
| clamp.vcoil_max | ss_cold | 2.853 V | 2.589 V | at most 1.95 V |
| clamp.vcoil_max | ff_hot | 2.666 V | 2.176 V | at most 1.95 V |
| clamp.over_rect_max | tt | 0.971 V | 0.877 V | at most 0.3 V |
| clamp.over_rect_max | ss_cold | 1.100 V | 1.001 V | at most 0.3 V |
| clamp.over_rect_max | ff_hot | 0.869 V | 0.799 V | at most 0.3 V |
| clamp.under_vss_max | tt | 0.645 V | 0.344 V | at most 0.3 V |
| clamp.under_vss_max | ss_cold | 0.703 V | 0.385 V | at most 0.3 V |
| clamp.under_vss_max | ff_hot | 0.558 V | 0.269 V | at most 0.3 V |
| clamp.vrect_max | ss_cold | 1.784 V | 1.789 V | at most 1.95 V |

The variant's figures on the other testbenches are given below.

| Figure | Corner | Committed tree | Attempt 2 | Limit |
|---|---|---|---|---|
| limiter_leak.current_ua | tt | 0.404 uA | 0.415 uA | at most 1 uA |
| limiter_leak.current_ua | ss_cold | 0.349 uA | 0.349 uA | at most 1 uA |
| limiter_leak.current_ua | ff_hot | 0.500 uA | 2.196 uA | at most 1 uA |
| startup.ready_us, 0.85 V, heavy 0 | ss_cold | 14.90 us | 17.34 us | at most 20 us |
| light.efficiency_pct, 0.85 V | ff_hot | 57.83 % | 55.29 % | at least 55 % |

## 5 Limits found

In the clamped state the high coil end is held one sense threshold above VRECT (0.58 to 0.69 V at ss_cold, with the low end at -0.1 V), which is the clamp's own onset. The clamp also acts during the cold start, when VRECT is still low, and diverts coil current that would charge the storage capacitor. At ss_cold VRECT reached 0.54 V at 1 us against 1.6 V before, and the largest excursion above VRECT moved to this slower charge (1.0 V at 1.6 us). The variant draws 1.7 uA more at ff_hot in the leakage testbench. With standard-threshold sense devices and the same clamps the increase was 0.15 uA ("Coil-end stress, attempt 3", section 4), so most of it is the low-threshold sense devices. The light-range loss at ff_hot was not split between the clamps' extra capacitance on the coil ends and clamp conduction at 0.85 V per side.
