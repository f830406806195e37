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

RESULTS_TABLE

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
