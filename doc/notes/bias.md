# Bias block design notes

## 1 Design

The bias block (circuits/bias.spice) sources about 1 uA into each of IBP and IBA from VRECT. An lvt NMOS follower shifts VREF down by one Vgs, and a five-transistor amplifier holds the top of a 4.1 Mohm res_high_po string at that level (0.67 V typical). lvt PMOS sources at L = 1 um carry the string current and six times that into each output. The amplifier's tail and the follower's sink are copies of the loop's own current, so the block is self-biased.

Because the string sits one Vgs below VREF, the sources keep their headroom with VRECT at 1.14 V. A string held at VREF itself would need VRECT above about 1.3 V. The price is that the current follows (VREF - Vgs)/R, so the follower's threshold spread adds to the resistor's corner spread.

A weak lvt copy of the follower (0.42/8 um) between the sources' gate line and the string top starts the loop. It conducts while the string is well below its target and passes about 3% of the string current once settled. With VREF at 0 the block stays off, which is the intended state before the reference arrives.

## 2 Results

All figures come from the schematic, from a DC sweep of VRECT with each output into a diode-connected nfet_01v8 (W = 2 um, L = 2 um) in the work folder, build/regulator/tbias.sp. The table gives the IBP current in microamperes. IBA is the same device and carries the same current.

| Corner | 1.10 V | 1.14 V | 1.20 V | 1.55 V | 1.95 V |
|---|---|---|---|---|---|
| tt | 0.96 | 0.95 | 0.95 | 0.97 | 0.99 |
| ss_cold | 1.38 | 1.14 | 0.87 | 0.83 | 0.84 |
| ff_hot | 1.11 | 1.11 | 1.11 | 1.13 | 1.15 |

Below 1.14 V at ss_cold the string can no longer reach its target, the amplifier drives the sources' gates low, and the outputs rise (1.40 uA at 1.08 V). The LDO is in dropout there and the POR has asserted.

The whole block draws 2.47 uA at tt, 2.09 uA at ss_cold and 2.91 uA at ff_hot, with VRECT at 1.55 V (ldo_dc, `--samples 0`). Under mismatch at tt the spread is 1.84 to 2.96 uA.

In slow_ramp (VRECT from 0 to 1.5 V over 200 us) IBA reaches 0.5 uA at VRECT of 0.67 V (tt), 0.82 V (ss_cold) and 0.59 V (ff_hot), with no help from the bench. A step of VRECT from 1.3 to 1.8 V in 10 ns moves IBP to 1.32 uA for under 2 us at tt, and a step back to 1.25 V moves it to 0.57 uA.

## 3 Failures met

The table lists each design failure, its cause and the fix.

| Failure | Cause | Fix |
|---|---|---|
| 0.52 uA out at VRECT 1.1 V, ss_cold | lvt PMOS sources at L = 4 um needed more Vsg than the amplifier could give. | Sources at L = 1 um and wider. |
| 3.37 uA drawn at ff_hot | The string branch carried 0.45 uA. | String raised to 4.1 Mohm and outputs set to six times its current. |
| After VREF arrived late, the block took over 18 us to start at ss_cold | A regular-threshold start-up device of 0.42/4 um stopped conducting early, and the amplifier's 0.06 uA slewed a 3.2 pF capacitor. | lvt start-up device, compensation cut to 0.8 pF. |

From VRECT of 1.12 V upward the outputs stay within 30% of 1 uA at every corner. The block draws at most 2.9 uA there, except at ss_cold below 1.14 V (3.3 uA at 1.10 V).
