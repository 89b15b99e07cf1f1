# signoff run of signoff/juxtreg.toml

`signoff run signoff/juxtreg.toml` (signoff 1.6c) on 2026-12-20, on the tree of the commit that adds this report.

```
OPEN  routed       0 of 1 items passed, 0 s
PASS  lock         3 of 3 items passed, 0 s
PASS  lef          3 of 3 items passed, 0 s
OPEN  arcs         0 of 2 items passed, 0 s
OPEN  liberty      0 of 1 items passed, 0 s
PASS  rebuilt      1 of 1 items passed, 0 s
PASS  original     1 of 1 items passed, 0 s
OPEN  logic        1 of 5 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          2 of 2 items passed, 1 s
PASS  drc          1 of 1 items passed, 22 s
PASS  abutment     1 of 1 items passed, 37 s
OPEN  spec         4 of 10 items passed, 48 s
OPEN  goals        0 of 3 items passed, 0 s
PASS  faults       1 of 1 items passed, 8 s
figures: ju_rstsync2_1.area_um2=90.72
SIGNOFF OPEN juxtreg (not signed off): 9 passed; open: routed, logic, liberty, arcs, spec, goals
```

Specification rows of ju_rstsync2_1, from build/signoff/juxtreg/spec/table.md:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Q while RESET_B is held low with the clock running | at most 10 | 0.00084538 | % | sf temp=125 | -0.00063779 | 0.00084538 | met |
| Q after the first rising edge that follows the release | at most 10 | 0.00094744 | % | sf temp=125 | 7.1334e-07 | 0.00094744 | met |
| Q after the second rising edge that follows the release | at least 90 | 99.999 | % | fs temp=125 | 99.999 | 100 | met |
| Q half a clock phase after RESET_B falls while CLK is high | at most 10 | 0.036148 | % | ss temp=125 | 0.00024712 | 0.036148 | met |
| RESET_B falling to Q falling, 50% to 50%, 5 fF load, the slower of CLK low and CLK high | no limit | 193.27 | ps | tt temp=-40 | 192.05 | 329.45 | measured (stretch) |

The greatest assert delay, 329.45 ps, is at ss, -40 C (build/signoff/juxtreg/spec/values.csv of the same run).
