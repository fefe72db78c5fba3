# Figures not yet met

The one list of figures the brief or an issue asks for that Ensettle does not meet yet, each with
its measured value and reason. CI prints it. Nothing else is skipped or xfailed; no release is cut
while a row stands. A test (`tests/sim/test_shortfalls.py`) fails if a row's measured value no longer
matches the session's measurement, or if a figure listed here is met (then the row must go).

| id | figure | limit | measured | reason |
|---|---|---|---|---|
| cdl-c2q-shipped | clock-to-Q (DFFHQNx1 CLK->QN cell_rise+cell_fall, 18 points) against the kit's shipped tables, plain CDL netlist, median abs error | 25% | 36.4% | The plain CDL netlist carries no wiring parasitics; its clock-to-Q runs ~35-40% below the shipped tables, which were characterized with parasitics. The extracted netlist meets its 10% (4.9%). Reported separately, never blended. |
