| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the drawn detector's linearity | at most 1 | 0.4 | % | ss | 0.1 | 0.4 | met |
