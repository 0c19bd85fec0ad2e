# Leaf cells: our solver against ngspice at every grid point

Made by `kitrap compare corners/ci.toml` at commit 7a0a948.

## Worst per cell

Both engines ran the same decks on the flat netlists that `kitrap characterise` wrote, at every grid point of every table. The error is ours less ngspice's, and its share is of the larger of 5% and 2 ps. This report gates nothing, and every entry stands in `build/reports/cells.csv`.

| cell | corner | pin | table | slew ns | load pF | ours ns | ngspice ns | error | error ps | share |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A | fall_transition | 0.02305 | 0.0005 | 0.00692 | 0.00780 | -11.38% | -0.888 | 0.44 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | B | fall_transition | 0.01 | 0.0005 | 0.00674 | 0.00743 | -9.32% | -0.693 | 0.35 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | A | fall_transition | 0.01 | 0.0005 | 0.00744 | 0.00855 | -13.00% | -1.112 | 0.56 |
| kitrap_inv_1 | ff_n40C_1v95 | A | fall_transition | 0.02305 | 0.0005 | 0.00744 | 0.00864 | -13.94% | -1.204 | 0.60 |
| kitrap_nand2_1 | ff_n40C_1v95 | B | fall_transition | 0.01 | 0.0005 | 0.00974 | 0.01033 | -5.70% | -0.589 | 0.29 |

## Delay and transition tables

One row for each table gives the number of entries compared and its worst entry.

| corner | cell | pin | table | entries | slew ns | load pF | ours ns | ngspice ns | error | error ps | share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 63 | 0.05313 | 0.001335 | 0.04323 | 0.04336 | -0.30% | -0.129 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 63 | 1.5 | 0.001335 | -0.02390 | -0.02371 | -0.82% | -0.195 | 0.10 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01172 | 0.01221 | -3.96% | -0.484 | 0.24 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00692 | 0.00780 | -11.38% | -0.888 | 0.44 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 63 | 0.01 | 0.0005 | 0.01964 | 0.01977 | -0.65% | -0.129 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 63 | 1.5 | 0.0005 | -0.02755 | -0.02741 | -0.49% | -0.134 | 0.07 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01405 | 0.01437 | -2.21% | -0.318 | 0.16 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 63 | 0.05313 | 0.0005 | 0.01654 | 0.01713 | -3.45% | -0.591 | 0.30 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.02821 | 0.02793 | +1.00% | +0.278 | 0.14 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 63 | 0.02305 | 0.001335 | 0.02823 | 0.02840 | -0.60% | -0.170 | 0.09 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 63 | 0.1225 | 0.0005 | 0.03481 | 0.03522 | -1.18% | -0.416 | 0.21 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 63 | 0.02305 | 0.0005 | 0.01068 | 0.01113 | -4.07% | -0.453 | 0.23 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 63 | 0.02305 | 0.0005 | 0.03926 | 0.03961 | -0.88% | -0.348 | 0.17 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 63 | 0.05313 | 0.0005 | 0.06326 | 0.06344 | -0.29% | -0.185 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 63 | 0.4286 | 0.0005 | 0.02106 | 0.02148 | -1.93% | -0.414 | 0.21 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00938 | 0.01029 | -8.84% | -0.909 | 0.45 |
| tt_025C_1v80 | kitrap_inv_1 | A | cell_rise | 63 | 0.02305 | 0.003565 | 0.03901 | 0.03909 | -0.21% | -0.083 | 0.04 |
| tt_025C_1v80 | kitrap_inv_1 | A | cell_fall | 63 | 1.5 | 0.001335 | 0.04144 | 0.04160 | -0.40% | -0.165 | 0.08 |
| tt_025C_1v80 | kitrap_inv_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01405 | 0.01448 | -2.99% | -0.433 | 0.22 |
| tt_025C_1v80 | kitrap_inv_1 | A | fall_transition | 63 | 0.05313 | 0.001335 | 0.01740 | 0.01784 | -2.49% | -0.445 | 0.22 |
| tt_025C_1v80 | kitrap_nand2_1 | A | cell_rise | 63 | 0.02305 | 0.001335 | 0.02944 | 0.02955 | -0.35% | -0.105 | 0.05 |
| tt_025C_1v80 | kitrap_nand2_1 | A | cell_fall | 63 | 0.01 | 0.0005 | 0.02084 | 0.02076 | +0.35% | +0.072 | 0.04 |
| tt_025C_1v80 | kitrap_nand2_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01753 | 0.01778 | -1.45% | -0.258 | 0.13 |
| tt_025C_1v80 | kitrap_nand2_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.01589 | 0.01635 | -2.81% | -0.460 | 0.23 |
| tt_025C_1v80 | kitrap_nand2_1 | B | cell_rise | 63 | 0.01 | 0.001335 | 0.03139 | 0.03124 | +0.48% | +0.149 | 0.07 |
| tt_025C_1v80 | kitrap_nand2_1 | B | cell_fall | 63 | 0.01 | 0.0005 | 0.02495 | 0.02483 | +0.45% | +0.113 | 0.06 |
| tt_025C_1v80 | kitrap_nand2_1 | B | rise_transition | 63 | 0.01 | 0.0005 | 0.02295 | 0.02314 | -0.80% | -0.186 | 0.09 |
| tt_025C_1v80 | kitrap_nand2_1 | B | fall_transition | 63 | 0.01 | 0.0005 | 0.01574 | 0.01614 | -2.43% | -0.391 | 0.20 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 63 | 0.01 | 0.003565 | 0.05699 | 0.05682 | +0.30% | +0.173 | 0.06 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 63 | 0.01 | 0.003565 | 0.03023 | 0.03009 | +0.46% | +0.139 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 63 | 0.05313 | 0.0005 | 0.01885 | 0.01918 | -1.71% | -0.328 | 0.16 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 63 | 0.01 | 0.0005 | 0.00705 | 0.00778 | -9.41% | -0.732 | 0.37 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 63 | 0.05313 | 0.0005 | 0.04680 | 0.04690 | -0.20% | -0.093 | 0.04 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 63 | 0.01 | 0.003565 | 0.05366 | 0.05353 | +0.24% | +0.130 | 0.05 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 63 | 0.05313 | 0.0005 | 0.02168 | 0.02196 | -1.28% | -0.282 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.01755 | 0.01783 | -1.60% | -0.285 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.03807 | 0.03777 | +0.81% | +0.306 | 0.15 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 63 | 0.02305 | 0.0005 | 0.03508 | 0.03521 | -0.38% | -0.135 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 63 | 0.02305 | 0.0005 | 0.02803 | 0.02818 | -0.54% | -0.153 | 0.08 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 63 | 0.05313 | 0.0005 | 0.01890 | 0.01916 | -1.36% | -0.261 | 0.13 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 63 | 0.05313 | 0.0005 | 0.06925 | 0.06948 | -0.33% | -0.228 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 63 | 0.01 | 0.0005 | 0.06530 | 0.06515 | +0.22% | +0.145 | 0.04 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 63 | 0.4286 | 0.0005 | 0.02574 | 0.02608 | -1.29% | -0.337 | 0.17 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 63 | 0.01 | 0.0005 | 0.01396 | 0.01455 | -4.06% | -0.590 | 0.30 |
| ss_100C_1v60 | kitrap_inv_1 | A | cell_rise | 63 | 0.02305 | 0.001335 | 0.03268 | 0.03276 | -0.24% | -0.079 | 0.04 |
| ss_100C_1v60 | kitrap_inv_1 | A | cell_fall | 63 | 0.01 | 0.003565 | 0.03349 | 0.03338 | +0.34% | +0.115 | 0.06 |
| ss_100C_1v60 | kitrap_inv_1 | A | rise_transition | 63 | 0.05313 | 0.0005 | 0.02409 | 0.02433 | -0.99% | -0.240 | 0.12 |
| ss_100C_1v60 | kitrap_inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.01089 | 0.01154 | -5.67% | -0.655 | 0.33 |
| ss_100C_1v60 | kitrap_nand2_1 | A | cell_rise | 63 | 0.05313 | 0.001335 | 0.04908 | 0.04917 | -0.17% | -0.086 | 0.03 |
| ss_100C_1v60 | kitrap_nand2_1 | A | cell_fall | 63 | 0.01 | 0.0005 | 0.03435 | 0.03424 | +0.32% | +0.111 | 0.06 |
| ss_100C_1v60 | kitrap_nand2_1 | A | rise_transition | 63 | 0.02305 | 0.001335 | 0.03222 | 0.03208 | +0.43% | +0.136 | 0.07 |
| ss_100C_1v60 | kitrap_nand2_1 | A | fall_transition | 63 | 0.05313 | 0.0005 | 0.02901 | 0.02931 | -1.00% | -0.292 | 0.15 |
| ss_100C_1v60 | kitrap_nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.03412 | 0.03391 | +0.63% | +0.215 | 0.11 |
| ss_100C_1v60 | kitrap_nand2_1 | B | cell_fall | 63 | 0.01 | 0.0005 | 0.04092 | 0.04087 | +0.13% | +0.053 | 0.03 |
| ss_100C_1v60 | kitrap_nand2_1 | B | rise_transition | 63 | 1.5 | 0.1813 | 1.92656 | 1.92215 | +0.23% | +4.409 | 0.05 |
| ss_100C_1v60 | kitrap_nand2_1 | B | fall_transition | 63 | 0.02305 | 0.001335 | 0.03766 | 0.03782 | -0.42% | -0.160 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 63 | 0.01 | 0.0005 | 0.01467 | 0.01481 | -0.92% | -0.136 | 0.07 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.00935 | 0.00944 | -1.06% | -0.100 | 0.05 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 63 | 0.05313 | 0.0005 | 0.01773 | 0.01808 | -1.97% | -0.357 | 0.18 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00619 | 0.00704 | -11.98% | -0.843 | 0.42 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 63 | 0.01 | 0.0005 | 0.01672 | 0.01701 | -1.72% | -0.292 | 0.15 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.01395 | 0.01409 | -0.95% | -0.133 | 0.07 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01310 | 0.01369 | -4.28% | -0.585 | 0.29 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 63 | 0.05313 | 0.001335 | 0.01818 | 0.01870 | -2.80% | -0.524 | 0.26 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.02471 | 0.02455 | +0.63% | +0.154 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 63 | 0.01 | 0.0005 | 0.01352 | 0.01384 | -2.32% | -0.322 | 0.16 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 63 | 0.01 | 0.0005 | 0.01847 | 0.01887 | -2.14% | -0.403 | 0.20 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 63 | 0.01 | 0.0005 | 0.00674 | 0.00743 | -9.32% | -0.693 | 0.35 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 63 | 0.05313 | 0.0005 | 0.03508 | 0.03551 | -1.24% | -0.440 | 0.22 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 63 | 0.02305 | 0.001335 | 0.04313 | 0.04330 | -0.39% | -0.169 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 63 | 0.1225 | 0.0005 | 0.01311 | 0.01386 | -5.42% | -0.751 | 0.38 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 63 | 0.01 | 0.0005 | 0.00744 | 0.00855 | -13.00% | -1.112 | 0.56 |
| ff_n40C_1v95 | kitrap_inv_1 | A | cell_rise | 63 | 0.02305 | 0.001335 | 0.02310 | 0.02321 | -0.46% | -0.108 | 0.05 |
| ff_n40C_1v95 | kitrap_inv_1 | A | cell_fall | 63 | 0.02305 | 0.0005 | 0.01132 | 0.01120 | +1.04% | +0.116 | 0.06 |
| ff_n40C_1v95 | kitrap_inv_1 | A | rise_transition | 63 | 0.05313 | 0.0005 | 0.02031 | 0.02076 | -2.19% | -0.456 | 0.23 |
| ff_n40C_1v95 | kitrap_inv_1 | A | fall_transition | 63 | 0.02305 | 0.0005 | 0.00744 | 0.00864 | -13.94% | -1.204 | 0.60 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | cell_rise | 63 | 0.01 | 0.0005 | 0.01681 | 0.01698 | -1.03% | -0.175 | 0.09 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | cell_fall | 63 | 1.5 | 0.0005 | -0.03965 | -0.03973 | +0.22% | +0.087 | 0.04 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | rise_transition | 63 | 0.02305 | 0.0005 | 0.01557 | 0.01589 | -2.03% | -0.323 | 0.16 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | fall_transition | 63 | 0.05313 | 0.0005 | 0.01701 | 0.01760 | -3.33% | -0.587 | 0.29 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | cell_rise | 63 | 0.01 | 0.0005 | 0.02312 | 0.02296 | +0.72% | +0.165 | 0.08 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | cell_fall | 63 | 0.01 | 0.0005 | 0.01663 | 0.01686 | -1.33% | -0.224 | 0.11 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | rise_transition | 63 | 0.02305 | 0.0005 | 0.01993 | 0.02017 | -1.21% | -0.244 | 0.12 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | fall_transition | 63 | 0.01 | 0.0005 | 0.00974 | 0.01033 | -5.70% | -0.589 | 0.29 |

## Internal energy tables

These have no bound, so the worst entry is the one with the largest difference.

| corner | cell | pin | table | entries | slew ns | load pF | ours pJ | ngspice pJ | error | error fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00469 | 0.00517 | -9.36% | -0.484 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00204 | -0.00197 | -3.24% | -0.064 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00529 | 0.00562 | -5.94% | -0.334 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00140 | -0.00137 | -2.13% | -0.029 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 63 | 1.5 | 0.1813 | 0.00755 | 0.00788 | -4.29% | -0.338 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 63 | 0.02305 | 0.0005 | -0.00126 | -0.00132 | +4.85% | +0.064 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00410 | 0.00438 | -6.44% | -0.282 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | fall_power | 63 | 0.2823 | 0.001335 | 0.00744 | 0.00746 | -0.29% | -0.021 |
| tt_025C_1v80 | kitrap_inv_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00783 | 0.00795 | -1.50% | -0.119 |
| tt_025C_1v80 | kitrap_inv_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00131 | -0.00126 | -3.93% | -0.049 |
| tt_025C_1v80 | kitrap_nand2_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00795 | 0.00810 | -1.83% | -0.148 |
| tt_025C_1v80 | kitrap_nand2_1 | A | fall_power | 63 | 0.01 | 0.0005 | 0.00051 | 0.00056 | -8.30% | -0.046 |
| tt_025C_1v80 | kitrap_nand2_1 | B | rise_power | 63 | 1.5 | 0.1813 | 0.01055 | 0.01070 | -1.40% | -0.150 |
| tt_025C_1v80 | kitrap_nand2_1 | B | fall_power | 63 | 0.02305 | 0.0005 | 0.00038 | 0.00032 | +20.14% | +0.064 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00372 | 0.00393 | -5.21% | -0.205 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | fall_power | 63 | 0.05313 | 0.0005 | -0.00164 | -0.00162 | -1.47% | -0.024 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00411 | 0.00431 | -4.67% | -0.201 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 63 | 0.01 | 0.0005 | -0.00074 | -0.00071 | -2.96% | -0.021 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 63 | 1.5 | 0.1813 | 0.00581 | 0.00601 | -3.36% | -0.202 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 63 | 0.01 | 0.001335 | -0.00058 | -0.00057 | -3.41% | -0.019 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | rise_power | 63 | 0.988 | 0.1813 | 0.00164 | 0.00177 | -6.93% | -0.122 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | fall_power | 63 | 0.01 | 0.0005 | 0.00613 | 0.00614 | -0.12% | -0.007 |
| ss_100C_1v60 | kitrap_inv_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00526 | 0.00546 | -3.69% | -0.202 |
| ss_100C_1v60 | kitrap_inv_1 | A | fall_power | 63 | 0.01 | 0.001335 | -0.00050 | -0.00047 | -5.29% | -0.025 |
| ss_100C_1v60 | kitrap_nand2_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00545 | 0.00572 | -4.71% | -0.269 |
| ss_100C_1v60 | kitrap_nand2_1 | A | fall_power | 63 | 0.01 | 0.0005 | 0.00082 | 0.00084 | -3.20% | -0.027 |
| ss_100C_1v60 | kitrap_nand2_1 | B | rise_power | 63 | 1.5 | 0.1813 | 0.00746 | 0.00774 | -3.52% | -0.272 |
| ss_100C_1v60 | kitrap_nand2_1 | B | fall_power | 63 | 0.01 | 0.0005 | 0.00087 | 0.00090 | -2.89% | -0.026 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00650 | 0.00687 | -5.29% | -0.363 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | fall_power | 63 | 0.01 | 0.0005 | -0.00224 | -0.00219 | -2.22% | -0.049 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00707 | 0.00724 | -2.38% | -0.172 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00182 | -0.00177 | -3.16% | -0.056 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 63 | 1.5 | 0.1813 | 0.00981 | 0.00999 | -1.76% | -0.176 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 63 | 0.02305 | 0.0005 | -0.00169 | -0.00159 | -6.75% | -0.107 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.00871 | 0.00920 | -5.31% | -0.488 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | fall_power | 63 | 0.1225 | 0.0005 | 0.00873 | 0.00879 | -0.64% | -0.056 |
| ff_n40C_1v95 | kitrap_inv_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.01293 | 0.01305 | -0.91% | -0.119 |
| ff_n40C_1v95 | kitrap_inv_1 | A | fall_power | 63 | 0.02305 | 0.0005 | -0.00180 | -0.00172 | -4.64% | -0.080 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | rise_power | 63 | 1.5 | 0.1813 | 0.01238 | 0.01250 | -0.97% | -0.121 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | fall_power | 63 | 0.05313 | 0.001335 | -0.00029 | -0.00026 | -12.67% | -0.032 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | rise_power | 63 | 1.5 | 0.1813 | 0.01552 | 0.01564 | -0.78% | -0.122 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | fall_power | 63 | 0.02305 | 0.0005 | -0.00006 | 0.00002 | -360.84% | -0.087 |

## Pin capacitance and leakage

The share is of 5% of ngspice's value.

| corner | cell | figure | unit | ours | ngspice | error | share |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A rise_capacitance | pF | 0.0020567 | 0.0020547 | +0.10% | 0.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A fall_capacitance | pF | 0.0020569 | 0.0020564 | +0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | leakage !A | nW | 0.003469 | 0.0034618 | +0.21% | 0.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | leakage A | nW | 0.0059679 | 0.0059646 | +0.05% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A rise_capacitance | pF | 0.0020567 | 0.0020541 | +0.13% | 0.03 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A fall_capacitance | pF | 0.0020569 | 0.0020568 | +0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B rise_capacitance | pF | 0.0020218 | 0.0020212 | +0.03% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B fall_capacitance | pF | 0.0020012 | 0.002001 | +0.01% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage !A&!B | nW | 0.0033657 | 0.0033585 | +0.21% | 0.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage A&!B | nW | 0.0085185 | 0.0085087 | +0.11% | 0.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage !A&B | nW | 0.003469 | 0.0034618 | +0.21% | 0.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | leakage A&B | nW | 0.011933 | 0.011929 | +0.03% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A rise_capacitance | pF | 0.0016409 | 0.0016401 | +0.05% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A fall_capacitance | pF | 0.001641 | 0.0016413 | -0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | leakage !A | nW | 0.0092711 | 0.0092645 | +0.07% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | leakage A | nW | 0.0092711 | 0.0092643 | +0.07% | 0.01 |
| tt_025C_1v80 | kitrap_inv_1 | A rise_capacitance | pF | 0.0021429 | 0.0021416 | +0.06% | 0.01 |
| tt_025C_1v80 | kitrap_inv_1 | A fall_capacitance | pF | 0.002143 | 0.0021423 | +0.03% | 0.01 |
| tt_025C_1v80 | kitrap_inv_1 | leakage !A | nW | 0.0034522 | 0.003445 | +0.21% | 0.04 |
| tt_025C_1v80 | kitrap_inv_1 | leakage A | nW | 0.50765 | 0.50765 | +0.00% | 0.00 |
| tt_025C_1v80 | kitrap_nand2_1 | A rise_capacitance | pF | 0.0021428 | 0.0021427 | +0.00% | 0.00 |
| tt_025C_1v80 | kitrap_nand2_1 | A fall_capacitance | pF | 0.002143 | 0.0021421 | +0.04% | 0.01 |
| tt_025C_1v80 | kitrap_nand2_1 | B rise_capacitance | pF | 0.0021081 | 0.0021067 | +0.06% | 0.01 |
| tt_025C_1v80 | kitrap_nand2_1 | B fall_capacitance | pF | 0.0020867 | 0.002086 | +0.03% | 0.01 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage !A&!B | nW | 0.0033413 | 0.0033342 | +0.21% | 0.04 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage A&!B | nW | 0.0084671 | 0.0084572 | +0.12% | 0.02 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage !A&B | nW | 0.0034522 | 0.003445 | +0.21% | 0.04 |
| tt_025C_1v80 | kitrap_nand2_1 | leakage A&B | nW | 1.0153 | 1.0153 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A rise_capacitance | pF | 0.0020055 | 0.0020049 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A fall_capacitance | pF | 0.0020059 | 0.0020048 | +0.05% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | leakage !A | nW | 0.0070879 | 0.0070831 | +0.07% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | leakage A | nW | 0.003667 | 0.0036647 | +0.06% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A rise_capacitance | pF | 0.0020057 | 0.0020049 | +0.04% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A fall_capacitance | pF | 0.0020059 | 0.0020054 | +0.02% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B rise_capacitance | pF | 0.0019746 | 0.0019746 | +0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B fall_capacitance | pF | 0.0019483 | 0.0019482 | +0.01% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage !A&!B | nW | 0.0033642 | 0.0033595 | +0.14% | 0.03 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage A&!B | nW | 0.010048 | 0.010041 | +0.07% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage !A&B | nW | 0.0070879 | 0.0070831 | +0.07% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | leakage A&B | nW | 0.0073315 | 0.0073295 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A rise_capacitance | pF | 0.0015948 | 0.0015955 | -0.05% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A fall_capacitance | pF | 0.0015948 | 0.0015944 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | leakage !A | nW | 0.0078942 | 0.0078887 | +0.07% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | leakage A | nW | 0.0078942 | 0.0078886 | +0.07% | 0.01 |
| ss_100C_1v60 | kitrap_inv_1 | A rise_capacitance | pF | 0.0021024 | 0.0021009 | +0.07% | 0.01 |
| ss_100C_1v60 | kitrap_inv_1 | A fall_capacitance | pF | 0.0021024 | 0.0021019 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_inv_1 | leakage !A | nW | 0.0092736 | 0.0092688 | +0.05% | 0.01 |
| ss_100C_1v60 | kitrap_inv_1 | leakage A | nW | 2.8254 | 2.8254 | -0.00% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | A rise_capacitance | pF | 0.002103 | 0.0021019 | +0.06% | 0.01 |
| ss_100C_1v60 | kitrap_nand2_1 | A fall_capacitance | pF | 0.0021028 | 0.0021021 | +0.03% | 0.01 |
| ss_100C_1v60 | kitrap_nand2_1 | B rise_capacitance | pF | 0.0020711 | 0.0020724 | -0.06% | 0.01 |
| ss_100C_1v60 | kitrap_nand2_1 | B fall_capacitance | pF | 0.0020443 | 0.002044 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage !A&!B | nW | 0.0060949 | 0.0060897 | +0.09% | 0.02 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage A&!B | nW | 0.013272 | 0.013267 | +0.03% | 0.01 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage !A&B | nW | 0.0092736 | 0.0092688 | +0.05% | 0.01 |
| ss_100C_1v60 | kitrap_nand2_1 | leakage A&B | nW | 5.6507 | 5.6508 | -0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A rise_capacitance | pF | 0.0020967 | 0.0020957 | +0.05% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A fall_capacitance | pF | 0.0020968 | 0.0020955 | +0.06% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | leakage !A | nW | 0.0038359 | 0.0038282 | +0.20% | 0.04 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | leakage A | nW | 0.01327 | 0.013266 | +0.03% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A rise_capacitance | pF | 0.0020966 | 0.0020975 | -0.04% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A fall_capacitance | pF | 0.0020969 | 0.002096 | +0.04% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B rise_capacitance | pF | 0.002058 | 0.0020587 | -0.03% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B fall_capacitance | pF | 0.0020422 | 0.0020422 | -0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage !A&!B | nW | 0.0038358 | 0.0038279 | +0.21% | 0.04 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage A&!B | nW | 0.009711 | 0.0097014 | +0.10% | 0.02 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage !A&B | nW | 0.0038359 | 0.0038282 | +0.20% | 0.04 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | leakage A&B | nW | 0.026535 | 0.026532 | +0.01% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A rise_capacitance | pF | 0.001676 | 0.0016752 | +0.05% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A fall_capacitance | pF | 0.0016761 | 0.0016755 | +0.03% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | leakage !A | nW | 0.016057 | 0.016049 | +0.05% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | leakage A | nW | 0.016057 | 0.016049 | +0.05% | 0.01 |
| ff_n40C_1v95 | kitrap_inv_1 | A rise_capacitance | pF | 0.0021791 | 0.0021752 | +0.18% | 0.04 |
| ff_n40C_1v95 | kitrap_inv_1 | A fall_capacitance | pF | 0.0021792 | 0.0021783 | +0.04% | 0.01 |
| ff_n40C_1v95 | kitrap_inv_1 | leakage !A | nW | 0.0038164 | 0.0038087 | +0.20% | 0.04 |
| ff_n40C_1v95 | kitrap_inv_1 | leakage A | nW | 0.11736 | 0.11735 | +0.00% | 0.00 |
| ff_n40C_1v95 | kitrap_nand2_1 | A rise_capacitance | pF | 0.002179 | 0.0021774 | +0.07% | 0.01 |
| ff_n40C_1v95 | kitrap_nand2_1 | A fall_capacitance | pF | 0.0021792 | 0.0021788 | +0.02% | 0.00 |
| ff_n40C_1v95 | kitrap_nand2_1 | B rise_capacitance | pF | 0.0021404 | 0.0021404 | +0.00% | 0.00 |
| ff_n40C_1v95 | kitrap_nand2_1 | B fall_capacitance | pF | 0.0021241 | 0.002123 | +0.05% | 0.01 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage !A&!B | nW | 0.0038161 | 0.0038083 | +0.20% | 0.04 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage A&!B | nW | 0.0096531 | 0.0096435 | +0.10% | 0.02 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage !A&B | nW | 0.0038164 | 0.0038087 | +0.20% | 0.04 |
| ff_n40C_1v95 | kitrap_nand2_1 | leakage A&B | nW | 0.23471 | 0.23471 | -0.00% | 0.00 |
