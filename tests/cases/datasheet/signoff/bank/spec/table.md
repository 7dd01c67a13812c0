| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst deviation of the eight sampling instants from 31.25 ps spacing, extracted bank alone with bench clocks through 50 ohm, no trim | at most 3 | 0.5 | ps | ss | 0.25 | 0.5 | met |
