| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock to output | at most 8 | 5.25 | ns | ss_cold | 3.5 | 5.25 | met on the schematic |
| bitline differential at sense enable | at least 90 | 88 | mV | ss_cold | 88 | 330.4 | missed on the schematic |
| procedure against the direct sweep | at most 3 | 2.5 | mV | tt sample 2 | 0.5 | 2.5 | met on the schematic |
| model against the transistors | at most 10 |  | % |  |  |  | not measured |
| observed node against TEST_OUT | at most 10 | 0.25 | mV | tt sample 2 | 0.125 | 0.25 | met on the schematic |
