# Gratwin

Gratwin is the power front end of a 13.56 MHz HF tag on SKY130. A cross-coupled
CMOS doubler rectifies the coil voltage onto a 1 nF MIM storage capacitor, a
shunt limiter clamps the rectified node, a power-on reset watches it, and a
capless LDO regulates it to 1.2 V for the tag's core. The reference (VREF,
1.2 V) comes from outside the IP. Every circuit is hand-written SPICE on the
kit's 1.8 V devices, and the doubler core is drawn by a klayout.db script,
checked by Magic DRC and netgen LVS, and simulated after extraction.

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

The figures below come from the whole sign-off run `make test` (that is
`signoff run` on signoff/gratwin.toml and on signoff/doubler.toml) on commit
52bf92b, at the corners tt, ss_cold and ff_hot, with 30 mismatch samples
where a row asks for them. The doubler is the drawn core in both
configurations: signoff/doubler.toml simulates Magic's extraction, and
signoff/gratwin.toml simulates the same extraction with its parallel fingers
merged (section 6 of the layout note). Every other block is simulated from its
schematic with estimated wire loads. Note that the sign-off command's table
prints every row of signoff/gratwin.toml as "on the schematic"; the rows that
run the doubler (heavy, light and every carrier bench) use its extracted core
all the same, and that labelling is listed in signoff/pending. The run took
1103 s on 8 cores, and its last lines were SIGNOFF OPEN for signoff/gratwin.toml (every failing item on the
pending list) and SIGNOFF PASS for signoff/doubler.toml.

The table gives the worst figure of each row and where it falls. Rows marked
missed or not measured are listed in signoff/pending with their reasons.

The rows of signoff/gratwin.toml come first and the two rows of the core's own
configuration last.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Heavy-range efficiency, 0.85 V per side, 1 mA | at least 60 | 81.788 | % | ff_hot amp=0.85 heavy=1 | 81.788 | 88.606 | met on the schematic |
| Heavy-range efficiency goal, 0.85 V per side, 1 mA | at least 72 | 83.659 | % | tt amp=0.85 heavy=1 | 83.659 | 83.659 | met on the schematic (stretch) |
| Light-range efficiency, 0.85 V per side, 50 uA | at least 55 | 64.066 | % | ff_hot amp=0.85 heavy=0 | 64.066 | 76.881 | met on the schematic |
| Rectified node, 0.85 V per side, 1 mA | at least 1.4 | 1.2151 | V | ff_hot amp=0.85 heavy=1 | 1.2151 | 1.2386 | missed on the schematic |
| LDO output, DC loads up to each range's limit | at least 1.16, at most 1.24 | 1.1906 | V | ff_hot amp=0.85 heavy=1 | 1.1906 | 1.2056 | met on the schematic |
| LDO output low point, 0 to 1 mA step, 1 us edges | at least 1.1 | 1.1322 | V | ss_cold amp=0.85 heavy=1 | 1.1322 | 1.1518 | met on the schematic |
| LDO output high point, 0 to 1 mA step, 1 us edges | at most 1.3 | 1.2457 | V | ff_hot amp=0.85 heavy=1 | 1.2342 | 1.2457 | met on the schematic |
| LDO output under mismatch, DC loads 0 and 1 mA | at least 1.16, at most 1.24 | 1.1844 | V | tt sample 26 | 1.1844 | 1.2127 | met on the schematic |
| LDO loop phase margin, loads 0 to 1 mA | at least 45 | 48.594 | deg | ss_cold | 48.594 | 135.52 | met on the schematic |
| Rectified node at 2.0 V per side, no load, from field-on | at most 1.95 | 1.7849 | V | ss_cold amp=2.0 heavy=0 | 1.7253 | 1.7849 | met on the schematic |
| Limiter current at 1.55 V | at most 1 | 0.49975 | uA | ff_hot | 0.34935 | 0.49975 | met on the schematic |
| Limiter loop phase margin while clamping | at least 45 | 50.078 | deg | ss_cold | 50.078 | 154.2 | met on the schematic |
| POR release on the rectified node, untrimmed | at least 1.29, at most 1.41 | 1.2928 | V | ff_hot sample 29 | 1.2928 | 1.3332 | met on the schematic |
| POR hysteresis, untrimmed | at least 0.05, at most 0.15 | 0.14639 | V | ss_cold sample 9 | 0.13559 | 0.14639 | met on the schematic |
| Field-on at 0.85 V per side to LDO in regulation and reset released, no load | at most 20 | 15.117 | us | ss_cold amp=0.85 heavy=0 | 9.0047 | 15.117 | met on the schematic |
| LDO output after a slow ramp of the rectified node (self-biased start-up) | at most 0.04 | 0.005985 | V | ff_hot | 0.001025 | 0.005985 | met on the schematic |
| Quiescent current, no load | at most 50 | 25.112 | uA | tt heavy=0 | 25.069 | 25.112 | met on the schematic |
| Whole front end, field to regulated 1 mA output, typical | at most 0.04 | 0.027851 | V | tt amp=1.3 | 0.027851 | 0.027851 | met on the schematic |
| Whole front end, field to regulated 1 mA output | at most 0.04 | 0.027851 | V | tt amp=1.3 | 0.021337 | 0.027851 | met on the schematic |
| Model against transistors, heavy-range efficiency | at most 5 |  | points |  |  |  | not measured |
| Largest voltage across the coil ends, 2.0 V per side, no load | at most 1.95 | 2.6791 | V | ss_cold amp=2.0 heavy=0 | 2.5979 | 2.6791 | missed on the schematic |
| Coil-end excursion above VRECT, 2.0 V per side, no load | at most 0.3 | 1.0658 | V | ss_cold amp=2.0 heavy=0 | 0.84418 | 1.0658 | missed on the schematic |
| Coil-end excursion below VSS, 2.0 V per side, no load | at most 0.3 | 0.73029 | V | ss_cold amp=2.0 heavy=0 | 0.57541 | 0.73029 | missed on the schematic |
| Rectified node after a field step to 2.0 V with a 1 ns rise | at most 1.95 | 1.7831 | V | ss_cold amp=2.0 heavy=0 | 1.7257 | 1.7831 | met on the schematic |
| Limiter loop phase margin at the carrier, 1.3 and 2.0 V per side, no load | at least 45 | 48.945 | deg | ss_cold heavy=1 | 48.945 | 109.77 | met on the schematic |
| Rectified node after a field step from 1.3 to 2.0 V per side while clamping | at most 1.95 | 1.7941 | V | ss_cold amp=1.3 heavy=1 | 1.7476 | 1.7941 | met on the schematic |
| Rectified node peak with VREF late by 20 us | at most 1.95 | 1.7521 | V | ss_cold amp=2.0 | 1.4023 | 1.7521 | met on the schematic |
| VREF at reset release, VREF late by 20 us | at least 1 | 1.1989 | V | ff_hot amp=2.0 | 1.1989 | 1.1994 | met on the schematic |
| VOUT while RST_N is high, 0.72 V per side, tag loads 1 mA | at least 1.1 | 1.1082 | V | ss_cold amp=0.72 | 1.1082 | 1.1457 | met on the schematic |
| VOUT while RST_N is high, field lost at 0.85 V per side, 1 mA | at least 1.1 | 1.0636 | V | ff_hot amp=0.85 heavy=1 | 1.0636 | 1.0742 | missed on the schematic |
| RST_N low point after release, regulation run | at least 1 | 1.1323 | V | ss_cold amp=0.85 heavy=1 | 1.1323 | 1.1922 | met on the schematic |
| Field-on at 0.85 V per side with RANGE tied to VOUT, no load | at most 20 | 15.117 | us | ss_cold amp=0.85 heavy=1 | 9.0047 | 15.117 | met on the schematic |
| Release after a 2 us field dip to 0.65 V, RANGE held high | at most 20 | 11.194 | us | ss_cold amp=0.85 heavy=1 | 7.5372 | 11.194 | met on the schematic |
| LDO output at 1 mA with VRECT at 1.14 V (dropout at most 40 mV) | at least 1.1 | 1.1076 | V | ss_cold | 1.1076 | 1.1213 | met on the schematic |
| DROP high in dropout, VRECT at 1.14 V and 1 mA | at least 0.9 | 1.1387 | V | ff_hot | 1.1387 | 1.139 | met on the schematic |
| DROP low while regulating, VRECT at 1.55 V and no load | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| LDO quiescent current at 1.55 V, minimum load included | at most 20 | 19.745 | uA | tt | 19.745 | 19.745 | met on the schematic |
| Bias output current into IBA at 1.22 and 1.55 V | at least 0.7, at most 1.3 | 0.8428 | uA | ss_cold | 0.8428 | 1.157 | met on the schematic |
| Bias block current at 1.55 V, both outputs included | at most 3 | 2.7626 | uA | ff_hot | 1.9957 | 2.7626 | met on the schematic |
| Doubler core alone, heavy range, 0.85 V per side, 1 mA | at least 60 | 81.643 | % | ff_hot amp=0.85 heavy=1 | 81.643 | 88.081 | met |
| Doubler core alone, light range, 0.85 V per side, 70 uA | at least 55 | 63.19 | % | ff_hot amp=0.85 heavy=0 | 63.19 | 77.938 | met |

## 4 Getting started

The project needs the machine's `signoff` command (the sign-off tool: only
its last line SIGNOFF PASS means signed off), ngspice, KLayout's Python module
(PYTHON_EXE, else python3) and the SKY130A kit under PDK_ROOT. Each command
below does its own set-up on a fresh machine (Debian packages and a Python
environment in build/).

The main job, the whole front end at the typical corner (the frontend bench):

    make frontend

The tests: the layout built from its script, the extraction and its finger
merge (with the merge's own tests), the pytest tests of the scripts in tests/,
then `signoff run` on each configuration, and then the list of what is not met
or not built yet (signoff/pending). A failed pytest test fails the target, but
the sign-off runs still go ahead. Only a run whose last line is SIGNOFF PASS is
signed off.

    make test

One bench at one corner, while designing, and the layout with its plot:

    make bench BENCH=heavy CORNER=ss_cold
    make layout plot

Runs at the crossed corners, outside CI:

    signoff sim scripts/crossings.toml light --corner fs_hot

## 5 Repository

The files are laid out as below.

| Path                        | Contents                                            |
|-----------------------------|-----------------------------------------------------|
| circuits/                   | One SPICE subcircuit a block, and the top level     |
| benches/                    | ngspice decks, one a bench, and their fragments     |
| layout/                     | Doubler core layout script and its plot             |
| signoff/gratwin.toml        | Front end sign-off configuration                    |
| signoff/doubler.toml        | Drawn doubler core sign-off configuration           |
| signoff/*.limits.toml       | Locked limits of the specification                  |
| signoff/pending             | What is not met or not built yet, with the reasons  |
| scripts/                    | Finger merge, design sweeps, crossing corners       |
| tests/                      | Merge tests and the planted layout fault            |
| doc/                        | Design review, design notes, attempts, plots        |

## 6 Status

The doubler core is drawn (doc/plots/doubler_layout.png), passes DRC in the
kit's KLayout deck and Magic's full rules, matches its schematic in netgen LVS,
and meets core_efficiency at every corner after extraction. Its planted layout
fault (one heavy PMOS finger group wired to the wrong coil end) is caught by
LVS. The POR now watches VOUT with a brown-out detector at 1.12 V, and the
LDO's 1 us load-ramp low point is held above it. The light PMOS pair is long
(L 0.5 um), which holds light-range efficiency above 60% at ff_hot.

The rectified node at 0.85 V per side and 1 mA stays under the specification's
1.40 V, which a latching bridge cannot reach behind the bench's source; the
locked row carries out_of_reach and is printed unmet. The coil-end stress rows
and the field-loss row are missed after three recorded attempts each. The
averaged model, the two planted circuit faults and the datasheet are not
built yet. The crossed corners (doc/notes/crossings.md) left the LDO's margin
at ff and -40 C and its dropout and bias current at sf and -40 C open. Each of
these is a row of signoff/pending.
