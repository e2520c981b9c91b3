| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest input-referred step between adjacent trim codes, integrator1 alone, extracted | at most 200 | 194.18 | uV | fast | 188.2 | 194.18 | met |
