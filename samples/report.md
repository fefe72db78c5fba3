# Ensettle report

ASAP7 R flavour, TT, 25 C, 0.7 V; both netlist kinds (pex = the kit's extracted .sp, cdl = plain), never blended. Setup/hold by clock-to-Q pushout at 10% (po10) and 5% (po5).

## Against independent re-simulation (separate decks, points the tables never saw)

worst_margin = worst |error| / allowed limit (1.0 = on the limit). Sense rows compare the declared and the simulated timing_sense.

| library | cell | entry | points | median_err | worst_err | worst_margin | failed |
|---|---|---|---|---|---|---|---|
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | cell_fall | 36 | 0.311 ps | 0.661 ps | 0.25 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | cell_rise | 36 | 0.252 ps | 0.614 ps | 0.26 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_t0 | 1 | 0.0079 (ln of window) | 0.0079 (ln of window) | 0.04 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_tau | 1 | 0.025 ps | 0.025 ps | 0.10 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 4 | 0.800 ps | 1.164 ps | 0.58 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | fall_transition | 36 | 0.073 ps | 0.130 ps | 0.04 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 4 | 0.075 ps | 0.157 ps | 0.08 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | rise_transition | 36 | 0.055 ps | 0.103 ps | 0.03 | 0 |
| cdl_po10 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | cell_fall | 36 | 0.051 ps | 2.857 ps | 0.64 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | cell_rise | 36 | 0.157 ps | 3.102 ps | 0.65 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | fall_transition | 36 | 0.310 ps | 2.658 ps | 0.47 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | rise_transition | 36 | 0.231 ps | 3.018 ps | 0.55 | 0 |
| cdl_po10 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0010 fF | 0.0018 fF | 0.12 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | cell_fall | 36 | 0.311 ps | 0.661 ps | 0.25 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | cell_rise | 36 | 0.252 ps | 0.614 ps | 0.26 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_t0 | 1 | 0.0079 (ln of window) | 0.0079 (ln of window) | 0.04 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_tau | 1 | 0.025 ps | 0.025 ps | 0.10 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 4 | 0.675 ps | 1.063 ps | 0.53 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | fall_transition | 36 | 0.073 ps | 0.130 ps | 0.04 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 4 | 0.103 ps | 0.190 ps | 0.09 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | rise_transition | 36 | 0.055 ps | 0.103 ps | 0.03 | 0 |
| cdl_po5 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0000 fF | 0.0000 fF | 0.00 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | cell_fall | 36 | 0.051 ps | 2.857 ps | 0.64 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | cell_rise | 36 | 0.157 ps | 3.102 ps | 0.65 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | fall_transition | 36 | 0.310 ps | 2.658 ps | 0.47 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | rise_transition | 36 | 0.231 ps | 3.018 ps | 0.55 | 0 |
| cdl_po5 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | cell_fall | 36 | 0.461 ps | 1.202 ps | 0.22 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | cell_rise | 36 | 0.392 ps | 1.104 ps | 0.21 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_t0 | 1 | 0.0088 (ln of window) | 0.0088 (ln of window) | 0.04 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | ensettle_tau | 1 | 0.001 ps | 0.001 ps | 0.00 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 4 | 1.282 ps | 1.780 ps | 0.89 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | fall_transition | 36 | 0.200 ps | 0.375 ps | 0.11 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 4 | 0.420 ps | 0.605 ps | 0.30 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | rise_transition | 36 | 0.147 ps | 0.255 ps | 0.07 | 0 |
| pex_po10 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0001 fF | 0.0001 fF | 0.00 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | cell_fall | 36 | 0.034 ps | 2.787 ps | 0.61 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | cell_rise | 36 | 0.157 ps | 3.054 ps | 0.61 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | fall_transition | 36 | 0.291 ps | 2.652 ps | 0.43 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | rise_transition | 36 | 0.170 ps | 3.015 ps | 0.50 | 0 |
| pex_po10 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | capacitance | 2 | 0.0013 fF | 0.0026 fF | 0.09 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | cell_fall | 36 | 0.461 ps | 1.202 ps | 0.22 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | cell_rise | 36 | 0.392 ps | 1.104 ps | 0.21 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_t0 | 1 | 0.0088 (ln of window) | 0.0088 (ln of window) | 0.04 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | ensettle_tau | 1 | 0.001 ps | 0.001 ps | 0.00 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | fall_constraint | 4 | 1.165 ps | 9.569 ps | 4.78 | 1 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | fall_transition | 36 | 0.200 ps | 0.375 ps | 0.11 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | rise_constraint | 4 | 0.437 ps | 0.815 ps | 0.41 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | rise_transition | 36 | 0.147 ps | 0.255 ps | 0.07 | 0 |
| pex_po5 | DFFHQNx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | capacitance | 1 | 0.0001 fF | 0.0001 fF | 0.00 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | cell_fall | 36 | 0.034 ps | 2.787 ps | 0.61 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | cell_rise | 36 | 0.157 ps | 3.054 ps | 0.61 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | fall_transition | 36 | 0.291 ps | 2.652 ps | 0.43 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | rise_transition | 36 | 0.170 ps | 3.015 ps | 0.50 | 0 |
| pex_po5 | INVx1_ASAP7_75t_R | timing_sense | 1 | - | - | nan | 0 |

![verify cdl_po10](figures/verify_cdl_po10.png)
![verify cdl_po5](figures/verify_cdl_po5.png)
![verify pex_po10](figures/verify_pex_po10.png)
![verify pex_po5](figures/verify_pex_po5.png)

## Against the kit's shipped tables (same points, no interpolation)

Gated: clock-to-Q (cell_rise, cell_fall of CLK->QN), median |error| <= 10% (pex), 25% (cdl). Every other entry type is shown, ungated.

| kind | cell | timing_type | table | points | median_rel | worst_rel | median_ps | worst_ps |
|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | hold_rising | fall_constraint | 9 | 68.9% | 2711.8% | 11.94 | 16.53 |
| cdl | DFFHQNx1_ASAP7_75t_R | hold_rising | rise_constraint | 9 | 17.8% | 297.2% | 0.94 | 4.19 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_fall | 49 | 35.1% | 46.3% | 27.22 | 38.34 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_rise | 49 | 36.8% | 51.7% | 29.39 | 41.46 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | fall_transition | 49 | 16.9% | 40.6% | 7.60 | 9.75 |
| cdl | DFFHQNx1_ASAP7_75t_R | rising_edge | rise_transition | 49 | 10.9% | 36.4% | 6.49 | 7.55 |
| cdl | DFFHQNx1_ASAP7_75t_R | setup_rising | fall_constraint | 9 | 35.5% | 56.9% | 4.13 | 7.41 |
| cdl | DFFHQNx1_ASAP7_75t_R | setup_rising | rise_constraint | 9 | 52.4% | 2750.0% | 5.64 | 11.90 |
| cdl | INVx1_ASAP7_75t_R | combinational | cell_fall | 49 | 3.3% | 18.8% | 1.31 | 8.32 |
| cdl | INVx1_ASAP7_75t_R | combinational | cell_rise | 49 | 4.7% | 21.1% | 1.90 | 14.51 |
| cdl | INVx1_ASAP7_75t_R | combinational | fall_transition | 49 | 4.0% | 17.4% | 2.13 | 17.39 |
| cdl | INVx1_ASAP7_75t_R | combinational | rise_transition | 49 | 5.0% | 19.2% | 2.83 | 19.13 |
| pex | DFFHQNx1_ASAP7_75t_R | hold_rising | fall_constraint | 9 | 8.3% | 418.2% | 1.36 | 4.09 |
| pex | DFFHQNx1_ASAP7_75t_R | hold_rising | rise_constraint | 9 | 42.0% | 108.7% | 0.90 | 5.99 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_fall | 49 | 5.4% | 11.0% | 5.82 | 17.75 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | cell_rise | 49 | 3.7% | 10.5% | 4.29 | 14.47 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | fall_transition | 49 | 4.0% | 5.0% | 2.05 | 12.66 |
| pex | DFFHQNx1_ASAP7_75t_R | rising_edge | rise_transition | 49 | 2.4% | 3.2% | 1.45 | 8.82 |
| pex | DFFHQNx1_ASAP7_75t_R | setup_rising | fall_constraint | 9 | 15.3% | 48.4% | 1.59 | 5.66 |
| pex | DFFHQNx1_ASAP7_75t_R | setup_rising | rise_constraint | 9 | 12.2% | 7198.9% | 1.80 | 3.95 |
| pex | INVx1_ASAP7_75t_R | combinational | cell_fall | 49 | 3.0% | 23.4% | 1.46 | 7.78 |
| pex | INVx1_ASAP7_75t_R | combinational | cell_rise | 49 | 2.2% | 5.4% | 1.05 | 12.78 |
| pex | INVx1_ASAP7_75t_R | combinational | fall_transition | 49 | 4.0% | 8.6% | 1.85 | 15.47 |
| pex | INVx1_ASAP7_75t_R | combinational | rise_transition | 49 | 2.2% | 10.2% | 2.15 | 16.37 |

![clock-to-Q vs shipped, cdl](figures/shipped_c2q_cdl.png)
![clock-to-Q vs shipped, pex](figures/shipped_c2q_pex.png)

## Metastability, Method B (the cell itself)

Fit `c2q = t_a - tau ln|dt - dt_meta|` on the capture side; T0 = 2 exp(t_a/tau); the floor is the bracket width where the ordering check stopped the bisection (the simulator's precision limit). The Liberty carries the worse (larger-tau) edge.

| kind | cell | D edge | tau (ps) | T0 (s) | t_a (ps) | undisturbed c2q (ps) | fit points | |dt-dt_meta| (s) | rms / max resid (ps) | floor (s) | stop | runs | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cdl | DFFHQNx1_ASAP7_75t_R | rise | 4.984 | 2.595e-10 | -113.5 | 32.5 | 11 | 1.0e-18..3.2e-16 | 0.028 / 0.052 | 2.3e-21 | ordering | 63 | 64 |
| cdl | DFFHQNx1_ASAP7_75t_R | fall | 4.932 | 2.745e-10 | -112.0 | 30.6 | 14 | 3.2e-19..5.6e-16 | 0.062 / 0.141 | 1.9e-20 | ordering | 57 | 58 |
| pex | DFFHQNx1_ASAP7_75t_R | rise | 13.100 | 1.441e-10 | -305.9 | 58.2 | 11 | 5.6e-18..1.8e-15 | 0.078 / 0.121 | 5.8e-22 | ordering | 65 | 116 |
| pex | DFFHQNx1_ASAP7_75t_R | fall | 13.052 | 1.362e-10 | -305.5 | 58.4 | 14 | 1.0e-18..1.8e-15 | 0.204 / 0.433 | 7.3e-23 | ordering | 69 | 125 |

## ngspice runs and CPU-seconds per arc class (characterization)

Runs count every probe of a search; a probe whose deck hash was already run is read from its run folder.

| kind | arc class | ngspice runs | CPU-seconds |
|---|---|---|---|
| cdl | clk_to_q | 98 | 46 |
| cdl | combinational | 49 | 2 |
| cdl | metastability | 120 | 122 |
| cdl | pin_capacitance | 3 | 0 |
| cdl | setup_hold | 1352 | 435 |
| pex | clk_to_q | 98 | 85 |
| pex | combinational | 49 | 4 |
| pex | metastability | 134 | 241 |
| pex | pin_capacitance | 3 | 1 |
| pex | setup_hold | 1352 | 753 |

