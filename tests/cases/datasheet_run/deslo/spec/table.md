| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest output frequency | at least 3.54 | 3.6 | GHz | ss | 3.6 | 3.8 | met on the schematic |
| relock after a word step | at most 4 | 2.5 | us | ff | 1.5 | 2.5 | met on the schematic |
| reset released to lock flag | at most 20 | 9 | us | ss | 8 | 9 | met on the schematic |
| integrated rms jitter | at most 2.5 |  | ps |  |  |  | not measured |
| drift over ten cycles on transistors | at most 5 | 6 | deg | ff | 1 | 6 | missed on the schematic |
| failed checks of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
