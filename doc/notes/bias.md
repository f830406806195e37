# Bias block design notes

## 1 Design

The bias block (circuits/bias.spice) sources about 1 uA into each of IBP and IBA from VRECT. An lvt NMOS follower shifts VREF down by one Vgs, and a five-transistor amplifier holds the top of a 5.4 Mohm res_high_po string at that level (0.68 V typical). lvt PMOS sources at L = 1 um, with equal 4 um fingers, carry the string current and eight times that into each output. The amplifier's tail and the follower's sink are copies of the loop's own current, so the block is self-biased.

Because the string sits one Vgs below VREF, the sources keep their headroom with VRECT at 1.14 V. A string held at VREF itself would need VRECT above about 1.3 V. The price is that the current follows (VREF - Vgs)/R, so the follower's threshold spread adds to the resistor's corner spread.

A weak lvt copy of the follower (0.42/8 um) between the sources' gate line and the string top starts the loop. It conducts while the string is well below its target and passes about 3% of the string current once settled. With VREF at 0 the block stays off, which is the intended state before the reference arrives.

## 2 Results

All figures come from the schematic, from a DC sweep of VRECT with each output into a diode-connected nfet_01v8 (W = 2 um, L = 2 um) in the work folder, build/regulator/tbias.sp. The table gives the IBP current in microamperes. IBA is the same device and carries the same current.

| Corner | 1.10 V | 1.14 V | 1.20 V | 1.55 V | 1.95 V |
|---|---|---|---|---|---|
| tt | 0.99 | 0.99 | 0.99 | 0.99 | 1.00 |
| ss_cold | 1.26 | 1.02 | 0.86 | 0.84 | 0.85 |
| ff_hot | 1.16 | 1.16 | 1.16 | 1.16 | 1.16 |

Below 1.14 V at ss_cold the string can no longer reach its target, the amplifier drives the sources' gates low, and the outputs rise (1.34 uA at 1.08 V). The LDO is in dropout there and the POR has asserted.

The whole block draws 2.35 uA at tt, 2.00 uA at ss_cold and 2.76 uA at ff_hot, with VRECT at 1.55 V (ldo_dc, `--samples 0`). Under mismatch at tt (ldo_dc, 30 samples) IBA spans 0.78 to 1.14 uA (sigma 0.095 uA) and the block draws 1.87 to 2.72 uA.

When VRECT ramps from 0 to 1.4 V in 3 us, IBA reaches 90% of its final value at 1.9 us (tt), 3.3 us (ss_cold) and 1.4 us (ff_hot). In slow_ramp (0 to 1.5 V over 200 us) IBA reaches 0.5 uA at VRECT of 0.66 V (tt), 0.81 V (ss_cold) and 0.58 V (ff_hot), with no help from the bench. A step of VRECT from 1.3 to 1.8 V in 10 ns moves IBP to 1.64 uA at tt and a step back to 1.25 V moves it to 0.29 uA. Both settle within 2 us.

## 3 Failures met

The table lists each design failure, its cause and the fix.

| Failure | Cause | Fix |
|---|---|---|
| 0.52 uA out at VRECT 1.1 V, ss_cold | lvt PMOS sources at L = 4 um needed more Vsg than the amplifier could give. | Sources at L = 1 um and wider. |
| 3.37 uA drawn at ff_hot | The string branch carried 0.45 uA. | String raised to 4.1 Mohm and outputs set to six times its current. |
| After VREF arrived late, the block took over 18 us to start at ss_cold | A regular-threshold start-up device of 0.42/4 um stopped conducting early, and the amplifier's 0.06 uA slewed a 3.2 pF capacitor. | lvt start-up device, capacitor cut to 0.8 pF. |
| IBA spread of 0.70 to 1.16 uA under mismatch at tt | Sources of 2 um2 in weak inversion, and unequal finger widths, which also moved the ratio by corner. | Equal 4 um fingers, reference source of 4 um2. |
| Sources of 16 um2 and more at L = 2 um took 7 to 11 us to start at ss_cold | 2.5 pF of gate on a node slewed by tens of nA. | Back to L = 1 um, capacitor cut to 0.13 pF. |

From VRECT of 1.12 V upward the outputs stay within 30% of 1 uA at every corner, and the block draws at most 2.77 uA there. Below 1.12 V at ss_cold both rise (2.92 uA at 1.10 V).
