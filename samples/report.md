# Ensettle report

ASAP7 R flavour, TT, 25 C, 0.7 V; both netlist kinds (pex = the kit's extracted .sp, cdl = plain), never blended. Setup/hold by clock-to-Q pushout at 10% (po10) and 5% (po5).

## What the libraries hold (the gate)

Each library is written with only the entries that passed their checks (the independent re-simulation; the clock-to-Q median against the kit's tables), then re-verified from the file. An entry is a (cell, arc, entry) with a value; a unit is what one miss takes out (an arc, an attribute or a whole cell). Every unit left out is a SHORTFALLS row.

| library | entries written | worst margin written | entries left out | units left out |
|---|---|---|---|---|
| pex_po10 | 80 | 0.614 | 0 | 0 |
| pex_po5 | 80 | 0.614 | 0 | 0 |
| cdl_po10 | 13 | 0.647 | 69 | 3 |
| cdl_po5 | 13 | 0.647 | 69 | 3 |

Left out:

| library | id | reason |
|---|---|---|
| cdl_po10 | out-cdl_po10-DFFHQNx1-cell | the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 36.0 % (limit 25 %) |
| cdl_po10 | out-cdl_po10-DFFHQNx2-cell | the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 35.7 % (limit 25 %) |
| cdl_po10 | out-cdl_po10-DFFLQNx1-cell | the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 38.7 % (limit 25 %) |
| cdl_po5 | out-cdl_po5-DFFHQNx1-cell | the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 36.0 % (limit 25 %) |
| cdl_po5 | out-cdl_po5-DFFHQNx2-cell | the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 35.7 % (limit 25 %) |
| cdl_po5 | out-cdl_po5-DFFLQNx1-cell | the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 38.7 % (limit 25 %) |

## Against independent re-simulation (separate decks, points the tables never saw)

Every entry measured (the candidate libraries, before the gate): the rows that fail here are what the gate left out (next section).

worst_margin = worst |error| / allowed limit (1.0 = on the limit). Sense rows compare the declared and the simulated timing_sense.

| library | cell | entry | points | median_err | worst_err | worst_margin | failed |
|---|---|---|---|---|---|---|---|
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | cell_fall | 37 | 0.302 ps | 0.661 ps | 0.25 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | cell_rise | 37 | 0.275 ps | 0.614 ps | 0.26 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0064 (ln of window) | 0.0064 (ln of window) | 0.03 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.052 ps | 0.052 ps | 0.20 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | 0.012 ps | 0.012 ps | 0.05 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0013 fF | 0.0025 fF | 0.16 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.254 ps | 0.452 ps | 0.23 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | fall_transition | 37 | 0.066 ps | 0.447 ps | 0.08 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.081 ps | 0.264 ps | 0.13 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | rise_transition | 37 | 0.069 ps | 0.268 ps | 0.03 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | cell_fall | 37 | 0.347 ps | 0.695 ps | 0.23 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | cell_rise | 37 | 0.304 ps | 0.658 ps | 0.24 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0107 (ln of window) | 0.0107 (ln of window) | 0.05 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_a | 1 | 0.045 ps | 0.045 ps | 0.17 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_b | 1 | 0.048 ps | 0.048 ps | 0.18 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | fall_capacitance | 2 | 0.0013 fF | 0.0025 fF | 0.16 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | fall_constraint | 6 | 0.317 ps | 0.446 ps | 0.22 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | fall_transition | 37 | 0.075 ps | 0.406 ps | 0.07 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | rise_capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | rise_constraint | 6 | 0.083 ps | 0.263 ps | 0.13 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | rise_transition | 37 | 0.065 ps | 0.235 ps | 0.04 | 0 |
| cdl_po10 | DFFHQNx2_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | cell_fall | 37 | 0.329 ps | 0.662 ps | 0.25 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | cell_rise | 37 | 0.334 ps | 0.691 ps | 0.25 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0096 (ln of window) | 0.0096 (ln of window) | 0.04 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.022 ps | 0.022 ps | 0.08 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | 0.016 ps | 0.016 ps | 0.06 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.16 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.122 ps | 0.274 ps | 0.14 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | fall_transition | 37 | 0.075 ps | 0.272 ps | 0.04 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.282 ps | 0.411 ps | 0.21 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | rise_transition | 37 | 0.081 ps | 0.279 ps | 0.04 | 0 |
| cdl_po10 | DFFLQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | cell_fall | 37 | 0.033 ps | 2.857 ps | 0.64 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | cell_rise | 37 | 0.128 ps | 3.102 ps | 0.65 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | fall_capacitance | 1 | 0.0002 fF | 0.0002 fF | 0.01 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | fall_transition | 37 | 0.285 ps | 2.658 ps | 0.47 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | rise_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | rise_transition | 37 | 0.198 ps | 3.018 ps | 0.55 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | cell_fall | 37 | 0.302 ps | 0.661 ps | 0.25 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | cell_rise | 37 | 0.275 ps | 0.614 ps | 0.26 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0064 (ln of window) | 0.0064 (ln of window) | 0.03 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.052 ps | 0.052 ps | 0.20 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | 0.012 ps | 0.012 ps | 0.05 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0013 fF | 0.0025 fF | 0.16 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.346 ps | 0.821 ps | 0.41 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | fall_transition | 37 | 0.066 ps | 0.447 ps | 0.08 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.093 ps | 0.285 ps | 0.14 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | rise_transition | 37 | 0.069 ps | 0.268 ps | 0.03 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | cell_fall | 37 | 0.347 ps | 0.695 ps | 0.23 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | cell_rise | 37 | 0.304 ps | 0.658 ps | 0.24 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0107 (ln of window) | 0.0107 (ln of window) | 0.05 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_a | 1 | 0.045 ps | 0.045 ps | 0.17 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_b | 1 | 0.048 ps | 0.048 ps | 0.18 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | fall_capacitance | 2 | 0.0013 fF | 0.0025 fF | 0.16 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | fall_constraint | 6 | 0.335 ps | 0.456 ps | 0.23 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | fall_transition | 37 | 0.075 ps | 0.406 ps | 0.07 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | rise_capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | rise_constraint | 6 | 0.091 ps | 0.310 ps | 0.16 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | rise_transition | 37 | 0.065 ps | 0.235 ps | 0.04 | 0 |
| cdl_po5 | DFFHQNx2_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | cell_fall | 37 | 0.329 ps | 0.662 ps | 0.25 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | cell_rise | 37 | 0.334 ps | 0.691 ps | 0.25 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0096 (ln of window) | 0.0096 (ln of window) | 0.04 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.022 ps | 0.022 ps | 0.08 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | 0.016 ps | 0.016 ps | 0.06 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.16 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.118 ps | 0.268 ps | 0.13 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | fall_transition | 37 | 0.075 ps | 0.272 ps | 0.04 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.220 ps | 0.412 ps | 0.21 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | rise_transition | 37 | 0.081 ps | 0.279 ps | 0.04 | 0 |
| cdl_po5 | DFFLQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | cell_fall | 37 | 0.033 ps | 2.857 ps | 0.64 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | cell_rise | 37 | 0.128 ps | 3.102 ps | 0.65 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | fall_capacitance | 1 | 0.0002 fF | 0.0002 fF | 0.01 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | fall_transition | 37 | 0.285 ps | 2.658 ps | 0.47 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | rise_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | rise_transition | 37 | 0.198 ps | 3.018 ps | 0.55 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | cell_fall | 37 | 0.530 ps | 1.202 ps | 0.22 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | cell_rise | 37 | 0.402 ps | 1.104 ps | 0.21 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0129 (ln of window) | 0.0129 (ln of window) | 0.06 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.074 ps | 0.074 ps | 0.11 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | 0.018 ps | 0.018 ps | 0.03 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0020 fF | 0.0039 fF | 0.14 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.167 ps | 0.821 ps | 0.41 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | fall_transition | 37 | 0.178 ps | 1.757 ps | 0.17 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.113 ps | 0.527 ps | 0.26 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | rise_transition | 37 | 0.147 ps | 0.333 ps | 0.07 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | cell_fall | 37 | 0.639 ps | 1.692 ps | 0.21 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | cell_rise | 37 | 0.422 ps | 1.272 ps | 0.20 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0405 (ln of window) | 0.0405 (ln of window) | 0.18 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_a | 1 | 0.084 ps | 0.084 ps | 0.12 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_b | 1 | 0.086 ps | 0.086 ps | 0.13 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | fall_capacitance | 2 | 0.0020 fF | 0.0039 fF | 0.14 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | fall_constraint | 6 | 0.174 ps | 0.832 ps | 0.42 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | fall_transition | 37 | 0.237 ps | 2.359 ps | 0.23 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | rise_capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | rise_constraint | 6 | 0.124 ps | 0.508 ps | 0.25 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | rise_transition | 37 | 0.176 ps | 0.559 ps | 0.11 | 0 |
| pex_po10 | DFFHQNx2_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | capacitance | 2 | 0.0014 fF | 0.0026 fF | 0.09 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | cell_fall | 37 | 0.618 ps | 2.166 ps | 0.24 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | cell_rise | 37 | 0.479 ps | 1.393 ps | 0.24 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.062 ps | 0.062 ps | 0.09 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | - | - | - | 1 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0021 fF | 0.0040 fF | 0.15 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.128 ps | 0.444 ps | 0.22 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | fall_transition | 37 | 0.184 ps | 2.707 ps | 0.23 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0014 fF | 0.0026 fF | 0.09 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.033 ps | 0.673 ps | 0.34 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | rise_transition | 37 | 0.143 ps | 1.394 ps | 0.18 | 0 |
| pex_po10 | DFFLQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0001 fF | 0.0001 fF | 0.00 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | cell_fall | 37 | 0.016 ps | 2.787 ps | 0.61 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | cell_rise | 37 | 0.151 ps | 3.054 ps | 0.61 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | fall_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | fall_transition | 37 | 0.250 ps | 2.652 ps | 0.43 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | rise_capacitance | 1 | 0.0002 fF | 0.0002 fF | 0.01 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | rise_transition | 37 | 0.163 ps | 3.014 ps | 0.50 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | cell_fall | 37 | 0.530 ps | 1.202 ps | 0.22 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | cell_rise | 37 | 0.402 ps | 1.104 ps | 0.21 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0129 (ln of window) | 0.0129 (ln of window) | 0.06 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.074 ps | 0.074 ps | 0.11 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | 0.018 ps | 0.018 ps | 0.03 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0020 fF | 0.0039 fF | 0.14 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.168 ps | 0.668 ps | 0.33 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | fall_transition | 37 | 0.178 ps | 1.757 ps | 0.17 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.153 ps | 0.527 ps | 0.26 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | rise_transition | 37 | 0.147 ps | 0.333 ps | 0.07 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | cell_fall | 37 | 0.639 ps | 1.692 ps | 0.21 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | cell_rise | 37 | 0.422 ps | 1.272 ps | 0.20 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | ensettle_t0_b | 1 | 0.0405 (ln of window) | 0.0405 (ln of window) | 0.18 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_a | 1 | 0.084 ps | 0.084 ps | 0.12 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | ensettle_tau_b | 1 | 0.086 ps | 0.086 ps | 0.13 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | fall_capacitance | 2 | 0.0020 fF | 0.0039 fF | 0.14 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | fall_constraint | 6 | 0.183 ps | 0.699 ps | 0.35 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | fall_transition | 37 | 0.237 ps | 2.359 ps | 0.23 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | rise_capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | rise_constraint | 6 | 0.137 ps | 0.510 ps | 0.26 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | rise_transition | 37 | 0.176 ps | 0.559 ps | 0.11 | 0 |
| pex_po5 | DFFHQNx2_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | capacitance | 2 | 0.0014 fF | 0.0026 fF | 0.09 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | cell_fall | 37 | 0.618 ps | 2.166 ps | 0.24 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | cell_rise | 37 | 0.479 ps | 1.393 ps | 0.24 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_a | 1 | 0.062 ps | 0.062 ps | 0.09 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | ensettle_tau_b | 1 | - | - | - | 1 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | fall_capacitance | 2 | 0.0021 fF | 0.0040 fF | 0.15 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | fall_constraint | 6 | 0.130 ps | 0.481 ps | 0.24 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | fall_transition | 37 | 0.184 ps | 2.707 ps | 0.23 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | rise_capacitance | 2 | 0.0014 fF | 0.0026 fF | 0.09 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | rise_constraint | 6 | 0.067 ps | 0.625 ps | 0.31 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | rise_transition | 37 | 0.143 ps | 1.394 ps | 0.18 | 0 |
| pex_po5 | DFFLQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0001 fF | 0.0001 fF | 0.00 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | cell_fall | 37 | 0.016 ps | 2.787 ps | 0.61 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | cell_rise | 37 | 0.151 ps | 3.054 ps | 0.61 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | fall_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | fall_transition | 37 | 0.250 ps | 2.652 ps | 0.43 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | max_capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | rise_capacitance | 1 | 0.0002 fF | 0.0002 fF | 0.01 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | rise_transition | 37 | 0.163 ps | 3.014 ps | 0.50 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | - | 0 |

![verify cdl_po10](figures/verify_cdl_po10.png)
![verify cdl_po5](figures/verify_cdl_po5.png)
![verify pex_po10](figures/verify_pex_po10.png)
![verify pex_po5](figures/verify_pex_po5.png)

## Against the kit's shipped tables (same points, no interpolation)

Gated: clock-to-Q (cell_rise, cell_fall of each flop's CLK->QN edge arc), median |error| <= 10% (pex), 25% (cdl). Every other entry type is shown, ungated.

| kind | cell | timing_type | table | points | median_rel | worst_rel | median_ps | worst_ps |
|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | hold_rising | fall_constraint | 49 | 75.0% | 2713.3% | 12.21 | 22.70 |
| cdl | DFFHQNx1_ASAP7_75t_R | hold_rising | rise_constraint | 49 | 31.6% | 476.5% | 1.85 | 6.10 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_fall | 49 | 35.1% | 46.3% | 27.22 | 38.34 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_rise | 49 | 36.8% | 51.7% | 29.39 | 41.46 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | fall_transition | 49 | 16.9% | 40.6% | 7.60 | 9.75 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | rise_transition | 49 | 10.9% | 36.4% | 6.49 | 7.55 |
| cdl | DFFHQNx1_ASAP7_75t_R | setup_rising | fall_constraint | 49 | 32.7% | 291.9% | 3.96 | 34.01 |
| cdl | DFFHQNx1_ASAP7_75t_R | setup_rising | rise_constraint | 49 | 51.6% | 2877.3% | 5.72 | 15.28 |
| cdl | DFFHQNx2_ASAP7_75t_R | hold_rising | fall_constraint | 49 | 75.1% | 509.6% | 12.47 | 22.25 |
| cdl | DFFHQNx2_ASAP7_75t_R | hold_rising | rise_constraint | 49 | 46.1% | 1510.4% | 2.01 | 5.35 |
| cdl | DFFHQNx2_ASAP7_75t_R | rising_edge | cell_fall | 49 | 35.4% | 44.4% | 33.53 | 45.07 |
| cdl | DFFHQNx2_ASAP7_75t_R | rising_edge | cell_rise | 49 | 36.0% | 47.9% | 32.31 | 45.09 |
| cdl | DFFHQNx2_ASAP7_75t_R | rising_edge | fall_transition | 49 | 20.0% | 39.1% | 10.28 | 12.08 |
| cdl | DFFHQNx2_ASAP7_75t_R | rising_edge | rise_transition | 49 | 13.4% | 34.1% | 7.30 | 9.22 |
| cdl | DFFHQNx2_ASAP7_75t_R | setup_rising | fall_constraint | 49 | 32.0% | 238.9% | 3.83 | 33.32 |
| cdl | DFFHQNx2_ASAP7_75t_R | setup_rising | rise_constraint | 49 | 49.3% | 2525.8% | 5.48 | 12.40 |
| cdl | DFFLQNx1_ASAP7_75t_R | falling_edge | cell_fall | 49 | 40.7% | 51.9% | 33.82 | 57.02 |
| cdl | DFFLQNx1_ASAP7_75t_R | falling_edge | cell_rise | 49 | 36.6% | 50.1% | 28.83 | 49.91 |
| cdl | DFFLQNx1_ASAP7_75t_R | falling_edge | fall_transition | 49 | 16.8% | 40.2% | 7.41 | 9.44 |
| cdl | DFFLQNx1_ASAP7_75t_R | falling_edge | rise_transition | 49 | 11.2% | 38.2% | 6.79 | 8.13 |
| cdl | DFFLQNx1_ASAP7_75t_R | hold_falling | fall_constraint | 49 | 77.9% | 2523.7% | 3.71 | 17.04 |
| cdl | DFFLQNx1_ASAP7_75t_R | hold_falling | rise_constraint | 49 | 59.9% | 2052.8% | 11.18 | 30.58 |
| cdl | DFFLQNx1_ASAP7_75t_R | setup_falling | fall_constraint | 49 | 42.5% | 2767.1% | 5.17 | 16.16 |
| cdl | DFFLQNx1_ASAP7_75t_R | setup_falling | rise_constraint | 49 | 61.9% | 536.1% | 3.70 | 49.31 |
| cdl | INVx1_ASAP7_75t_R | combinational | cell_fall | 49 | 3.3% | 18.8% | 1.31 | 8.32 |
| cdl | INVx1_ASAP7_75t_R | combinational | cell_rise | 49 | 4.7% | 21.1% | 1.90 | 14.51 |
| cdl | INVx1_ASAP7_75t_R | combinational | fall_transition | 49 | 4.0% | 17.4% | 2.13 | 17.39 |
| cdl | INVx1_ASAP7_75t_R | combinational | rise_transition | 49 | 5.0% | 19.2% | 2.83 | 19.13 |
| pex | DFFHQNx1_ASAP7_75t_R | hold_rising | fall_constraint | 49 | 6.9% | 419.5% | 1.13 | 7.52 |
| pex | DFFHQNx1_ASAP7_75t_R | hold_rising | rise_constraint | 49 | 43.5% | 393.7% | 2.03 | 8.52 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_fall | 49 | 5.4% | 11.0% | 5.82 | 17.75 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_rise | 49 | 3.7% | 10.5% | 4.29 | 14.47 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | fall_transition | 49 | 4.0% | 5.0% | 2.05 | 12.66 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | rise_transition | 49 | 2.4% | 3.2% | 1.45 | 8.82 |
| pex | DFFHQNx1_ASAP7_75t_R | setup_rising | fall_constraint | 49 | 20.4% | 375.1% | 1.92 | 9.72 |
| pex | DFFHQNx1_ASAP7_75t_R | setup_rising | rise_constraint | 49 | 13.9% | 7256.5% | 2.15 | 8.61 |
| pex | DFFHQNx2_ASAP7_75t_R | hold_rising | fall_constraint | 49 | 12.1% | 94.0% | 1.89 | 7.61 |
| pex | DFFHQNx2_ASAP7_75t_R | hold_rising | rise_constraint | 49 | 59.0% | 2028.2% | 2.71 | 7.47 |
| pex | DFFHQNx2_ASAP7_75t_R | rising_edge | cell_fall | 49 | 5.6% | 10.6% | 6.81 | 18.70 |
| pex | DFFHQNx2_ASAP7_75t_R | rising_edge | cell_rise | 49 | 3.8% | 10.1% | 4.83 | 15.04 |
| pex | DFFHQNx2_ASAP7_75t_R | rising_edge | fall_transition | 49 | 3.9% | 4.2% | 2.22 | 12.66 |
| pex | DFFHQNx2_ASAP7_75t_R | rising_edge | rise_transition | 49 | 2.5% | 3.7% | 1.62 | 8.92 |
| pex | DFFHQNx2_ASAP7_75t_R | setup_rising | fall_constraint | 49 | 19.6% | 263.1% | 1.78 | 8.75 |
| pex | DFFHQNx2_ASAP7_75t_R | setup_rising | rise_constraint | 49 | 13.9% | 6871.7% | 1.56 | 8.34 |
| pex | DFFLQNx1_ASAP7_75t_R | falling_edge | cell_fall | 49 | 4.4% | 5.8% | 4.37 | 13.28 |
| pex | DFFLQNx1_ASAP7_75t_R | falling_edge | cell_rise | 49 | 2.7% | 4.2% | 2.71 | 9.09 |
| pex | DFFLQNx1_ASAP7_75t_R | falling_edge | fall_transition | 49 | 3.9% | 4.5% | 2.01 | 12.61 |
| pex | DFFLQNx1_ASAP7_75t_R | falling_edge | rise_transition | 49 | 2.2% | 3.2% | 1.43 | 8.83 |
| pex | DFFLQNx1_ASAP7_75t_R | hold_falling | fall_constraint | 49 | 26.7% | 975.3% | 2.14 | 3.96 |
| pex | DFFLQNx1_ASAP7_75t_R | hold_falling | rise_constraint | 49 | 9.1% | 1581.1% | 2.76 | 8.92 |
| pex | DFFLQNx1_ASAP7_75t_R | setup_falling | fall_constraint | 49 | 6.8% | 1094.7% | 1.11 | 3.24 |
| pex | DFFLQNx1_ASAP7_75t_R | setup_falling | rise_constraint | 49 | 9.1% | 206.9% | 1.18 | 6.92 |
| pex | INVx1_ASAP7_75t_R | combinational | cell_fall | 49 | 3.0% | 23.4% | 1.46 | 7.78 |
| pex | INVx1_ASAP7_75t_R | combinational | cell_rise | 49 | 2.2% | 5.4% | 1.05 | 12.78 |
| pex | INVx1_ASAP7_75t_R | combinational | fall_transition | 49 | 4.0% | 8.6% | 1.85 | 15.46 |
| pex | INVx1_ASAP7_75t_R | combinational | rise_transition | 49 | 2.2% | 10.2% | 2.15 | 16.37 |

The gated figure, per flop and netlist kind:

| kind | cell | points | median \|error\| | worst \|error\| | limit | met |
|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | 98 | 36.0% | 51.7% | 25% | no (SHORTFALLS) |
| cdl | DFFHQNx2_ASAP7_75t_R | 98 | 35.7% | 47.9% | 25% | no (SHORTFALLS) |
| cdl | DFFLQNx1_ASAP7_75t_R | 98 | 38.7% | 51.9% | 25% | no (SHORTFALLS) |
| pex | DFFHQNx1_ASAP7_75t_R | 98 | 4.8% | 11.0% | 10% | yes |
| pex | DFFHQNx2_ASAP7_75t_R | 98 | 5.1% | 10.6% | 10% | yes |
| pex | DFFLQNx1_ASAP7_75t_R | 98 | 3.7% | 5.8% | 10% | yes |

![clock-to-Q vs shipped, cdl](figures/shipped_c2q_cdl.png)
![clock-to-Q vs shipped, pex](figures/shipped_c2q_pex.png)

## Input pin capacitance

Charge on the pin's own edge / VDD (source current integrated over the edge; the pin ramps up, then down). Each other input is held at VSS or VDD, every combination in its own run; rise_capacitance and fall_capacitance are each the largest over those states (the state named beside it, also in the Liberty's ensettle_cap_held), capacitance the larger of the two.

| kind | cell | pin | rise (fF) | rise held | fall (fF) | fall held | capacitance (fF) | every held state, rise / fall (fF) |
|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | CLK | 0.2172 | D=VSS | 0.2172 | D=VDD | 0.2172 | D=VSS: 0.2172 / 0.2172; D=VDD: 0.2172 / 0.2172 |
| cdl | DFFHQNx1_ASAP7_75t_R | D | 0.3155 | CLK=VSS | 0.3090 | CLK=VSS | 0.3155 | CLK=VSS: 0.3155 / 0.3090; CLK=VDD: 0.2518 / 0.2455 |
| cdl | DFFHQNx2_ASAP7_75t_R | CLK | 0.2172 | D=VSS | 0.2172 | D=VDD | 0.2172 | D=VSS: 0.2172 / 0.2172; D=VDD: 0.2172 / 0.2172 |
| cdl | DFFHQNx2_ASAP7_75t_R | D | 0.3155 | CLK=VSS | 0.3090 | CLK=VSS | 0.3155 | CLK=VSS: 0.3155 / 0.3090; CLK=VDD: 0.2518 / 0.2455 |
| cdl | DFFLQNx1_ASAP7_75t_R | CLK | 0.2172 | D=VDD | 0.2172 | D=VDD | 0.2172 | D=VSS: 0.2172 / 0.2172; D=VDD: 0.2172 / 0.2172 |
| cdl | DFFLQNx1_ASAP7_75t_R | D | 0.3155 | CLK=VDD | 0.3090 | CLK=VDD | 0.3155 | CLK=VSS: 0.2518 / 0.2455; CLK=VDD: 0.3155 / 0.3090 |
| cdl | INVx1_ASAP7_75t_R | A | 0.3259 | none | 0.3258 | none | 0.3259 | none: 0.3259 / 0.3258 |
| pex | DFFHQNx1_ASAP7_75t_R | CLK | 0.4698 | D=VSS | 0.4698 | D=VSS | 0.4698 | D=VSS: 0.4698 / 0.4698; D=VDD: 0.4695 / 0.4695 |
| pex | DFFHQNx1_ASAP7_75t_R | D | 0.5596 | CLK=VSS | 0.5434 | CLK=VSS | 0.5596 | CLK=VSS: 0.5596 / 0.5434; CLK=VDD: 0.4479 / 0.4378 |
| pex | DFFHQNx2_ASAP7_75t_R | CLK | 0.4698 | D=VSS | 0.4698 | D=VSS | 0.4698 | D=VSS: 0.4698 / 0.4698; D=VDD: 0.4695 / 0.4695 |
| pex | DFFHQNx2_ASAP7_75t_R | D | 0.5597 | CLK=VSS | 0.5435 | CLK=VSS | 0.5597 | CLK=VSS: 0.5597 / 0.5435; CLK=VDD: 0.4479 / 0.4378 |
| pex | DFFLQNx1_ASAP7_75t_R | CLK | 0.4725 | D=VDD | 0.4725 | D=VDD | 0.4725 | D=VSS: 0.4725 / 0.4725; D=VDD: 0.4725 / 0.4725 |
| pex | DFFLQNx1_ASAP7_75t_R | D | 0.5569 | CLK=VDD | 0.5404 | CLK=VDD | 0.5569 | CLK=VSS: 0.4416 / 0.4310; CLK=VDD: 0.5569 / 0.5404 |
| pex | INVx1_ASAP7_75t_R | A | 0.6151 | none | 0.6151 | none | 0.6151 | none: 0.6151 / 0.6151 |

## Metastability, Method B (the cell itself)

Fit `c2q = t_a - tau ln|dt - dt_meta|` on the capture side; T0 = 2 exp(t_a/tau); the floor is the bracket width where the ordering check stopped the bisection (the simulator's precision limit). The Liberty carries the worse (larger-tau) edge.

| kind | cell | D edge | tau (ps) | T0 (s) | t_a (ps) | undisturbed c2q (ps) | fit points | \|dt-dt_meta\| (s) | rms / max resid (ps) | floor (s) | stop | runs | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | rise | 4.979 | 2.634e-10 | -113.3 | 32.5 | 14.0 | 1.8e-19..3.2e-16 | 0.035 / 0.073 | 4.7e-21 | ordering | 61 | 38 |
| cdl | DFFHQNx1_ASAP7_75t_R | fall | 4.931 | 2.752e-10 | -112.0 | 30.6 | 13.0 | 5.6e-19..5.6e-16 | 0.072 / 0.141 | 2.3e-21 | ordering | 63 | 39 |
| cdl | DFFHQNx2_ASAP7_75t_R | rise | 5.245 | 2.488e-10 | -119.6 | 35.9 | 15.0 | 1.0e-19..3.2e-16 | 0.094 / 0.239 | 7.3e-23 | ordering | 71 | 44 |
| cdl | DFFHQNx2_ASAP7_75t_R | fall | 5.076 | 1.723e-10 | -117.6 | 32.2 | 14.0 | 1.8e-19..3.2e-16 | 0.124 / 0.267 | 9.3e-21 | ordering | 59 | 37 |
| cdl | DFFLQNx1_ASAP7_75t_R | rise | 4.994 | 9.684e-10 | -107.1 | 33.0 | 15.0 | 3.2e-19..1.0e-15 | 0.063 / 0.149 | 4.7e-21 | ordering | 61 | 38 |
| cdl | DFFLQNx1_ASAP7_75t_R | fall | 4.950 | 1.307e-10 | -116.1 | 31.8 | 12.0 | 3.2e-19..1.8e-16 | 0.053 / 0.101 | 4.7e-21 | ordering | 61 | 38 |
| pex | DFFHQNx1_ASAP7_75t_R | rise | 13.175 | 1.342e-10 | -308.6 | 58.2 | 13.0 | 1.8e-18..1.8e-15 | 0.157 / 0.383 | 1.2e-21 | ordering | 64 | 72 |
| pex | DFFHQNx1_ASAP7_75t_R | fall | 13.022 | 1.402e-10 | -304.5 | 58.4 | 13.0 | 1.8e-18..1.8e-15 | 0.182 / 0.374 | 3.7e-20 | ordering | 54 | 59 |
| pex | DFFHQNx2_ASAP7_75t_R | rise | 13.726 | 1.510e-10 | -319.9 | 65.2 | 11.0 | 3.2e-18..1.0e-15 | 0.109 / 0.160 | 4.7e-21 | ordering | 61 | 71 |
| pex | DFFHQNx2_ASAP7_75t_R | fall | 13.512 | 9.342e-11 | -321.4 | 61.0 | 16.0 | 1.8e-19..1.0e-15 | 0.270 / 0.607 | 9.3e-21 | ordering | 59 | 68 |
| pex | DFFLQNx1_ASAP7_75t_R | rise | 13.202 | 2.854e-10 | -299.3 | 64.5 | 16.0 | 3.2e-19..1.8e-15 | 0.156 / 0.397 | 9.3e-21 | ordering | 59 | 64 |
| pex | DFFLQNx1_ASAP7_75t_R | fall | no fit | - | - | - | - | - | - | - | FitError: the log-linear run holds 4 points (indices 4..7), the fit needs at least 6 | 72 | 77 |

## Metastability, Method A (the keeper)

CLK held at VDD and D at 0 (the post-edge state); the loop that resolves is the master latch. Vmeta solves Vout = Vin on the loop opened at the perturbed node (DC), and again by bisecting `.ic` on the closed loop between its two outcomes (ordering-checked). The sweep offsets the node by `.ic` = Vmeta +/- 10^-k V in quarter decades, all points in one ngspice session (sessions and points counted; a point is cached by the hash of its own block). Settling time: release to the perturbed node crossing the far slew threshold (90 % / 10 % VDD). tau_A = -slope of settling time on ln|dV| over the small-signal run (|loop gain x dV| <= 2% VDD, 16 floors above the floor). Sign up pushes the node up; it resolves like a captured D fall.

| kind | cell | sign | D edge | tau_A (ps) | Vmeta DC (V) | Vmeta .ic (V) | loop gain | fit points | \|dV\| (V) | rms / max resid (ps) | floor (V) | stop | sweep sessions / points | all sessions / points run / cached | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | up | fall | 5.164 | 0.347525556 | 0.347525550 | 2273 | 9 | 5.6e-08..5.6e-06 | 0.037 / 0.072 | 3.2e-09 | ordering | 1 / 57 | 17 / 73 / 0 | 34 |
| cdl | DFFHQNx1_ASAP7_75t_R | down | rise | 5.157 | 0.347525556 | 0.347525550 | 2273 | 8 | 1.0e-07..5.6e-06 | 0.066 / 0.140 | 5.6e-10 | wrong | 1 / 57 | 17 / 73 / 0 | 34 |
| cdl | DFFHQNx2_ASAP7_75t_R | up | fall | 5.468 | 0.347525515 | 0.347525557 | 2284 | 9 | 5.6e-08..5.6e-06 | 0.026 / 0.056 | 3.2e-09 | wrong | 1 / 55 | 18 / 72 / 0 | 34 |
| cdl | DFFHQNx2_ASAP7_75t_R | down | rise | 5.467 | 0.347525515 | 0.347525557 | 2284 | 10 | 3.2e-08..5.6e-06 | 0.069 / 0.155 | 1.8e-09 | ordering | 1 / 55 | 18 / 72 / 0 | 34 |
| cdl | DFFLQNx1_ASAP7_75t_R | up | fall | 5.141 | 0.347525511 | 0.347525549 | 2287 | 11 | 1.8e-08..5.6e-06 | 0.067 / 0.143 | 1.0e-09 | ordering | 1 / 58 | 17 / 74 / 0 | 35 |
| cdl | DFFLQNx1_ASAP7_75t_R | down | rise | 5.180 | 0.347525511 | 0.347525549 | 2287 | 9 | 5.6e-08..5.6e-06 | 0.055 / 0.134 | 1.0e-09 | wrong | 1 / 58 | 17 / 74 / 0 | 35 |
| pex | DFFHQNx1_ASAP7_75t_R | up | fall | 13.768 | 0.347524525 | 0.347524529 | 2276 | 9 | 5.6e-08..5.6e-06 | 0.057 / 0.129 | 1.0e-09 | ordering | 1 / 58 | 20 / 77 / 0 | 64 |
| pex | DFFHQNx1_ASAP7_75t_R | down | rise | 13.840 | 0.347524525 | 0.347524529 | 2276 | 11 | 1.8e-08..5.6e-06 | 0.318 / 0.732 | 1.0e-09 | wrong | 1 / 58 | 20 / 77 / 0 | 64 |
| pex | DFFHQNx2_ASAP7_75t_R | up | fall | 14.478 | 0.347524530 | 0.347524534 | 2276 | 9 | 5.6e-08..5.6e-06 | 0.105 / 0.208 | 1.0e-09 | ordering | 1 / 57 | 17 / 73 / 0 | 63 |
| pex | DFFHQNx2_ASAP7_75t_R | down | rise | 14.601 | 0.347524530 | 0.347524534 | 2276 | 10 | 3.2e-08..5.6e-06 | 0.130 / 0.297 | 1.8e-09 | ordering | 1 / 57 | 17 / 73 / 0 | 63 |
| pex | DFFLQNx1_ASAP7_75t_R | up | fall | 13.657 | 0.347524562 | 0.347524560 | 2274 | 12 | 1.0e-08..5.6e-06 | 0.267 / 0.647 | 5.6e-10 | wrong | 1 / 57 | 18 / 74 / 0 | 62 |
| pex | DFFLQNx1_ASAP7_75t_R | down | rise | 13.788 | 0.347524562 | 0.347524560 | 2274 | 9 | 5.6e-08..5.6e-06 | 0.038 / 0.077 | 3.2e-09 | ordering | 1 / 57 | 18 / 74 / 0 | 62 |

## Where the methods agree

Per netlist kind, cell and D edge: tau_A (Method A's sign that resolves like that D edge), tau_B, and three direct references in decks of their own: tau_direct (clock-to-Q slope at fixed held-out offsets through the clock path, as `ensettle verify` measures), tau_a_direct (`.ic` runs at the midpoints of A's fit offsets), tau_b_heldout (clock-path runs at the midpoints of B's fit offsets). Each pair: difference in % of the second, and (margin) = |difference| / TAU_TOL (5 % or 0.2 ps); a margin above 1 is a figure not met, listed in SHORTFALLS.md.

| kind | cell | D edge | A sign | tau_a (ps) | tau_b (ps) | tau_direct (ps) | tau_a_direct (ps) | tau_b_heldout (ps) | a_vs_b | a_vs_direct | b_vs_direct | a_vs_a_direct | b_vs_b_heldout |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pex | DFFHQNx1_ASAP7_75t_R | rise | down | 13.840 | 13.175 | 13.157 | 13.653 | 13.135 | +5.0% (1.01) (SHORTFALLS) | +5.2% (1.04) (SHORTFALLS) | +0.1% (0.03) | +1.4% (0.27) | +0.3% (0.06) |
| pex | DFFHQNx1_ASAP7_75t_R | fall | up | 13.768 | 13.022 | 13.059 | 13.793 | 13.033 | +5.7% (1.15) (SHORTFALLS) | +5.4% (1.09) (SHORTFALLS) | -0.3% (0.06) | -0.2% (0.04) | -0.1% (0.02) |
| pex | DFFHQNx2_ASAP7_75t_R | rise | down | 14.601 | 13.726 | 13.812 | 14.360 | 13.695 | +6.4% (1.27) (SHORTFALLS) | +5.7% (1.14) (SHORTFALLS) | -0.6% (0.13) | +1.7% (0.34) | +0.2% (0.05) |
| pex | DFFHQNx2_ASAP7_75t_R | fall | up | 14.478 | 13.512 | 13.516 | 14.645 | 13.521 | +7.2% (1.43) (SHORTFALLS) | +7.1% (1.42) (SHORTFALLS) | -0.0% (0.01) | -1.1% (0.23) | -0.1% (0.01) |
| pex | DFFLQNx1_ASAP7_75t_R | rise | down | 13.788 | 13.202 | 13.235 | 13.818 | 13.121 | +4.4% (0.89) | +4.2% (0.84) | -0.3% (0.05) | -0.2% (0.04) | +0.6% (0.12) |
| cdl | DFFHQNx1_ASAP7_75t_R | rise | down | 5.157 | 4.979 | 4.967 | 5.144 | 5.024 | +3.6% (0.71) | +3.8% (0.76) | +0.2% (0.05) | +0.2% (0.05) | -0.9% (0.18) |
| cdl | DFFHQNx1_ASAP7_75t_R | fall | up | 5.164 | 4.931 | 4.909 | 5.204 | 4.941 | +4.7% (0.95) | +5.2% (1.04) (SHORTFALLS) | +0.4% (0.09) | -0.8% (0.15) | -0.2% (0.04) |
| cdl | DFFHQNx2_ASAP7_75t_R | rise | down | 5.467 | 5.245 | 5.198 | 5.486 | 5.237 | +4.2% (0.85) | +5.2% (1.04) (SHORTFALLS) | +0.9% (0.18) | -0.3% (0.07) | +0.2% (0.03) |
| cdl | DFFHQNx2_ASAP7_75t_R | fall | up | 5.468 | 5.076 | 4.988 | 5.439 | 5.098 | +7.7% (1.55) (SHORTFALLS) | +9.6% (1.92) (SHORTFALLS) | +1.8% (0.35) | +0.5% (0.11) | -0.4% (0.09) |
| cdl | DFFLQNx1_ASAP7_75t_R | rise | down | 5.180 | 4.994 | 4.978 | 5.176 | 4.974 | +3.7% (0.75) | +4.1% (0.81) | +0.3% (0.06) | +0.1% (0.01) | +0.4% (0.08) |
| cdl | DFFLQNx1_ASAP7_75t_R | fall | up | 5.141 | 4.950 | 4.890 | 5.188 | 4.959 | +3.8% (0.77) | +5.1% (1.03) (SHORTFALLS) | +1.2% (0.25) | -0.9% (0.18) | -0.2% (0.03) |

Method C's tau at CLK slew 20 ps beside Method B's (the same decks: Method B runs at 20 ps):

| kind | D edge | tau_C at 20 ps (ps) | tau_B (ps) |
|---|---|---|---|
| cdl | rise | 4.979 | 4.979 |
| cdl | fall | 4.931 | 4.931 |
| pex | rise | 13.175 | 13.175 |
| pex | fall | 13.022 | 13.022 |

![methods A and B, cdl](figures/agreement_cdl.png)
![methods A and B, pex](figures/agreement_pex.png)

## Setup, metastable window and tau against CLK slew (Method C)

D slew 20 ps, QN load 1.44 fF, both D edges. Setup by clock-to-Q pushout (po10, po5; search as for the Liberty tables); dt_meta by Method B's coarse bisection to 0.001 ps; width = setup(po10) - dt_meta; tau by Method B at each CLK slew. Usama and Kwasniewski's paper on CMOS current mode logic latches predicts setup and the window width proportional to the clock's transition time: each is fitted (lmfit) with `a * slew + b`; the departure from proportional is the intercept as a fraction of the value at the largest slew, and the rms residual of the best line through the origin over the rms of the data.

### cdl, DFFHQNx1_ASAP7_75t_R

D rise:

| CLK slew (ps) | setup po10 (ps) | setup po5 (ps) | dt_meta (ps) | width (ps) | tau (ps) | runs (cached) | CPU-s |
|---|---|---|---|---|---|---|---|
| 5 | 6.69 | 7.15 | 6.278 | 0.41 | 5.005 | 102 (23) | 36 |
| 10 | 5.82 | 6.20 | 5.530 | 0.29 | 4.952 | 90 (23) | 31 |
| 20 | 4.88 | 5.09 | 4.643 | 0.24 | 4.979 | 95 (82) | 1 |
| 40 | 3.63 | 3.72 | 3.486 | 0.14 | 4.989 | 88 (23) | 32 |
| 80 | 1.97 | 2.08 | 1.898 | 0.07 | 4.982 | 93 (23) | 39 |
| 160 | -0.15 | -0.15 | -0.247 | 0.10 | 4.986 | 93 (24) | 47 |
| 320 | -2.94 | -2.94 | -2.991 | 0.05 | 4.976 | 107 (25) | 79 |

D fall:

| CLK slew (ps) | setup po10 (ps) | setup po5 (ps) | dt_meta (ps) | width (ps) | tau (ps) | runs (cached) | CPU-s |
|---|---|---|---|---|---|---|---|
| 5 | 5.33 | 6.59 | 4.167 | 1.16 | 4.913 | 94 (23) | 33 |
| 10 | 3.76 | 5.22 | 2.739 | 1.02 | 4.954 | 98 (23) | 33 |
| 20 | 1.16 | 2.97 | 0.110 | 1.05 | 4.931 | 103 (84) | 1 |
| 40 | -2.88 | 5.01 | -3.876 | 1.00 | failed | 98 (23) | 34 |
| 80 | -8.30 | 6.18 | -9.214 | 0.91 | 4.912 | 109 (23) | 46 |
| 160 | -15.19 | 7.33 | -15.900 | 0.71 | 4.934 | 109 (24) | 52 |
| 320 | -1.49 | 9.58 | -24.163 | 22.68 | 4.847 | 103 (20) | 73 |

Fits against CLK slew:

| D edge | quantity | points | slope (ps/ps) | intercept (ps) | intercept / value at largest slew | line rms (ps) | through origin: slope | rms / rms of data |
|---|---|---|---|---|---|---|---|---|
| rise | setup_po10 | 7 | -0.0288 ± 0.0038 | 5.46 ± 0.54 | -186.0% | 0.91 | -0.0034 | 99.4% |
| rise | setup_po5 | 7 | -0.0300 ± 0.0043 | 5.74 ± 0.60 | -195.6% | 1.02 | -0.0033 | 99.5% |
| rise | width | 7 | -0.0008 ± 0.0004 | 0.26 ± 0.05 | +475.5% | 0.09 | 0.0004 | 96.8% |
| fall | setup_po10 | 7 | -0.0254 ± 0.0256 | -0.22 ± 3.58 | +14.5% | 6.08 | -0.0264 | 85.6% |
| fall | setup_po5 | 7 | 0.0150 ± 0.0044 | 4.76 ± 0.62 | +49.7% | 1.05 | 0.0372 | 58.7% |
| fall | width | 7 | 0.0625 ± 0.0156 | -1.59 ± 2.17 | -7.0% | 3.69 | 0.0551 | 45.1% |

Failures (no value written for these):

- D fall, CLK slew 40 ps, tau: FitError: the log-linear run holds 2 points (indices 5..6), the fit needs at least 6

cdl: 1382 ngspice runs (443 read from the run cache), 537 CPU-seconds (runs simulated for Method C; a cache hit costs none here).

![Method C cdl](figures/method_c_cdl.png)

### pex, DFFHQNx1_ASAP7_75t_R

D rise:

| CLK slew (ps) | setup po10 (ps) | setup po5 (ps) | dt_meta (ps) | width (ps) | tau (ps) | runs (cached) | CPU-s |
|---|---|---|---|---|---|---|---|
| 5 | 13.68 | 16.30 | 10.552 | 3.13 | 13.196 | 110 (23) | 78 |
| 10 | 12.17 | 14.43 | 9.559 | 2.61 | 13.197 | 87 (23) | 56 |
| 20 | 10.00 | 11.75 | 7.949 | 2.05 | 13.175 | 96 (85) | 2 |
| 40 | 7.07 | 8.28 | 5.570 | 1.50 | 13.178 | 90 (23) | 62 |
| 80 | 3.23 | 4.09 | 2.138 | 1.09 | 13.215 | 103 (23) | 85 |
| 160 | -1.89 | -1.16 | -2.696 | 0.80 | 13.218 | 93 (24) | 85 |
| 320 | -8.74 | -8.20 | -9.266 | 0.53 | 13.104 | 89 (25) | 99 |

D fall:

| CLK slew (ps) | setup po10 (ps) | setup po5 (ps) | dt_meta (ps) | width (ps) | tau (ps) | runs (cached) | CPU-s |
|---|---|---|---|---|---|---|---|
| 5 | 5.31 | 10.23 | 1.690 | 3.62 | 13.048 | 106 (23) | 72 |
| 10 | 3.84 | 8.78 | 0.328 | 3.51 | 13.079 | 104 (23) | 72 |
| 20 | 0.79 | 5.63 | -2.595 | 3.38 | 13.022 | 87 (75) | 2 |
| 40 | -5.28 | -0.47 | -8.327 | 3.05 | 12.991 | 89 (23) | 58 |
| 80 | -14.61 | -9.51 | -17.159 | 2.55 | 13.091 | 101 (23) | 76 |
| 160 | -27.32 | 2.24 | -29.297 | 1.97 | 13.021 | 95 (24) | 82 |
| 320 | -43.96 | 4.99 | -45.395 | 1.44 | 13.076 | 111 (25) | 121 |

Fits against CLK slew:

| D edge | quantity | points | slope (ps/ps) | intercept (ps) | intercept / value at largest slew | line rms (ps) | through origin: slope | rms / rms of data |
|---|---|---|---|---|---|---|---|---|
| rise | setup_po10 | 7 | -0.0683 ± 0.0083 | 11.27 ± 1.16 | -128.9% | 1.97 | -0.0159 | 97.0% |
| rise | setup_po5 | 7 | -0.0737 ± 0.0103 | 13.19 ± 1.43 | -160.8% | 2.44 | -0.0124 | 98.6% |
| rise | width | 7 | -0.0068 ± 0.0022 | 2.29 ± 0.31 | +435.5% | 0.53 | 0.0039 | 95.9% |
| fall | setup_po10 | 7 | -0.1567 ± 0.0145 | 2.61 ± 2.02 | -5.9% | 3.44 | -0.1446 | 19.3% |
| fall | setup_po5 | 7 | -0.0071 ± 0.0257 | 3.77 ± 3.60 | +75.5% | 6.11 | 0.0104 | 97.7% |
| fall | width | 7 | -0.0069 ± 0.0010 | 3.42 ± 0.13 | +237.7% | 0.23 | 0.0090 | 90.2% |

pex: 1361 ngspice runs (442 read from the run cache), 949 CPU-seconds (runs simulated for Method C; a cache hit costs none here).

![Method C pex](figures/method_c_pex.png)

## Setup and hold: the searches

One curve (clock-to-Q against the offset) per (arc, D edge, D slew, CLK slew) gives both pushout settings: the undisturbed clock-to-Q once, then root finding on ln(c2q - c2q_0) in a bracket guessed from the neighbouring grid points and checked first, then the outward walk (procedures/constraint.py, search.find_crossings). Runs per value: the curve's transients (its reference included) over its two values.

Transients per constraint value: cdl: median 5.0, mean 5.45 over 1470 values, pex: median 5.0, mean 6.06 over 1568 values.

| kind | cell | arc | D edge | values | runs | median runs/value | mean runs/value | references / bracket / refine / walk | CPU-s |
|---|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | setup | rise | 98 | 407 | 4.0 | 4.15 | 49 / 119 / 223 / 16 | 40 |
| cdl | DFFHQNx1_ASAP7_75t_R | setup | fall | 182 | 1338 | 7.0 | 7.35 | 91 / 305 / 715 / 227 | 162 |
| cdl | DFFHQNx1_ASAP7_75t_R | hold | rise | 98 | 388 | 4.0 | 3.96 | 49 / 111 / 206 / 22 | 80 |
| cdl | DFFHQNx1_ASAP7_75t_R | hold | fall | 112 | 563 | 5.0 | 5.03 | 56 / 152 / 304 / 51 | 125 |
| cdl | DFFHQNx2_ASAP7_75t_R | setup | rise | 98 | 406 | 4.0 | 4.14 | 49 / 119 / 222 / 16 | 40 |
| cdl | DFFHQNx2_ASAP7_75t_R | setup | fall | 182 | 1321 | 7.0 | 7.26 | 91 / 307 / 683 / 240 | 172 |
| cdl | DFFHQNx2_ASAP7_75t_R | hold | rise | 98 | 399 | 4.0 | 4.07 | 49 / 114 / 214 / 22 | 83 |
| cdl | DFFHQNx2_ASAP7_75t_R | hold | fall | 112 | 564 | 5.0 | 5.04 | 56 / 146 / 313 / 49 | 130 |
| cdl | DFFLQNx1_ASAP7_75t_R | setup | rise | 182 | 1275 | 6.5 | 7.01 | 91 / 309 / 670 / 205 | 151 |
| cdl | DFFLQNx1_ASAP7_75t_R | setup | fall | 98 | 404 | 4.0 | 4.12 | 49 / 118 / 225 / 12 | 43 |
| cdl | DFFLQNx1_ASAP7_75t_R | hold | rise | 112 | 541 | 4.5 | 4.83 | 56 / 147 / 292 / 46 | 127 |
| cdl | DFFLQNx1_ASAP7_75t_R | hold | fall | 98 | 409 | 4.0 | 4.17 | 49 / 114 / 220 / 26 | 88 |
| pex | DFFHQNx1_ASAP7_75t_R | setup | rise | 112 | 529 | 4.5 | 4.72 | 56 / 157 / 266 / 50 | 118 |
| pex | DFFHQNx1_ASAP7_75t_R | setup | fall | 182 | 1509 | 8.0 | 8.29 | 91 / 274 / 822 / 322 | 350 |
| pex | DFFHQNx1_ASAP7_75t_R | hold | rise | 98 | 424 | 4.5 | 4.33 | 49 / 136 / 203 / 36 | 160 |
| pex | DFFHQNx1_ASAP7_75t_R | hold | fall | 126 | 647 | 5.0 | 5.13 | 63 / 180 / 325 / 79 | 269 |
| pex | DFFHQNx2_ASAP7_75t_R | setup | rise | 112 | 527 | 4.5 | 4.71 | 56 / 157 / 268 / 46 | 126 |
| pex | DFFHQNx2_ASAP7_75t_R | setup | fall | 182 | 1502 | 8.5 | 8.25 | 91 / 271 / 797 / 343 | 379 |
| pex | DFFHQNx2_ASAP7_75t_R | hold | rise | 98 | 433 | 4.5 | 4.42 | 49 / 132 / 214 / 38 | 172 |
| pex | DFFHQNx2_ASAP7_75t_R | hold | fall | 126 | 656 | 5.0 | 5.21 | 63 / 182 / 328 / 83 | 287 |
| pex | DFFLQNx1_ASAP7_75t_R | setup | rise | 182 | 1539 | 8.5 | 8.46 | 91 / 284 / 821 / 343 | 378 |
| pex | DFFLQNx1_ASAP7_75t_R | setup | fall | 126 | 624 | 5.0 | 4.95 | 63 / 167 / 339 / 55 | 136 |
| pex | DFFLQNx1_ASAP7_75t_R | hold | rise | 126 | 650 | 5.0 | 5.16 | 63 / 175 / 342 / 70 | 266 |
| pex | DFFLQNx1_ASAP7_75t_R | hold | fall | 98 | 462 | 4.5 | 4.71 | 49 / 136 / 233 / 44 | 174 |

## CPU per cell

CPU-seconds of every ngspice run a cell's own characterization made (Method C apart: a study of one cell across seven CLK slews), per netlist kind. A point read from the cache counts what it cost when it ran.

| kind | cell | clk_to_q | keeper | metastability | pin_capacitance | setup_hold | total CPU-s | combinational |
|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | 27 | 35 | 77 | 1 | 406 | 545 | - |
| cdl | DFFHQNx2_ASAP7_75t_R | 33 | 35 | 81 | 0 | 425 | 574 | - |
| cdl | DFFLQNx1_ASAP7_75t_R | 26 | 37 | 75 | 1 | 409 | 548 | - |
| cdl | INVx1_ASAP7_75t_R | - | - | - | 0 | - | 2 | 2 |
| pex | DFFHQNx1_ASAP7_75t_R | 47 | 66 | 132 | 1 | 898 | 1143 | - |
| pex | DFFHQNx2_ASAP7_75t_R | 62 | 64 | 139 | 1 | 964 | 1230 | - |
| pex | DFFLQNx1_ASAP7_75t_R | 48 | 64 | 141 | 1 | 954 | 1208 | - |
| pex | INVx1_ASAP7_75t_R | - | - | - | 0 | - | 3 | 3 |

At this rate one flop costs 1749 CPU-s on both kinds; the seven brief cells (edge flops, latches, a clock gate, a scan flop, each with one D table pair or its equivalent) at one corner would take about 12245 CPU-s, 26 minutes on 8 cores, before Method C, verify and the agreement runs; at nine corner-flavours (TT, FF, SS x R, L, SL) 3.8 hours on 8 cores.

This run: 27.4 minutes wall on 6 workers for 6 (flop, netlist kind) pairs with everything after characterization (verify, the gate, the agreement runs, Method C where it ran, the report). At that rate, everything included: the seven brief cells on both kinds at one corner about 64 minutes on 6 workers, at nine corner-flavours about 9.6 hours.

## ngspice runs and CPU-seconds per arc class (characterization)

Runs count every probe of a search; a probe already measured is read from the point cache (or, for a deck that runs as a process of its own, from its run folder).

| kind | arc class | ngspice runs | CPU-seconds |
|---|---|---|---|
| cdl | clk_to_q | 294 | 85 |
| cdl | clock_slew | 1151 | 512 |
| cdl | combinational | 49 | 2 |
| cdl | keeper | 225 | 107 |
| cdl | metastability | 376 | 234 |
| cdl | pin_capacitance | 13 | 2 |
| cdl | setup_hold | 8015 | 1240 |
| pex | clk_to_q | 294 | 156 |
| pex | clock_slew | 1158 | 902 |
| pex | combinational | 49 | 3 |
| pex | keeper | 230 | 194 |
| pex | metastability | 369 | 412 |
| pex | pin_capacitance | 13 | 3 |
| pex | setup_hold | 9502 | 2815 |

## ngspice sessions against a process per point

The probes of one setup curve (D falling, D and CLK 20 ps, QN 1.44 fF, offsets from the undisturbed one to the failing side), each run three ways in turn by `ensettle bench --what sessions`, uncached: `process` = a process per point with the whole timeline (the storing pulse in every run: how every capture ran before), `snapshot` = a process per point starting from the snapshot (`.ic` of every circuit node at the pulse's end), `session` = points of one live ngspice from the snapshot (its start and circuit load counted). CPU-seconds are ngspice's own.

| kind | cell | points | CPU-s process | CPU-s snapshot | CPU-s session | wall-s process | wall-s snapshot | wall-s session | CPU process / session | CPU snapshot / session | wall process / session | worst c2q difference (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pex | DFFHQNx1_ASAP7_75t_R | 12 | 3.61 | 2.33 | 2.15 | 3.87 | 2.66 | 2.23 | 1.68 | 1.09 | 1.74 | 2.3e-05 |
| cdl | DFFHQNx1_ASAP7_75t_R | 12 | 2.03 | 1.40 | 1.20 | 2.33 | 1.73 | 1.24 | 1.69 | 1.17 | 1.88 | 1.2e-05 |

## The cache

Per cell and netlist kind: measured points of the live sessions (each a small JSON under `runs/points/`, keyed by the base deck's hash and the point: its figures and the search it was measured for; Method A's `.ic` sweep points carry no search label), the run folders of the characterization decks that run as a process of their own (pin capacitance, Method A's DC sweeps and searches, the snapshots) and those of verify's independent decks (each keeps its deck, log and measures). A rerun reads all of it and runs no ngspice. The live sessions' base decks and logs: 3.5 MB.

| cell | kind | points | point MB | run folders | run MB | verify folders | verify MB |
|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | cdl | 3848 | 1.46 | 37 | 0.58 | 676 | 3.61 |
| DFFHQNx1_ASAP7_75t_R | pex | 4240 | 1.62 | 40 | 3.54 | 627 | 28.91 |
| DFFHQNx2_ASAP7_75t_R | cdl | 2914 | 1.12 | 38 | 0.59 | 691 | 3.75 |
| DFFHQNx2_ASAP7_75t_R | pex | 3332 | 1.29 | 37 | 3.51 | 640 | 30.57 |
| DFFLQNx1_ASAP7_75t_R | cdl | 2845 | 1.10 | 37 | 0.59 | 656 | 3.55 |
| DFFLQNx1_ASAP7_75t_R | pex | 3500 | 1.35 | 38 | 3.43 | 550 | 25.48 |
| INVx1_ASAP7_75t_R | cdl | 49 | 0.01 | 1 | 0.01 | 38 | 0.17 |
| INVx1_ASAP7_75t_R | pex | 49 | 0.01 | 1 | 0.01 | 38 | 0.29 |
| Method A | - | 809 | 0.07 | 0 | 0.00 | 0 | 0.00 |

