# Crossed corners

## 1 Runs

Before the corners were counted as closed, the shortest bench of each block was run once, outside CI, at the crossings that the specification's ranges allow. scripts/crossings.toml includes signoff/gratwin.toml and adds the corners of the table below, so a project bench runs at a crossing with `signoff sim scripts/crossings.toml BENCH --corner NAME`. Every figure here comes from the schematic of the blocks named, and the cell state of each run is given with it, because the blocks changed while the runs were made.

The crossing corners are these.

| Name | Process | Temperature (C) | R and C |
|---|---|---|---|
| ss_hot | ss | 85 | high |
| ff_cold | ff | -40 | low |
| sf_cold, sf_hot | sf | -40, 85 | typical |
| fs_cold, fs_hot | fs | -40, 85 | typical |
| ss_lowrc | ss | -40 | low |
| ff_highrc | ff | 85 | high |

## 2 Results

The table gives each block's bench, the cell state that it ran on, and what it showed. A block that missed a row at a crossing is named in the last column and listed in signoff/pending where it was not mended.

| Block | Bench | Cell state | Result at the crossings |
|---|---|---|---|
| doubler, light range | light | light PMOS at L 0.5 um, floorplan estimate (schematic) | 62.0 to 76.8 %, every crossing above 57 % but fs_cold, where the bench's start failed (light-range note) |
| doubler, heavy range | heavy | drawn core, merged netlist, load ramp from 0.2 us | 81.68 % at ss_hot, 88.59 % at sf_cold, 88.60 % at ss_lowrc; no figure at fs_cold, where the settled start's load ramp pulls VOUT to 1.068 V at 0.5 us and the brown-out detector asserts reset |
| doubler, light range | light | drawn core, merged netlist, load ramp from 0.2 us | 74.52 % at fs_cold |
| LDO | regulation (0.85 V, heavy) | 12 uA tail, 11 kohm gate resistor | step_low 1.1115 V at fs_cold, met against 1.10 V but under the 1.13 V design target of the load ramp, with RST_N held high |
| limiter | limiter_leak | first cut | 0.37 to 0.46 uA against 1 uA, met everywhere |
| LDO and bias | ldo_dc (30 samples) | first cut | met everywhere but sf_cold: ldo_dropout 1.084 V against 1.10 V, bias_current 1.51 uA against 1.3 uA |
| LDO | ldo_loop and regulation | 12 uA tail, 11 kohm gate resistor (LDO note, section 5) | margin 42.9 deg at ff_cold and 37.9 deg at sf_cold against 45 deg; every step and reset figure met at ss_hot and ff_cold |
| POR | por (no samples) | with the VOUT brown-out detector | release 1.306 to 1.323 V, hysteresis 138 to 141 mV, met everywhere |
| front end | quiescent | first cut | 15.4 to 29.2 uA against 50 uA, met everywhere |
| front end | field_loss | with the VOUT brown-out detector | 1.068 V at ss_hot and 1.081 V at ff_cold, missed as at the corners |

The runs were `signoff sim scripts/crossings.toml BENCH --corner PAIR` for the pairs (ss_hot, ff_cold), (sf_cold, sf_hot), (fs_cold, fs_hot) and (ss_lowrc, ff_highrc), with `--samples 0` for por and heavy. The LDO rows come from the runs named in the LDO note, and the field_loss crossing from `signoff sim signoff/gratwin.toml field_loss --corner ss_cold --at temp=85` and `--corner ff_hot --at temp=-40`.

## 3 Not run

The limiter's loop benches (limiter_loop, limiter_carrier, field_step), the clamp bench, slow_ramp and startup were not run at the crossings. The LDO and bias misses at sf_cold and the LDO's margin at ff_cold stay open and are listed. The heavy bench was rerun at ss_hot, sf_cold, fs_cold and ss_lowrc and the light bench at fs_cold after their start was mended (`signoff sim scripts/crossings.toml heavy --corner NAME`, one corner a run, extracted core). The fs_cold heavy start gives a figure since the benches start settled (section 4); the LDO's load-ramp low point at fs_cold stays open and is listed.

## 4 Regulation rows and the heavy start at fs and -40 C

The regulation, step_low, step_high and reset_held rows were rerun at fs_cold at every amplitude and range of the regulation row, and the heavy bench at fs_cold from the settled start of the benches note (section 12), with `signoff sim scripts/crossings.toml regulation --corner fs_cold --at amp=0.85,1.3,2.0 --at heavy=0,1 -j 3` and `signoff sim scripts/crossings.toml heavy --corner fs_cold --at amp=0.85 --at heavy=1 --samples 0`, on the tree of commit 220395d (merge of the settled benches), extracted core. The bridge still latches in the heavy range, so the source that the LDO sees is the one of the rows at the three corners.

| Row | Limit | fs_cold, worst | Where |
|---|---|---|---|
| regulation | 1.16 to 1.24 V | 1.1910 V | 0.85 V, heavy |
| step_low | at least 1.10 V | 1.1111 V | 0.85 V, heavy |
| step_high | at most 1.30 V | 1.2417 V | 0.85 V, heavy |
| reset_held | at least 1.0 V | 1.1111 V | 0.85 V, heavy |
| heavy_efficiency | at least 60 % | 86.26 % | 0.85 V, 1 mA |
| rect_voltage | at least 1.40 V | 1.2400 V, missed as at the corners | 0.85 V, 1 mA |

Every regulation row is met at fs_cold, and the heavy bench now gives a figure there, with VOUT's start dip at 1.133 V and RST_N high throughout. The LDO's 1 us load-ramp low point, 1.1111 V, is still under the 1.13 V that the LDO is designed for, and stays listed with the LDO's other crossings.
