# Leaf cells: our solver against ngspice at every grid point

Made by `kitrap compare corners/ci.toml --build build` at commit 1de1b38.

## Worst per cell

Both engines ran the same decks on the flat netlists that `kitrap characterise` wrote, at every grid point of every table. The error is ours less ngspice's, and its share is of the larger of 5% and 2 ps. This report gates nothing, and every entry stands in `build/reports/cells.csv`.

| cell | corner | pin | table | slew ns | load pF | ours ns | ngspice ns | error | error ps | share |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A | fall_transition | 0.02305 | 0.0005 | 0.00691 | 0.00780 | -11.50% | -0.898 | 0.45 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | B | fall_transition | 0.01 | 0.0005 | 0.00673 | 0.00743 | -9.37% | -0.696 | 0.35 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | A | fall_transition | 0.01 | 0.0005 | 0.00744 | 0.00855 | -12.95% | -1.108 | 0.55 |
| kitrap_inv_1 | ff_n40C_1v95 | A | fall_transition | 0.02305 | 0.0005 | 0.00744 | 0.00864 | -13.94% | -1.204 | 0.60 |
| kitrap_nand2_1 | ff_n40C_1v95 | B | fall_transition | 0.01 | 0.0005 | 0.00973 | 0.01033 | -5.79% | -0.598 | 0.30 |

## Delay and transition tables

One row for each table gives the number of entries compared and its worst entry.

| corner | cell | pin | table | entries | slew ns | load pF | ours ns | ngspice ns | error | error ps | share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 63 | 0.02305 | 0.001279 | 0.02907 | 0.02920 | -0.45% | -0.130 | 0.07 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.01383 | 0.01394 | -0.80% | -0.112 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01175 | 0.01221 | -3.74% | -0.456 | 0.23 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00691 | 0.00780 | -11.50% | -0.898 | 0.45 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 63 | 0.01 | 0.0005 | 0.01965 | 0.01977 | -0.61% | -0.120 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 63 | 1.5 | 0.0005 | -0.02750 | -0.02741 | -0.31% | -0.085 | 0.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 63 | 1.5 | 0.0005 | 0.14917 | 0.14811 | +0.71% | +1.056 | 0.14 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 63 | 0.05313 | 0.0005 | 0.01655 | 0.01713 | -3.42% | -0.587 | 0.29 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.02820 | 0.02793 | +0.96% | +0.269 | 0.13 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 63 | 0.6507 | 0.0005 | 0.03856 | 0.03793 | +1.64% | +0.621 | 0.31 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 63 | 0.1225 | 0.0005 | 0.03489 | 0.03522 | -0.93% | -0.327 | 0.16 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 63 | 0.02305 | 0.0005 | 0.01065 | 0.01113 | -4.32% | -0.481 | 0.24 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 63 | 0.02305 | 0.0005 | 0.03927 | 0.03961 | -0.85% | -0.337 | 0.17 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 63 | 0.05313 | 0.0005 | 0.06326 | 0.06344 | -0.29% | -0.185 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 63 | 0.4286 | 0.0005 | 0.02108 | 0.02148 | -1.85% | -0.398 | 0.20 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00938 | 0.01029 | -8.83% | -0.909 | 0.45 |
| tt_025C_1v80 | kitrap_inv_1 | A | cell_rise | 63 | 0.02305 | 0.003528 | 0.03879 | 0.03888 | -0.24% | -0.092 | 0.05 |
| tt_025C_1v80 | kitrap_inv_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.01645 | 0.01634 | +0.72% | +0.118 | 0.06 |
| tt_025C_1v80 | kitrap_inv_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01406 | 0.01448 | -2.89% | -0.419 | 0.21 |
| tt_025C_1v80 | kitrap_inv_1 | A | fall_transition | 63 | 0.05313 | 0.001328 | 0.01737 | 0.01782 | -2.53% | -0.451 | 0.23 |
| tt_025C_1v80 | kitrap_nand2_1 | A | cell_rise | 63 | 0.02305 | 0.001327 | 0.02940 | 0.02950 | -0.35% | -0.103 | 0.05 |
| tt_025C_1v80 | kitrap_nand2_1 | A | cell_fall | 63 | 0.01 | 0.0005 | 0.02083 | 0.02076 | +0.33% | +0.068 | 0.03 |
| tt_025C_1v80 | kitrap_nand2_1 | A | rise_transition | 63 | 0.2823 | 0.0005 | 0.06453 | 0.06421 | +0.49% | +0.316 | 0.10 |
| tt_025C_1v80 | kitrap_nand2_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.01588 | 0.01635 | -2.87% | -0.470 | 0.23 |
| tt_025C_1v80 | kitrap_nand2_1 | B | cell_rise | 63 | 0.01 | 0.001327 | 0.03134 | 0.03120 | +0.45% | +0.140 | 0.07 |
| tt_025C_1v80 | kitrap_nand2_1 | B | cell_fall | 63 | 0.1225 | 0.0005 | 0.04877 | 0.04835 | +0.88% | +0.424 | 0.18 |
| tt_025C_1v80 | kitrap_nand2_1 | B | rise_transition | 63 | 0.01 | 0.0005 | 0.02298 | 0.02314 | -0.69% | -0.159 | 0.08 |
| tt_025C_1v80 | kitrap_nand2_1 | B | fall_transition | 63 | 0.1225 | 0.0005 | 0.02717 | 0.02764 | -1.68% | -0.465 | 0.23 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 63 | 0.01 | 0.002956 | 0.05058 | 0.05041 | +0.33% | +0.169 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 63 | 0.01 | 0.007189 | 0.04812 | 0.04797 | +0.32% | +0.154 | 0.06 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 63 | 0.05313 | 0.0005 | 0.01891 | 0.01918 | -1.41% | -0.271 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 63 | 0.01 | 0.0005 | 0.00703 | 0.00778 | -9.61% | -0.747 | 0.37 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 63 | 0.05313 | 0.001214 | 0.05478 | 0.05492 | -0.25% | -0.136 | 0.05 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 63 | 0.01 | 0.002948 | 0.04809 | 0.04796 | +0.28% | +0.134 | 0.06 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 63 | 0.2823 | 0.001214 | 0.07268 | 0.07221 | +0.65% | +0.471 | 0.13 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.01755 | 0.01783 | -1.60% | -0.285 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.03805 | 0.03777 | +0.75% | +0.284 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 63 | 0.988 | 0.0005 | 0.12387 | 0.12341 | +0.37% | +0.461 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 63 | 0.2823 | 0.0005 | 0.06348 | 0.06321 | +0.43% | +0.273 | 0.09 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 63 | 0.05313 | 0.0005 | 0.01888 | 0.01916 | -1.45% | -0.278 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 63 | 0.05313 | 0.0005 | 0.06927 | 0.06948 | -0.30% | -0.205 | 0.06 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 63 | 0.01 | 0.0005 | 0.06529 | 0.06515 | +0.21% | +0.139 | 0.04 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 63 | 0.4286 | 0.0005 | 0.02578 | 0.02608 | -1.14% | -0.298 | 0.15 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 63 | 0.01 | 0.0005 | 0.01397 | 0.01455 | -3.97% | -0.578 | 0.29 |
| ss_100C_1v60 | kitrap_inv_1 | A | cell_rise | 63 | 0.05313 | 0.003261 | 0.05878 | 0.05889 | -0.18% | -0.106 | 0.04 |
| ss_100C_1v60 | kitrap_inv_1 | A | cell_fall | 63 | 0.01 | 0.003261 | 0.03197 | 0.03185 | +0.37% | +0.118 | 0.06 |
| ss_100C_1v60 | kitrap_inv_1 | A | rise_transition | 63 | 0.988 | 0.0005 | 0.13963 | 0.13891 | +0.52% | +0.720 | 0.10 |
| ss_100C_1v60 | kitrap_inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.01089 | 0.01154 | -5.68% | -0.656 | 0.33 |
| ss_100C_1v60 | kitrap_nand2_1 | A | cell_rise | 63 | 0.01 | 0.003127 | 0.04563 | 0.04555 | +0.19% | +0.087 | 0.04 |
| ss_100C_1v60 | kitrap_nand2_1 | A | cell_fall | 63 | 0.01 | 0.00125 | 0.04134 | 0.04123 | +0.27% | +0.112 | 0.05 |
| ss_100C_1v60 | kitrap_nand2_1 | A | rise_transition | 63 | 0.05313 | 0.00125 | 0.03401 | 0.03382 | +0.55% | +0.186 | 0.09 |
| ss_100C_1v60 | kitrap_nand2_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.02775 | 0.02795 | -0.70% | -0.195 | 0.10 |
| ss_100C_1v60 | kitrap_nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.03410 | 0.03391 | +0.57% | +0.194 | 0.10 |
| ss_100C_1v60 | kitrap_nand2_1 | B | cell_fall | 63 | 0.01 | 0.0005 | 0.04100 | 0.04087 | +0.33% | +0.135 | 0.07 |
| ss_100C_1v60 | kitrap_nand2_1 | B | rise_transition | 63 | 0.2823 | 0.003127 | 0.10744 | 0.10708 | +0.34% | +0.360 | 0.07 |
| ss_100C_1v60 | kitrap_nand2_1 | B | fall_transition | 63 | 0.1225 | 0.0005 | 0.03510 | 0.03527 | -0.49% | -0.174 | 0.09 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 63 | 0.02305 | 0.001301 | 0.02554 | 0.02567 | -0.49% | -0.125 | 0.06 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.00934 | 0.00944 | -1.09% | -0.103 | 0.05 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01142 | 0.01174 | -2.71% | -0.319 | 0.16 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00619 | 0.00704 | -12.04% | -0.847 | 0.42 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 63 | 0.01 | 0.0005 | 0.01673 | 0.01701 | -1.67% | -0.284 | 0.14 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.01395 | 0.01409 | -0.95% | -0.133 | 0.07 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01312 | 0.01369 | -4.13% | -0.566 | 0.28 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 63 | 0.05313 | 0.0013 | 0.01800 | 0.01856 | -3.04% | -0.565 | 0.28 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.02471 | 0.02455 | +0.63% | +0.156 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 63 | 0.2823 | 0.0013 | 0.02626 | 0.02599 | +1.05% | +0.272 | 0.14 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 63 | 0.01 | 0.0005 | 0.01849 | 0.01887 | -2.04% | -0.386 | 0.19 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 63 | 0.01 | 0.0005 | 0.00673 | 0.00743 | -9.37% | -0.696 | 0.35 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 63 | 0.05313 | 0.0005 | 0.03507 | 0.03551 | -1.25% | -0.444 | 0.22 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 63 | 0.02305 | 0.001271 | 0.04284 | 0.04302 | -0.42% | -0.180 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 63 | 0.1225 | 0.0005 | 0.01311 | 0.01386 | -5.44% | -0.754 | 0.38 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 63 | 0.01 | 0.0005 | 0.00744 | 0.00855 | -12.95% | -1.108 | 0.55 |
| ff_n40C_1v95 | kitrap_inv_1 | A | cell_rise | 63 | 0.02305 | 0.001349 | 0.02318 | 0.02329 | -0.49% | -0.113 | 0.06 |
| ff_n40C_1v95 | kitrap_inv_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.01132 | 0.01120 | +1.04% | +0.116 | 0.06 |
| ff_n40C_1v95 | kitrap_inv_1 | A | rise_transition | 63 | 0.05313 | 0.0005 | 0.02034 | 0.02076 | -2.01% | -0.417 | 0.21 |
| ff_n40C_1v95 | kitrap_inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00744 | 0.00864 | -13.94% | -1.204 | 0.60 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | cell_rise | 63 | 0.01 | 0.0005 | 0.01682 | 0.01698 | -0.97% | -0.164 | 0.08 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | cell_fall | 63 | 1.5 | 0.0005 | -0.03963 | -0.03973 | +0.25% | +0.100 | 0.05 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01561 | 0.01589 | -1.74% | -0.277 | 0.14 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | fall_transition | 63 | 0.05313 | 0.0005 | 0.01704 | 0.01760 | -3.19% | -0.562 | 0.28 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.02311 | 0.02296 | +0.64% | +0.148 | 0.07 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | cell_fall | 63 | 0.2823 | 0.0005 | 0.02797 | 0.02755 | +1.52% | +0.419 | 0.21 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | rise_transition | 63 | 0.01 | 0.0005 | 0.01972 | 0.01994 | -1.14% | -0.227 | 0.11 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | fall_transition | 63 | 0.01 | 0.0005 | 0.00973 | 0.01033 | -5.79% | -0.598 | 0.30 |

## Internal energy tables

These have no bound, so the worst entry is the one with the largest difference.

| corner | cell | pin | table | entries | slew ns | load pF | ours pJ | ngspice pJ | error | error fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | rise_power | 63 | 1.5 | 0.1404 | 0.00508 | 0.00517 | -1.76% | -0.091 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00204 | -0.00197 | -3.22% | -0.064 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 63 | 1.5 | 0.1398 | 0.00550 | 0.00559 | -1.61% | -0.090 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00140 | -0.00137 | -2.13% | -0.029 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 63 | 1.5 | 0.1398 | 0.00783 | 0.00791 | -1.05% | -0.083 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 63 | 0.02305 | 0.0005 | -0.00126 | -0.00132 | +4.89% | +0.064 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | rise_power | 63 | 1.5 | 0.113 | 0.00431 | 0.00437 | -1.37% | -0.060 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | fall_power | 63 | 0.2823 | 0.001234 | 0.00743 | 0.00745 | -0.29% | -0.021 |
| tt_025C_1v80 | kitrap_inv_1 | A | rise_power | 63 | 1.5 | 0.1756 | 0.00789 | 0.00799 | -1.20% | -0.096 |
| tt_025C_1v80 | kitrap_inv_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00131 | -0.00126 | -3.92% | -0.049 |
| tt_025C_1v80 | kitrap_nand2_1 | A | rise_power | 63 | 1.5 | 0.175 | 0.00804 | 0.00813 | -1.11% | -0.090 |
| tt_025C_1v80 | kitrap_nand2_1 | A | fall_power | 63 | 0.01 | 0.0005 | 0.00051 | 0.00056 | -8.17% | -0.046 |
| tt_025C_1v80 | kitrap_nand2_1 | B | rise_power | 63 | 1.5 | 0.175 | 0.01063 | 0.01075 | -1.15% | -0.123 |
| tt_025C_1v80 | kitrap_nand2_1 | B | fall_power | 63 | 0.02305 | 0.0005 | 0.00038 | 0.00032 | +20.09% | +0.064 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | rise_power | 63 | 1.5 | 0.1034 | 0.00391 | 0.00396 | -1.28% | -0.051 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | fall_power | 63 | 0.05313 | 0.0005 | -0.00164 | -0.00162 | -1.48% | -0.024 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 63 | 1.5 | 0.1025 | 0.00426 | 0.00431 | -1.09% | -0.047 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 63 | 0.01 | 0.0005 | -0.00073 | -0.00071 | -2.48% | -0.018 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 63 | 1.5 | 0.1025 | 0.00605 | 0.00611 | -0.93% | -0.057 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 63 | 0.01 | 0.001214 | -0.00059 | -0.00057 | -2.82% | -0.016 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | rise_power | 63 | 1.5 | 0.081 | 0.00240 | 0.00244 | -1.76% | -0.043 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | fall_power | 63 | 1.5 | 0.0005 | 0.00607 | 0.00606 | +0.16% | +0.010 |
| ss_100C_1v60 | kitrap_inv_1 | A | rise_power | 63 | 1.5 | 0.1387 | 0.00547 | 0.00555 | -1.43% | -0.079 |
| ss_100C_1v60 | kitrap_inv_1 | A | fall_power | 63 | 0.01 | 0.001277 | -0.00051 | -0.00048 | -5.26% | -0.025 |
| ss_100C_1v60 | kitrap_nand2_1 | A | rise_power | 63 | 1.5 | 0.1223 | 0.00574 | 0.00581 | -1.10% | -0.064 |
| ss_100C_1v60 | kitrap_nand2_1 | A | fall_power | 63 | 0.01 | 0.0005 | 0.00083 | 0.00086 | -2.97% | -0.025 |
| ss_100C_1v60 | kitrap_nand2_1 | B | rise_power | 63 | 1.5 | 0.1223 | 0.00781 | 0.00788 | -0.88% | -0.070 |
| ss_100C_1v60 | kitrap_nand2_1 | B | fall_power | 63 | 0.01 | 0.00125 | 0.00092 | 0.00095 | -2.68% | -0.025 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | rise_power | 63 | 1.5 | 0.1553 | 0.00690 | 0.00699 | -1.29% | -0.090 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | fall_power | 63 | 0.01 | 0.0005 | -0.00224 | -0.00219 | -2.14% | -0.047 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 63 | 1.5 | 0.1544 | 0.00723 | 0.00732 | -1.15% | -0.084 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00182 | -0.00177 | -3.12% | -0.055 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 63 | 1.5 | 0.1544 | 0.01004 | 0.01011 | -0.62% | -0.062 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 63 | 0.02305 | 0.0005 | -0.00169 | -0.00159 | -6.77% | -0.107 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | rise_power | 63 | 0.02305 | 0.001271 | 0.00276 | 0.00266 | +3.95% | +0.105 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | fall_power | 63 | 0.1225 | 0.0005 | 0.00873 | 0.00879 | -0.59% | -0.052 |
| ff_n40C_1v95 | kitrap_inv_1 | A | rise_power | 63 | 1.5 | 0.1931 | 0.01273 | 0.01281 | -0.62% | -0.079 |
| ff_n40C_1v95 | kitrap_inv_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00180 | -0.00172 | -4.62% | -0.079 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | rise_power | 63 | 1.5 | 0.1929 | 0.01218 | 0.01231 | -1.03% | -0.126 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | fall_power | 63 | 0.05313 | 0.001349 | -0.00029 | -0.00026 | -12.55% | -0.032 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | rise_power | 63 | 1.5 | 0.1929 | 0.01535 | 0.01543 | -0.57% | -0.087 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | fall_power | 63 | 1.5 | 0.0005 | 0.01807 | 0.01817 | -0.56% | -0.102 |

## Pin capacitance and leakage

The share is of 5% of ngspice's value.

| corner | cell | figure | unit | ours | ngspice | error | share |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A rise_capacitance | pF | 0.0020567 | 0.0020547 | +0.10% | 0.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A fall_capacitance | pF | 0.0020568 | 0.0020564 | +0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | leakage !A | nW | 0.00022159 | 0.00022174 | -0.07% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | leakage A | nW | 0.0027246 | 0.0027246 | -0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A rise_capacitance | pF | 0.0020567 | 0.0020541 | +0.13% | 0.03 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A fall_capacitance | pF | 0.0020569 | 0.0020568 | +0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B rise_capacitance | pF | 0.0020302 | 0.0020212 | +0.44% | 0.09 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B fall_capacitance | pF | 0.0020012 | 0.002001 | +0.01% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage !A&!B | nW | 5.8671e-05 | 5.8684e-05 | -0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage A&!B | nW | 0.00020824 | 0.00020837 | -0.06% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage !A&B | nW | 0.00022159 | 0.00022174 | -0.07% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage A&B | nW | 0.0054491 | 0.0054491 | -0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A rise_capacitance | pF | 0.0016408 | 0.0016401 | +0.04% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A fall_capacitance | pF | 0.001641 | 0.0016413 | -0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | leakage !A | nW | 0.0027843 | 0.0027844 | -0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | leakage A | nW | 0.0027843 | 0.0027844 | -0.00% | 0.00 |
| tt_025C_1v80 | kitrap_inv_1 | A rise_capacitance | pF | 0.0021429 | 0.0021416 | +0.06% | 0.01 |
| tt_025C_1v80 | kitrap_inv_1 | A fall_capacitance | pF | 0.002143 | 0.0021423 | +0.03% | 0.01 |
| tt_025C_1v80 | kitrap_inv_1 | leakage !A | nW | 0.00020481 | 0.00020496 | -0.07% | 0.01 |
| tt_025C_1v80 | kitrap_inv_1 | leakage A | nW | 0.50441 | 0.50441 | -0.00% | 0.00 |
| tt_025C_1v80 | kitrap_nand2_1 | A rise_capacitance | pF | 0.0021428 | 0.0021427 | +0.01% | 0.00 |
| tt_025C_1v80 | kitrap_nand2_1 | A fall_capacitance | pF | 0.002143 | 0.0021421 | +0.04% | 0.01 |
| tt_025C_1v80 | kitrap_nand2_1 | B rise_capacitance | pF | 0.0021169 | 0.0021067 | +0.48% | 0.10 |
| tt_025C_1v80 | kitrap_nand2_1 | B fall_capacitance | pF | 0.0020867 | 0.002086 | +0.03% | 0.01 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage !A&!B | nW | 1.7482e-05 | 1.7525e-05 | -0.24% | 0.05 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage A&!B | nW | 0.00015697 | 0.00015699 | -0.01% | 0.00 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage !A&B | nW | 0.00020481 | 0.00020497 | -0.08% | 0.02 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage A&B | nW | 1.0088 | 1.0088 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A rise_capacitance | pF | 0.0020055 | 0.0020049 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A fall_capacitance | pF | 0.0020055 | 0.0020048 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | leakage !A | nW | 0.004523 | 0.004523 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | leakage A | nW | 0.0011046 | 0.0011047 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A rise_capacitance | pF | 0.0020058 | 0.0020049 | +0.04% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A fall_capacitance | pF | 0.0020056 | 0.0020054 | +0.01% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B rise_capacitance | pF | 0.0019772 | 0.0019746 | +0.13% | 0.03 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B fall_capacitance | pF | 0.0019483 | 0.0019482 | +0.01% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage !A&!B | nW | 0.00062876 | 0.00062894 | -0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage A&!B | nW | 0.0034626 | 0.0034625 | +0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage !A&B | nW | 0.004523 | 0.004523 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage A&B | nW | 0.0022093 | 0.0022093 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A rise_capacitance | pF | 0.0015946 | 0.0015955 | -0.05% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A fall_capacitance | pF | 0.0015948 | 0.0015944 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | leakage !A | nW | 0.0027685 | 0.0027685 | +0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | leakage A | nW | 0.0027685 | 0.0027685 | +0.00% | 0.00 |
| ss_100C_1v60 | kitrap_inv_1 | A rise_capacitance | pF | 0.0021024 | 0.0021009 | +0.07% | 0.01 |
| ss_100C_1v60 | kitrap_inv_1 | A fall_capacitance | pF | 0.0021024 | 0.0021019 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_inv_1 | leakage !A | nW | 0.0067087 | 0.0067087 | -0.00% | 0.00 |
| ss_100C_1v60 | kitrap_inv_1 | leakage A | nW | 2.8229 | 2.8229 | +0.00% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | A rise_capacitance | pF | 0.002103 | 0.0021019 | +0.06% | 0.01 |
| ss_100C_1v60 | kitrap_nand2_1 | A fall_capacitance | pF | 0.0021028 | 0.0021021 | +0.03% | 0.01 |
| ss_100C_1v60 | kitrap_nand2_1 | B rise_capacitance | pF | 0.0020729 | 0.0020724 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | B fall_capacitance | pF | 0.0020438 | 0.002044 | -0.01% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage !A&!B | nW | 0.0034309 | 0.0034307 | +0.01% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage A&!B | nW | 0.0066853 | 0.0066854 | -0.00% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage !A&B | nW | 0.0067087 | 0.0067087 | +0.00% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage A&B | nW | 5.6456 | 5.6456 | -0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A rise_capacitance | pF | 0.0020967 | 0.0020957 | +0.05% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A fall_capacitance | pF | 0.0020968 | 0.0020955 | +0.06% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | leakage !A | nW | 2.5615e-05 | 2.5614e-05 | +0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | leakage A | nW | 0.0094633 | 0.0094633 | -0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A rise_capacitance | pF | 0.0020966 | 0.0020975 | -0.04% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A fall_capacitance | pF | 0.0020969 | 0.002096 | +0.04% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B rise_capacitance | pF | 0.0020681 | 0.0020587 | +0.46% | 0.09 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B fall_capacitance | pF | 0.0020422 | 0.0020422 | -0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage !A&!B | nW | 2.4859e-05 | 2.4742e-05 | +0.47% | 0.09 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage A&!B | nW | 6.2776e-05 | 6.2748e-05 | +0.04% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage !A&B | nW | 2.5615e-05 | 2.5614e-05 | +0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage A&B | nW | 0.018927 | 0.018927 | -0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A rise_capacitance | pF | 0.0016758 | 0.0016752 | +0.04% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A fall_capacitance | pF | 0.0016758 | 0.0016755 | +0.02% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | leakage !A | nW | 0.0084443 | 0.0084443 | +0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | leakage A | nW | 0.0084443 | 0.0084443 | +0.00% | 0.00 |
| ff_n40C_1v95 | kitrap_inv_1 | A rise_capacitance | pF | 0.0021791 | 0.0021752 | +0.18% | 0.04 |
| ff_n40C_1v95 | kitrap_inv_1 | A fall_capacitance | pF | 0.0021792 | 0.0021783 | +0.04% | 0.01 |
| ff_n40C_1v95 | kitrap_inv_1 | leakage !A | nW | 6.117e-06 | 6.1155e-06 | +0.02% | 0.00 |
| ff_n40C_1v95 | kitrap_inv_1 | leakage A | nW | 0.11355 | 0.11355 | -0.00% | 0.00 |
| ff_n40C_1v95 | kitrap_nand2_1 | A rise_capacitance | pF | 0.002179 | 0.0021774 | +0.07% | 0.01 |
| ff_n40C_1v95 | kitrap_nand2_1 | A fall_capacitance | pF | 0.0021792 | 0.0021788 | +0.02% | 0.00 |
| ff_n40C_1v95 | kitrap_nand2_1 | B rise_capacitance | pF | 0.0021543 | 0.0021404 | +0.65% | 0.13 |
| ff_n40C_1v95 | kitrap_nand2_1 | B fall_capacitance | pF | 0.0021241 | 0.002123 | +0.05% | 0.01 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage !A&!B | nW | 2.0159e-07 | 2.0644e-07 | -2.35% | 0.47 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage A&!B | nW | 4.5045e-06 | 4.4902e-06 | +0.32% | 0.06 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage !A&B | nW | 6.117e-06 | 6.1143e-06 | +0.04% | 0.01 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage A&B | nW | 0.2271 | 0.2271 | -0.00% | 0.00 |
