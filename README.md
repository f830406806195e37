# Gratwin

Gratwin is the power front end of a 13.56 MHz HF tag on SKY130. A cross-coupled
CMOS doubler rectifies the coil voltage onto a 1 nF MIM storage capacitor, a
shunt limiter clamps the rectified node, a power-on reset watches it, and a
capless LDO regulates it to 1.2 V for the tag's core. The reference (VREF,
1.2 V) comes from outside the IP. Every circuit is hand-written SPICE on the
kit's 1.8 V devices.

The doubler's switches are split into a light segment, which always works, and
heavy segments, which RANGE enables by steering their gates. No switch sits in
series with the power path. The PMOS pair is high threshold, so the sum of the
NMOS and PMOS thresholds comes close to VRECT and the bridge's latched interval
after each current reversal is short. Gate-steered segments and this
threshold-engineered dead band are what set the design apart.

## 1 Block diagram

The blocks and their nets are shown below. Each block is one file in
circuits/, and circuits/gratwin.spice wires them.

```
           +-----------+  VRECT   +---------+
  LA o-----|           |----+-----| limiter |----- shunt at VRECT, LA, LB
           |  doubler  |    |     +---------+
  LB o-----|           |    +--| storage 1 nF
           +-----------+    |     +-----+   RST_N
           SEL |  | SEL_B   +-----| por |-------o
           +-------------+  |     +-----+
 RANGE o---| range_shift |  |     +-----+   VOUT
           +-------------+  +-----| ldo |---+---o
                            |     +-----+   |
                            +--| bias       +--| vout_cap 100 pF
 VREF o--------------- limiter, por, ldo, bias
```

## 2 Pins

The IP has the pins below.

| Pin   | Kind        | Function                                                  |
|-------|-------------|-----------------------------------------------------------|
| LA    | analog      | Coil end                                                  |
| LB    | analog      | Coil end                                                  |
| VRECT | supply out  | Rectified node, 1 nF inside, clamped below 1.95 V         |
| VOUT  | supply out  | 1.2 V, 100 pF inside, up to 50 uA (light) or 1 mA (heavy) |
| VREF  | analog in   | 1.2 V reference, at most 0.1 uA drawn                     |
| RANGE | digital in  | VOUT domain, high selects the heavy range                 |
| RST_N | digital out | VOUT domain, low holds the tag in reset                   |
| VSS   | ground      | Substrate                                                 |

RST_N is released once the POR has released, VREF is good and the LDO is out
of dropout, and then only after a delay of at least 2 us. The IP holds the
light range while RST_N is low, whatever RANGE does.

## 3 Results

All figures below come from the schematic, in the whole sign-off run
`signoff run signoff/gratwin.toml` on commit c2c6716, at the corners tt,
ss_cold and ff_hot (30 mismatch samples where a row asks for them). The table
is the run's spec/table.md, with the worst figure of each row and the corner
where it falls. Rows marked missed or not measured are listed in
signoff/pending with their reasons. The run took 373 s on 8 cores; CI prints
its own wall time. Its last line was SIGNOFF OPEN, so this first cut is not
signed off.

(1) After that run the field-dip bench was found to reach its case only at
tt and ff_hot, because at ss_cold the first release came after the dip. The
dip now starts at 17 us, after the slowest first release, and the row's
figures come from `signoff sim signoff/gratwin.toml field_dip --corner
tt,ss_cold,ff_hot` on the bench as committed (schematic).

| Row | Limit | Worst | Where | Range over all runs | Status |
|---|---|---|---|---|---|
| Heavy-range efficiency, 0.85 V per side, 1 mA | at least 60 % | 82.322 % | ff_hot amp=0.85 heavy=1 | 82.322 to 88.552 % | met |
| Heavy-range efficiency goal, 0.85 V per side, 1 mA | at least 72 % | 84.349 % | tt amp=0.85 heavy=1 | 84.349 to 84.349 % | met (stretch) |
| Light-range efficiency, 0.85 V per side, 50 uA | at least 55 % | 57.827 % | ff_hot amp=0.85 heavy=0 | 57.827 to 72.791 % | met |
| Rectified node, 0.85 V per side, 1 mA | at least 1.4 V | 1.2164 V | ff_hot amp=0.85 heavy=1 | 1.2164 to 1.2393 V | missed |
| LDO output, DC loads up to each range's limit | at least 1.16, at most 1.24 V | 1.1903 V | ff_hot amp=0.85 heavy=1 | 1.1903 to 1.2038 V | met |
| LDO output low point, 0 to 1 mA step, 1 us edges | at least 1.1 V | 1.1108 V | ss_cold amp=0.85 heavy=1 | 1.1108 to 1.1294 V | met |
| LDO output high point, 0 to 1 mA step, 1 us edges | at most 1.3 V | 1.2584 V | ff_hot amp=0.85 heavy=1 | 1.241 to 1.2584 V | met |
| LDO output under mismatch, DC loads 0 and 1 mA | at least 1.16, at most 1.24 V | 1.1834 V | tt sample 26 | 1.1834 to 1.212 V | met |
| LDO loop phase margin, loads 0 to 1 mA | at least 45 deg | 50.823 deg | ss_cold | 50.823 to 136.44 deg | met |
| Rectified node at 2.0 V per side, no load, from field-on | at most 1.95 V | 1.7837 V | ss_cold amp=2.0 heavy=0 | 1.7252 to 1.7837 V | met |
| Limiter current at 1.55 V | at most 1 uA | 0.49975 uA | ff_hot | 0.34935 to 0.49975 uA | met |
| Limiter loop phase margin while clamping | at least 45 deg | 50.078 deg | ss_cold | 50.078 to 154.2 deg | met |
| POR release on the rectified node, untrimmed | at least 1.29, at most 1.41 V | 1.2946 V | ff_hot sample 5 | 1.2946 to 1.3287 V | met |
| POR hysteresis, untrimmed | at least 0.05, at most 0.15 V | 0.14602 V | ss_cold sample 29 | 0.13511 to 0.14602 V | met |
| Field-on at 0.85 V per side to LDO in regulation and reset released, no load | at most 20 us | 14.904 us | ss_cold amp=0.85 heavy=0 | 9.6795 to 14.904 us | met |
| LDO output after a slow ramp of the rectified node (self-biased start-up) | at most 0.04 V | 0.004191 V | ff_hot | 0.000674 to 0.004191 V | met |
| Quiescent current, no load | at most 50 uA | 20.319 uA | tt heavy=0 | 20.276 to 20.319 uA | met |
| Whole front end, field to regulated 1 mA output, typical | at most 0.04 V | 0.019557 V | tt amp=1.3 | 0.019557 to 0.019557 V | met |
| Whole front end, field to regulated 1 mA output | at most 0.04 V | 0.019557 V | tt amp=1.3 | 0.015972 to 0.019557 V | met |
| Model against transistors, heavy-range efficiency | at most 5 points |  |  |  | not measured |
| Largest voltage across the coil ends, 2.0 V per side, no load | at most 1.95 V | 2.8527 V | ss_cold amp=2.0 heavy=0 | 2.6663 to 2.8527 V | missed |
| Coil-end excursion above VRECT, 2.0 V per side, no load | at most 0.3 V | 1.0997 V | ss_cold amp=2.0 heavy=0 | 0.86932 to 1.0997 V | missed |
| Coil-end excursion below VSS, 2.0 V per side, no load | at most 0.3 V | 0.70343 V | ss_cold amp=2.0 heavy=0 | 0.55768 to 0.70343 V | missed |
| Rectified node after a field step to 2.0 V with a 1 ns rise | at most 1.95 V | 1.7822 V | ss_cold amp=2.0 heavy=0 | 1.7257 to 1.7822 V | met |
| Rectified node peak with VREF late by 20 us | at most 1.95 V | 1.7517 V | ss_cold amp=2.0 | 1.3738 to 1.7517 V | met |
| VREF at reset release, VREF late by 20 us | at least 1 V | 1.1993 V | ff_hot amp=0.85 | 1.1993 to 1.1995 V | met |
| VOUT while RST_N is high, 0.72 V per side, tag loads 1 mA | at least 1.1 V | 1.075 V | ss_cold amp=0.72 | 1.075 to 1.1213 V | missed |
| RST_N low point after release, regulation run at 0.85 V per side | at least 1 V | 1.1108 V | ss_cold amp=0.85 heavy=1 | 1.1108 to 1.1865 V | met |
| Field-on at 0.85 V per side with RANGE tied to VOUT, no load | at most 20 us | 14.904 us | ss_cold amp=0.85 heavy=1 | 9.6799 to 14.904 us | met |
| Release after a 2 us field dip to 0.65 V, RANGE held high | at most 20 us | 10.611 us | ss_cold amp=0.85 heavy=1 | 8.3701 to 10.611 us | met (1) |
| LDO output at 1 mA with VRECT at 1.14 V (dropout at most 40 mV) | at least 1.1 V | 1.1071 V | ss_cold | 1.1071 to 1.1204 V | met |
| DROP high in dropout, VRECT at 1.14 V and 1 mA | at least 0.9 V | 1.1388 V | ff_hot | 1.1388 to 1.139 V | met |
| DROP low while regulating, VRECT at 1.55 V and no load | at least 1 | 1 | tt | 1 to 1 | met |
| LDO quiescent current at 1.55 V, minimum load included | at most 20 uA | 16.254 uA | tt | 16.254 to 16.254 uA | met |
| Bias output current into IBA at 1.22 and 1.55 V | at least 0.7, at most 1.3 uA | 0.8428 uA | ss_cold | 0.8428 to 1.157 uA | met |
| Bias block current at 1.55 V, both outputs included | at most 3 uA | 2.7626 uA | ff_hot | 1.9957 to 2.7626 uA | met |

## 4 Getting started

The project needs the machine's `signoff` command (the sign-off tool: only
its last line SIGNOFF PASS means signed off), ngspice and the SKY130A kit under
PDK_ROOT. Each command below does its own set-up on a fresh machine (Debian
packages and a Python environment in build/).

The main job, the whole front end at the typical corner (the frontend bench):

    make frontend

The tests, the whole sign-off run followed by the list of what is not met or
not built yet (signoff/pending):

    make test

One bench at one corner, while designing:

    make bench BENCH=heavy CORNER=ss_cold

## 5 Repository

The files are laid out as below.

| Path                        | Contents                                            |
|-----------------------------|-----------------------------------------------------|
| circuits/                   | One SPICE subcircuit a block, and the top level     |
| benches/                    | ngspice decks, one a bench, and their fragments     |
| signoff/gratwin.toml        | Sign-off configuration, including the locked limits |
| signoff/gratwin.limits.toml | Locked limits of the specification                  |
| signoff/pending             | What is not met or not built yet, with the reasons  |
| doc/                        | Design review, design notes and attempt records     |
| scripts/                    | Design sweeps run outside CI                        |

## 6 Status

Every block is a first cut on transistors, simulated as a schematic with
estimated wire loads. The rectified node at 0.85 V per side and 1 mA stays
under the specification's 1.40 V, which a latching bridge cannot reach behind
the bench's source (three attempts are recorded in doc/attempts). The
coil-end stress rows and the brown-out row at ss_cold are missed. The
averaged model, the drawn doubler core with its own configuration, and the
planted faults are not built yet. Each of these is a row of signoff/pending.
