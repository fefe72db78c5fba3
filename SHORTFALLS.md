# Figures not yet met

The one list of figures the brief or an issue asks for that Ensettle does not meet yet, each with
its measured value and reason. CI prints it. Nothing else is skipped or xfailed; no release is cut
while a row stands. The tests that measure each figure (`tests/sim/test_characterize.py`, `tests/sim/test_verify.py`)
fail if a row's measured value no longer matches the session's measurement, if a figure misses
without a row, or if a figure listed here is met (then the row must go).

| id | figure | limit | measured | reason |
|---|---|---|---|---|
| cdl-c2q-shipped | clock-to-Q (DFFHQNx1 CLK->QN cell_rise+cell_fall, 98 points of the 7x7 grid) against the kit's shipped tables, plain CDL netlist, median abs error | 25% | 36.0% | The plain CDL netlist carries no wiring parasitics; its clock-to-Q runs ~35-40% below the shipped tables, which were characterized with parasitics. The extracted netlist meets its 10% (4.8%). Reported separately, never blended. |
| verify-pex_po5-setup_rising-fall_constraint-20ps/80ps | setup fall_constraint, extracted netlist, 5 % pushout, at D 20 ps / CLK 80 ps: table (interpolated) against a direct re-simulation | 2 ps | 9.57 ps | Clock-to-Q for a falling D has a shoulder just below the 5 % line here (+4.4 %: 76.06 ps against a 76.50 ps target), while at the neighbouring grid points the shoulder crosses 5 %: the po5 setup jumps by ~10 ps between slews, a cliff no interpolation follows. The interpolated table is the pessimistic side (0.16 ps against -9.41 ps). po10 meets 2 ps at the same point. |
