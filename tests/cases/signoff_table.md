| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Heavy-range efficiency, 0.85 V per side, 1 mA | at least 60 | 81.788 | % | ff_hot amp=0.85 heavy=1 | 81.788 | 88.606 | met on the schematic |
| Rectified node, 0.85 V per side, 1 mA | at least 1.4 | 1.2151 | V | ff_hot amp=0.85 heavy=1 | 1.2151 | 1.2386 | missed on the schematic |
| Model against transistors, heavy-range efficiency | at most 5 |  | points |  |  |  | not measured |
| Limiter current at 1.55 V | at most 1 | 0.49975 | uA | ff_hot | 0.34935 | 0.49975 | met on the schematic |
