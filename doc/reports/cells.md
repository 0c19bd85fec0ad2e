# Leaf cells: our solver against ngspice at every grid point

Made by `kitrap compare corners/ci.toml --build build` at commit 3da6efc.

## Worst per cell

Both engines ran the same decks on the flat netlists that `kitrap characterise` wrote, at every grid point of every table. The error is ours less ngspice's, and its share is of the larger of 5% and 2 ps. This report gates nothing, and every entry stands in `build/reports/cells.csv`.

Left out of their libraries, as `signoff/pending` lists, and not compared: kitrap_nand3_1 at ff_n40C_1v95.

| cell | corner | pin | table | slew ns | load pF | ours ns | ngspice ns | error | error ps | share |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | A | fall_transition | 0.02305 | 0.0008066 | 0.00716 | 0.00827 | -13.44% | -1.112 | 0.56 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | A | fall_transition | 0.05313 | 0.0008062 | 0.01552 | 0.01623 | -4.41% | -0.717 | 0.36 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | A | fall_transition | 0.01 | 0.0005 | 0.00744 | 0.00855 | -12.95% | -1.107 | 0.55 |
| sky130_fd_sc_hd__nand3_1 | tt_025C_1v80 | C | cell_fall | 1.32 | 0.0005 | 0.03985 | 0.03737 | +6.62% | +2.473 | 1.24 |
| sky130_fd_sc_hd__dfxtp_1 | ff_n40C_1v95 | CLK | fall_transition | 0.2823 | 0.0005 | 0.00915 | 0.01009 | -9.39% | -0.947 | 0.47 |
| kitrap_inv_1 | ff_n40C_1v95 | A | fall_transition | 0.02305 | 0.0005 | 0.00744 | 0.00864 | -13.91% | -1.202 | 0.60 |
| kitrap_nand2_1 | ff_n40C_1v95 | B | fall_transition | 0.02305 | 0.0008213 | 0.01184 | 0.01247 | -5.00% | -0.624 | 0.31 |
| kitrap_nand3_1 | tt_025C_1v80 | C | fall_transition | 0.6507 | 0.0005 | 0.08665 | 0.08824 | -1.80% | -1.587 | 0.36 |
| kitrap_dff_1 | ff_n40C_1v95 | CLK | fall_transition | 0.02305 | 0.0005 | 0.00986 | 0.01072 | -8.07% | -0.866 | 0.43 |

## Delay and transition tables

One row for each table gives the number of entries compared and its worst entry.

| corner | cell | pin | table | entries | slew ns | load pF | ours ns | ngspice ns | error | error ps | share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 156 | 0.02305 | 0.001279 | 0.02907 | 0.02920 | -0.44% | -0.130 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 156 | 0.02305 | 0.0005 | 0.01383 | 0.01394 | -0.81% | -0.113 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 156 | 0.02305 | 0.0005 | 0.01176 | 0.01221 | -3.69% | -0.451 | 0.23 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 156 | 0.02305 | 0.0005 | 0.00691 | 0.00780 | -11.52% | -0.899 | 0.45 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 156 | 0.01 | 0.0007996 | 0.02230 | 0.02244 | -0.64% | -0.143 | 0.07 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 156 | 0.01 | 0.0007996 | 0.01777 | 0.01784 | -0.45% | -0.079 | 0.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 156 | 0.1225 | 0.0005 | 0.03182 | 0.03212 | -0.93% | -0.298 | 0.15 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 156 | 0.02305 | 0.0007996 | 0.01310 | 0.01368 | -4.25% | -0.582 | 0.29 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.02820 | 0.02793 | +0.96% | +0.269 | 0.13 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 156 | 0.6507 | 0.0005 | 0.03856 | 0.03793 | +1.64% | +0.623 | 0.31 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 156 | 0.01 | 0.0005 | 0.02064 | 0.02100 | -1.71% | -0.359 | 0.18 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 156 | 0.05313 | 0.0007996 | 0.01601 | 0.01660 | -3.55% | -0.590 | 0.29 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 156 | 0.02305 | 0.0005 | 0.03927 | 0.03961 | -0.85% | -0.337 | 0.17 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 156 | 0.05313 | 0.0005 | 0.06326 | 0.06344 | -0.29% | -0.183 | 0.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 156 | 0.4286 | 0.0005 | 0.02101 | 0.02148 | -2.18% | -0.468 | 0.23 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 156 | 0.02305 | 0.0005 | 0.00937 | 0.01029 | -8.94% | -0.920 | 0.46 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | cell_rise | 156 | 0.02305 | 0.0007991 | 0.02982 | 0.02996 | -0.47% | -0.140 | 0.07 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | cell_fall | 156 | 0.01 | 0.003263 | 0.04423 | 0.04414 | +0.21% | +0.091 | 0.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | rise_transition | 156 | 0.05313 | 0.0007991 | 0.02327 | 0.02353 | -1.10% | -0.260 | 0.13 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | fall_transition | 156 | 0.1225 | 0.0005 | 0.03325 | 0.03357 | -0.94% | -0.315 | 0.16 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | cell_rise | 156 | 0.01 | 0.0007991 | 0.03344 | 0.03330 | +0.40% | +0.132 | 0.07 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | cell_fall | 156 | 1.15 | 0.0005 | 0.04498 | 0.04427 | +1.59% | +0.703 | 0.32 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | rise_transition | 156 | 0.1225 | 0.0005 | 0.03717 | 0.03741 | -0.66% | -0.245 | 0.12 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | fall_transition | 156 | 0.1225 | 0.0005 | 0.03053 | 0.03103 | -1.60% | -0.498 | 0.25 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | cell_rise | 156 | 0.01 | 0.0007991 | 0.03888 | 0.03860 | +0.74% | +0.285 | 0.14 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | cell_fall | 156 | 1.32 | 0.0005 | 0.03985 | 0.03737 | +6.62% | +2.473 | 1.24 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | rise_transition | 156 | 0.05313 | 0.0007991 | 0.03320 | 0.03347 | -0.81% | -0.272 | 0.14 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | fall_transition | 156 | 0.6507 | 0.0005 | 0.07433 | 0.07600 | -2.20% | -1.671 | 0.44 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK | cell_rise | 156 | 0.05313 | 0.0005 | 0.18290 | 0.18331 | -0.22% | -0.404 | 0.04 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK | cell_fall | 156 | 0.1225 | 0.0005 | 0.18518 | 0.18546 | -0.15% | -0.279 | 0.03 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK | rise_transition | 156 | 0.1225 | 0.0005 | 0.01481 | 0.01547 | -4.32% | -0.669 | 0.33 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK | fall_transition | 156 | 1.32 | 0.0005 | 0.01089 | 0.01166 | -6.63% | -0.773 | 0.39 |
| tt_025C_1v80 | kitrap_inv_1 | A | cell_rise | 156 | 0.02305 | 0.003528 | 0.03879 | 0.03888 | -0.24% | -0.094 | 0.05 |
| tt_025C_1v80 | kitrap_inv_1 | A | cell_fall | 156 | 0.02305 | 0.0005 | 0.01646 | 0.01634 | +0.77% | +0.127 | 0.06 |
| tt_025C_1v80 | kitrap_inv_1 | A | rise_transition | 156 | 0.02305 | 0.0005 | 0.01405 | 0.01448 | -2.96% | -0.429 | 0.21 |
| tt_025C_1v80 | kitrap_inv_1 | A | fall_transition | 156 | 0.01 | 0.0008149 | 0.00786 | 0.00851 | -7.63% | -0.650 | 0.32 |
| tt_025C_1v80 | kitrap_nand2_1 | A | cell_rise | 156 | 0.02305 | 0.001327 | 0.02940 | 0.02950 | -0.35% | -0.104 | 0.05 |
| tt_025C_1v80 | kitrap_nand2_1 | A | cell_fall | 156 | 0.05313 | 0.0008147 | 0.03564 | 0.03558 | +0.20% | +0.069 | 0.03 |
| tt_025C_1v80 | kitrap_nand2_1 | A | rise_transition | 156 | 0.02305 | 0.0005 | 0.01759 | 0.01778 | -1.09% | -0.193 | 0.10 |
| tt_025C_1v80 | kitrap_nand2_1 | A | fall_transition | 156 | 0.02305 | 0.0005 | 0.01589 | 0.01635 | -2.80% | -0.458 | 0.23 |
| tt_025C_1v80 | kitrap_nand2_1 | B | cell_rise | 156 | 0.01 | 0.0008147 | 0.02833 | 0.02817 | +0.57% | +0.160 | 0.08 |
| tt_025C_1v80 | kitrap_nand2_1 | B | cell_fall | 156 | 0.1225 | 0.0005 | 0.04877 | 0.04835 | +0.87% | +0.421 | 0.17 |
| tt_025C_1v80 | kitrap_nand2_1 | B | rise_transition | 156 | 0.05313 | 0.001327 | 0.03260 | 0.03279 | -0.57% | -0.186 | 0.09 |
| tt_025C_1v80 | kitrap_nand2_1 | B | fall_transition | 156 | 0.1225 | 0.0005 | 0.02718 | 0.02764 | -1.68% | -0.464 | 0.23 |
| tt_025C_1v80 | kitrap_nand3_1 | A | cell_rise | 156 | 0.02305 | 0.0008 | 0.02937 | 0.02943 | -0.22% | -0.066 | 0.03 |
| tt_025C_1v80 | kitrap_nand3_1 | A | cell_fall | 156 | 0.01 | 0.0005 | 0.03103 | 0.03095 | +0.26% | +0.080 | 0.04 |
| tt_025C_1v80 | kitrap_nand3_1 | A | rise_transition | 156 | 0.02305 | 0.002048 | 0.03406 | 0.03389 | +0.50% | +0.171 | 0.09 |
| tt_025C_1v80 | kitrap_nand3_1 | A | fall_transition | 156 | 0.05313 | 0.0008 | 0.03411 | 0.03433 | -0.65% | -0.224 | 0.11 |
| tt_025C_1v80 | kitrap_nand3_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.02995 | 0.02983 | +0.38% | +0.115 | 0.06 |
| tt_025C_1v80 | kitrap_nand3_1 | B | cell_fall | 156 | 0.01 | 0.0008 | 0.04161 | 0.04125 | +0.87% | +0.359 | 0.17 |
| tt_025C_1v80 | kitrap_nand3_1 | B | rise_transition | 156 | 0.05313 | 0.0008 | 0.03236 | 0.03253 | -0.52% | -0.169 | 0.08 |
| tt_025C_1v80 | kitrap_nand3_1 | B | fall_transition | 156 | 0.2823 | 0.0005 | 0.05971 | 0.06025 | -0.90% | -0.542 | 0.18 |
| tt_025C_1v80 | kitrap_nand3_1 | C | cell_rise | 156 | 0.01 | 0.0005 | 0.03423 | 0.03401 | +0.65% | +0.220 | 0.11 |
| tt_025C_1v80 | kitrap_nand3_1 | C | cell_fall | 156 | 0.4286 | 0.0005 | 0.09562 | 0.09394 | +1.78% | +1.673 | 0.36 |
| tt_025C_1v80 | kitrap_nand3_1 | C | rise_transition | 156 | 0.1225 | 0.005242 | 0.07953 | 0.07934 | +0.24% | +0.190 | 0.05 |
| tt_025C_1v80 | kitrap_nand3_1 | C | fall_transition | 156 | 0.6507 | 0.0005 | 0.08665 | 0.08824 | -1.80% | -1.587 | 0.36 |
| tt_025C_1v80 | kitrap_dff_1 | CLK | cell_rise | 156 | 0.05313 | 0.00357 | 0.20894 | 0.20916 | -0.11% | -0.222 | 0.02 |
| tt_025C_1v80 | kitrap_dff_1 | CLK | cell_fall | 156 | 0.05313 | 0.0008173 | 0.17144 | 0.17155 | -0.06% | -0.109 | 0.01 |
| tt_025C_1v80 | kitrap_dff_1 | CLK | rise_transition | 156 | 0.02305 | 0.0005 | 0.01763 | 0.01810 | -2.60% | -0.470 | 0.24 |
| tt_025C_1v80 | kitrap_dff_1 | CLK | fall_transition | 156 | 0.988 | 0.0005 | 0.01279 | 0.01346 | -4.95% | -0.666 | 0.33 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 156 | 0.01 | 0.002956 | 0.05058 | 0.05041 | +0.34% | +0.170 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 156 | 0.01 | 0.00461 | 0.03542 | 0.03527 | +0.43% | +0.152 | 0.08 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 156 | 0.05313 | 0.0005 | 0.01889 | 0.01918 | -1.52% | -0.291 | 0.15 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 156 | 0.01 | 0.0005 | 0.00704 | 0.00778 | -9.44% | -0.734 | 0.37 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 156 | 0.05313 | 0.0007791 | 0.04993 | 0.05006 | -0.26% | -0.132 | 0.05 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 156 | 0.01 | 0.001892 | 0.03843 | 0.03831 | +0.31% | +0.121 | 0.06 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 156 | 0.05313 | 0.0005 | 0.02170 | 0.02196 | -1.17% | -0.258 | 0.13 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 156 | 0.02305 | 0.0005 | 0.01755 | 0.01783 | -1.57% | -0.279 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.03805 | 0.03777 | +0.76% | +0.286 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 156 | 1.32 | 0.0005 | 0.12627 | 0.12575 | +0.42% | +0.522 | 0.08 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 156 | 0.1225 | 0.001214 | 0.04525 | 0.04504 | +0.45% | +0.204 | 0.09 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 156 | 0.2823 | 0.0005 | 0.04279 | 0.04308 | -0.68% | -0.293 | 0.14 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 156 | 0.05313 | 0.0005 | 0.06927 | 0.06948 | -0.30% | -0.205 | 0.06 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 156 | 0.01 | 0.0005 | 0.06529 | 0.06515 | +0.21% | +0.136 | 0.04 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 156 | 1.32 | 0.001167 | 0.05115 | 0.05075 | +0.79% | +0.400 | 0.16 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 156 | 0.01 | 0.0005 | 0.01394 | 0.01455 | -4.15% | -0.604 | 0.30 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A | cell_rise | 156 | 0.05313 | 0.0005 | 0.04992 | 0.05005 | -0.26% | -0.130 | 0.05 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A | cell_fall | 156 | 0.01 | 0.0007657 | 0.04066 | 0.04053 | +0.33% | +0.132 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A | rise_transition | 156 | 0.2823 | 0.0007657 | 0.07009 | 0.06972 | +0.53% | +0.369 | 0.11 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A | fall_transition | 156 | 0.1225 | 0.0005 | 0.04419 | 0.04433 | -0.33% | -0.145 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.04201 | 0.04184 | +0.41% | +0.171 | 0.08 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B | cell_fall | 156 | 0.01 | 0.0005 | 0.04865 | 0.04842 | +0.46% | +0.221 | 0.09 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B | rise_transition | 156 | 0.02305 | 0.0005 | 0.03195 | 0.03213 | -0.53% | -0.172 | 0.09 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B | fall_transition | 156 | 0.1225 | 0.0005 | 0.04046 | 0.04059 | -0.34% | -0.137 | 0.07 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C | cell_rise | 156 | 0.01 | 0.0005 | 0.04839 | 0.04809 | +0.62% | +0.300 | 0.12 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C | cell_fall | 156 | 1.5 | 0.0005 | 0.18743 | 0.18550 | +1.04% | +1.929 | 0.21 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C | rise_transition | 156 | 0.2823 | 0.0007657 | 0.07446 | 0.07413 | +0.45% | +0.331 | 0.09 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C | fall_transition | 156 | 1.5 | 0.0005 | 0.15007 | 0.15153 | -0.96% | -1.461 | 0.19 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK | cell_rise | 156 | 0.05313 | 0.0007799 | 0.29933 | 0.29962 | -0.10% | -0.288 | 0.02 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK | cell_fall | 156 | 0.05313 | 0.0007799 | 0.26701 | 0.26724 | -0.09% | -0.228 | 0.02 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK | rise_transition | 156 | 0.02305 | 0.0005 | 0.02123 | 0.02164 | -1.89% | -0.409 | 0.20 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK | fall_transition | 156 | 0.02305 | 0.0005 | 0.01576 | 0.01629 | -3.28% | -0.535 | 0.27 |
| ss_100C_1v60 | kitrap_inv_1 | A | cell_rise | 156 | 0.02305 | 0.000799 | 0.02863 | 0.02874 | -0.40% | -0.116 | 0.06 |
| ss_100C_1v60 | kitrap_inv_1 | A | cell_fall | 156 | 0.01 | 0.005211 | 0.04166 | 0.04152 | +0.34% | +0.140 | 0.07 |
| ss_100C_1v60 | kitrap_inv_1 | A | rise_transition | 156 | 0.05313 | 0.0005 | 0.02414 | 0.02433 | -0.77% | -0.188 | 0.09 |
| ss_100C_1v60 | kitrap_inv_1 | A | fall_transition | 156 | 0.02305 | 0.0005 | 0.01089 | 0.01154 | -5.68% | -0.656 | 0.33 |
| ss_100C_1v60 | kitrap_nand2_1 | A | cell_rise | 156 | 0.01 | 0.003127 | 0.04563 | 0.04555 | +0.19% | +0.087 | 0.04 |
| ss_100C_1v60 | kitrap_nand2_1 | A | cell_fall | 156 | 0.01 | 0.00125 | 0.04134 | 0.04123 | +0.27% | +0.112 | 0.05 |
| ss_100C_1v60 | kitrap_nand2_1 | A | rise_transition | 156 | 0.01 | 0.00125 | 0.03136 | 0.03121 | +0.50% | +0.156 | 0.08 |
| ss_100C_1v60 | kitrap_nand2_1 | A | fall_transition | 156 | 0.05313 | 0.0005 | 0.02909 | 0.02931 | -0.74% | -0.218 | 0.11 |
| ss_100C_1v60 | kitrap_nand2_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.03410 | 0.03391 | +0.57% | +0.194 | 0.10 |
| ss_100C_1v60 | kitrap_nand2_1 | B | cell_fall | 156 | 0.01 | 0.0005 | 0.04100 | 0.04087 | +0.33% | +0.135 | 0.07 |
| ss_100C_1v60 | kitrap_nand2_1 | B | rise_transition | 156 | 0.2823 | 0.0005 | 0.07920 | 0.07894 | +0.33% | +0.264 | 0.07 |
| ss_100C_1v60 | kitrap_nand2_1 | B | fall_transition | 156 | 0.05313 | 0.00125 | 0.03677 | 0.03692 | -0.42% | -0.155 | 0.08 |
| ss_100C_1v60 | kitrap_nand3_1 | A | cell_rise | 156 | 0.01 | 0.002738 | 0.04657 | 0.04647 | +0.22% | +0.103 | 0.04 |
| ss_100C_1v60 | kitrap_nand3_1 | A | cell_fall | 156 | 0.01 | 0.0005 | 0.05433 | 0.05422 | +0.22% | +0.118 | 0.04 |
| ss_100C_1v60 | kitrap_nand3_1 | A | rise_transition | 156 | 0.02305 | 0.0007649 | 0.03221 | 0.03202 | +0.62% | +0.198 | 0.10 |
| ss_100C_1v60 | kitrap_nand3_1 | A | fall_transition | 156 | 0.2823 | 0.00117 | 0.09740 | 0.09712 | +0.29% | +0.282 | 0.06 |
| ss_100C_1v60 | kitrap_nand3_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.03869 | 0.03854 | +0.39% | +0.151 | 0.08 |
| ss_100C_1v60 | kitrap_nand3_1 | B | cell_fall | 156 | 0.01 | 0.0005 | 0.06847 | 0.06821 | +0.39% | +0.264 | 0.08 |
| ss_100C_1v60 | kitrap_nand3_1 | B | rise_transition | 156 | 0.2823 | 0.002738 | 0.10895 | 0.10855 | +0.37% | +0.407 | 0.07 |
| ss_100C_1v60 | kitrap_nand3_1 | B | fall_transition | 156 | 1.5 | 0.05366 | 1.03187 | 1.02962 | +0.22% | +2.250 | 0.04 |
| ss_100C_1v60 | kitrap_nand3_1 | C | cell_rise | 156 | 0.01 | 0.0005 | 0.04336 | 0.04314 | +0.51% | +0.218 | 0.10 |
| ss_100C_1v60 | kitrap_nand3_1 | C | cell_fall | 156 | 0.01 | 0.0005 | 0.07453 | 0.07416 | +0.50% | +0.369 | 0.10 |
| ss_100C_1v60 | kitrap_nand3_1 | C | rise_transition | 156 | 0.2823 | 0.004188 | 0.12293 | 0.12245 | +0.40% | +0.486 | 0.08 |
| ss_100C_1v60 | kitrap_nand3_1 | C | fall_transition | 156 | 1.15 | 0.0005 | 0.14421 | 0.14488 | -0.46% | -0.663 | 0.09 |
| ss_100C_1v60 | kitrap_dff_1 | CLK | cell_rise | 156 | 0.05313 | 0.005274 | 0.32932 | 0.32943 | -0.03% | -0.111 | 0.01 |
| ss_100C_1v60 | kitrap_dff_1 | CLK | cell_fall | 156 | 0.01 | 0.000801 | 0.24402 | 0.24381 | +0.09% | +0.211 | 0.02 |
| ss_100C_1v60 | kitrap_dff_1 | CLK | rise_transition | 156 | 0.05313 | 0.0005 | 0.02513 | 0.02543 | -1.17% | -0.297 | 0.15 |
| ss_100C_1v60 | kitrap_dff_1 | CLK | fall_transition | 156 | 0.05313 | 0.0005 | 0.01910 | 0.01957 | -2.41% | -0.471 | 0.24 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | cell_rise | 156 | 0.01 | 0.0008066 | 0.01696 | 0.01710 | -0.84% | -0.144 | 0.07 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | cell_fall | 156 | 0.02305 | 0.0005 | 0.00934 | 0.00944 | -1.10% | -0.104 | 0.05 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | rise_transition | 156 | 0.02305 | 0.0008066 | 0.01374 | 0.01426 | -3.65% | -0.520 | 0.26 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | fall_transition | 156 | 0.02305 | 0.0008066 | 0.00716 | 0.00827 | -13.44% | -1.112 | 0.56 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | cell_rise | 156 | 0.01 | 0.0005 | 0.01673 | 0.01701 | -1.64% | -0.279 | 0.14 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | cell_fall | 156 | 0.02305 | 0.0005 | 0.01395 | 0.01409 | -0.93% | -0.132 | 0.07 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | rise_transition | 156 | 0.02305 | 0.0005 | 0.01313 | 0.01369 | -4.05% | -0.555 | 0.28 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | fall_transition | 156 | 0.05313 | 0.0008062 | 0.01552 | 0.01623 | -4.41% | -0.717 | 0.36 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.02471 | 0.02455 | +0.63% | +0.156 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | cell_fall | 156 | 0.4286 | 0.0008062 | 0.00984 | 0.00956 | +2.92% | +0.279 | 0.14 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | rise_transition | 156 | 0.02305 | 0.0005 | 0.01848 | 0.01887 | -2.07% | -0.391 | 0.20 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | fall_transition | 156 | 0.01 | 0.0005 | 0.00674 | 0.00743 | -9.35% | -0.695 | 0.35 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | cell_rise | 156 | 0.05313 | 0.0005 | 0.03507 | 0.03551 | -1.24% | -0.442 | 0.22 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | cell_fall | 156 | 0.02305 | 0.001271 | 0.04284 | 0.04302 | -0.42% | -0.181 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | rise_transition | 156 | 0.1225 | 0.0005 | 0.01311 | 0.01386 | -5.41% | -0.750 | 0.38 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | fall_transition | 156 | 0.01 | 0.0005 | 0.00744 | 0.00855 | -12.95% | -1.107 | 0.55 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A | cell_rise | 156 | 0.01 | 0.0005 | 0.01873 | 0.01899 | -1.38% | -0.262 | 0.13 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A | cell_fall | 156 | 0.6507 | 0.0005 | -0.00591 | -0.00585 | -1.06% | -0.062 | 0.03 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A | rise_transition | 156 | 0.01 | 0.0005 | 0.01447 | 0.01467 | -1.36% | -0.199 | 0.10 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A | fall_transition | 156 | 0.05313 | 0.0005 | 0.01791 | 0.01853 | -3.34% | -0.618 | 0.31 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B | cell_rise | 156 | 0.05313 | 0.0008058 | 0.04569 | 0.04580 | -0.22% | -0.102 | 0.04 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B | cell_fall | 156 | 0.2823 | 0.0005 | 0.02810 | 0.02767 | +1.55% | +0.429 | 0.21 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B | rise_transition | 156 | 0.05313 | 0.0005 | 0.02437 | 0.02478 | -1.65% | -0.408 | 0.20 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B | fall_transition | 156 | 0.05313 | 0.0005 | 0.01709 | 0.01768 | -3.37% | -0.595 | 0.30 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C | cell_rise | 156 | 0.01 | 0.0005 | 0.03279 | 0.03255 | +0.75% | +0.243 | 0.12 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C | cell_fall | 156 | 0.4286 | 0.0005 | 0.02150 | 0.02039 | +5.46% | +1.114 | 0.56 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C | rise_transition | 156 | 0.02305 | 0.0005 | 0.02684 | 0.02711 | -0.98% | -0.266 | 0.13 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C | fall_transition | 156 | 0.2823 | 0.0005 | 0.03926 | 0.04006 | -1.99% | -0.795 | 0.40 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK | cell_rise | 156 | 0.02305 | 0.0005 | 0.11732 | 0.11778 | -0.39% | -0.462 | 0.08 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK | cell_fall | 156 | 0.02305 | 0.0005 | 0.11164 | 0.11204 | -0.35% | -0.392 | 0.07 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK | rise_transition | 156 | 0.05313 | 0.0005 | 0.01244 | 0.01318 | -5.62% | -0.741 | 0.37 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK | fall_transition | 156 | 0.2823 | 0.0005 | 0.00915 | 0.01009 | -9.39% | -0.947 | 0.47 |
| ff_n40C_1v95 | kitrap_inv_1 | A | cell_rise | 156 | 0.02305 | 0.002217 | 0.02766 | 0.02778 | -0.43% | -0.120 | 0.06 |
| ff_n40C_1v95 | kitrap_inv_1 | A | cell_fall | 156 | 0.02305 | 0.0005 | 0.01132 | 0.01120 | +1.05% | +0.118 | 0.06 |
| ff_n40C_1v95 | kitrap_inv_1 | A | rise_transition | 156 | 0.05313 | 0.0005 | 0.02034 | 0.02076 | -2.03% | -0.422 | 0.21 |
| ff_n40C_1v95 | kitrap_inv_1 | A | fall_transition | 156 | 0.02305 | 0.0005 | 0.00744 | 0.00864 | -13.91% | -1.202 | 0.60 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | cell_rise | 156 | 0.01 | 0.0005 | 0.01682 | 0.01698 | -0.97% | -0.165 | 0.08 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | cell_fall | 156 | 0.05313 | 0.0005 | 0.02159 | 0.02151 | +0.38% | +0.082 | 0.04 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | rise_transition | 156 | 0.02305 | 0.0005 | 0.01560 | 0.01589 | -1.78% | -0.283 | 0.14 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | fall_transition | 156 | 0.05313 | 0.0005 | 0.01704 | 0.01760 | -3.19% | -0.561 | 0.28 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | cell_rise | 156 | 0.01 | 0.0005 | 0.02310 | 0.02296 | +0.63% | +0.145 | 0.07 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | cell_fall | 156 | 0.2823 | 0.0005 | 0.02797 | 0.02755 | +1.52% | +0.420 | 0.21 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | rise_transition | 156 | 0.01 | 0.0005 | 0.01972 | 0.01994 | -1.14% | -0.227 | 0.11 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | fall_transition | 156 | 0.02305 | 0.0008213 | 0.01184 | 0.01247 | -5.00% | -0.624 | 0.31 |
| ff_n40C_1v95 | kitrap_dff_1 | CLK | cell_rise | 156 | 0.1225 | 0.001359 | 0.15130 | 0.15163 | -0.22% | -0.332 | 0.04 |
| ff_n40C_1v95 | kitrap_dff_1 | CLK | cell_fall | 156 | 0.01 | 0.0008244 | 0.11114 | 0.11134 | -0.18% | -0.200 | 0.04 |
| ff_n40C_1v95 | kitrap_dff_1 | CLK | rise_transition | 156 | 0.01 | 0.0005 | 0.01407 | 0.01481 | -5.00% | -0.740 | 0.37 |
| ff_n40C_1v95 | kitrap_dff_1 | CLK | fall_transition | 156 | 0.02305 | 0.0005 | 0.00986 | 0.01072 | -8.07% | -0.866 | 0.43 |

## Internal energy tables

These have no bound, so the worst entry is the one with the largest difference.

| corner | cell | pin | table | entries | slew ns | load pF | ours pJ | ngspice pJ | error | error fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | rise_power | 156 | 1.5 | 0.1404 | 0.00512 | 0.00517 | -1.00% | -0.052 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A | fall_power | 156 | 0.02305 | 0.0005 | -0.00204 | -0.00197 | -3.22% | -0.063 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 156 | 1.5 | 0.1398 | 0.00551 | 0.00559 | -1.43% | -0.080 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 156 | 0.02305 | 0.0005 | -0.00140 | -0.00137 | -2.14% | -0.029 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 156 | 1.5 | 0.1398 | 0.00785 | 0.00791 | -0.71% | -0.056 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 156 | 0.02305 | 0.0005 | -0.00126 | -0.00132 | +4.89% | +0.065 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | rise_power | 156 | 1.5 | 0.113 | 0.00429 | 0.00437 | -1.63% | -0.071 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | A | fall_power | 156 | 0.2823 | 0.001234 | 0.00743 | 0.00745 | -0.28% | -0.021 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | rise_power | 156 | 1.5 | 0.139 | 0.00590 | 0.00597 | -1.24% | -0.074 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A | fall_power | 156 | 0.05313 | 0.0005 | -0.00097 | -0.00095 | -1.45% | -0.014 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | rise_power | 156 | 1.5 | 0.139 | 0.00826 | 0.00831 | -0.61% | -0.051 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B | fall_power | 156 | 1.5 | 0.0005 | 0.00019 | 0.00022 | -16.69% | -0.037 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | rise_power | 156 | 1.5 | 0.139 | 0.01049 | 0.01057 | -0.73% | -0.077 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C | fall_power | 156 | 1.5 | 0.0005 | -0.00017 | -0.00011 | -57.02% | -0.063 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK | rise_power | 156 | 1.5 | 0.1421 | 0.01961 | 0.01966 | -0.28% | -0.055 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK | fall_power | 156 | 0.01 | 0.0008006 | 0.02033 | 0.02036 | -0.14% | -0.029 |
| tt_025C_1v80 | kitrap_inv_1 | A | rise_power | 156 | 1.5 | 0.1756 | 0.00789 | 0.00799 | -1.16% | -0.092 |
| tt_025C_1v80 | kitrap_inv_1 | A | fall_power | 156 | 0.02305 | 0.0005 | -0.00131 | -0.00126 | -3.91% | -0.049 |
| tt_025C_1v80 | kitrap_nand2_1 | A | rise_power | 156 | 1.5 | 0.175 | 0.00805 | 0.00813 | -1.04% | -0.085 |
| tt_025C_1v80 | kitrap_nand2_1 | A | fall_power | 156 | 0.01 | 0.0005 | 0.00051 | 0.00056 | -8.17% | -0.046 |
| tt_025C_1v80 | kitrap_nand2_1 | B | rise_power | 156 | 1.5 | 0.175 | 0.01064 | 0.01075 | -1.03% | -0.111 |
| tt_025C_1v80 | kitrap_nand2_1 | B | fall_power | 156 | 0.02305 | 0.0005 | 0.00038 | 0.00032 | +20.10% | +0.064 |
| tt_025C_1v80 | kitrap_nand3_1 | A | rise_power | 156 | 1.5 | 0.1407 | 0.00842 | 0.00850 | -0.95% | -0.080 |
| tt_025C_1v80 | kitrap_nand3_1 | A | fall_power | 156 | 0.01 | 0.0008 | 0.00208 | 0.00211 | -1.41% | -0.030 |
| tt_025C_1v80 | kitrap_nand3_1 | B | rise_power | 156 | 1.5 | 0.1407 | 0.01109 | 0.01117 | -0.67% | -0.075 |
| tt_025C_1v80 | kitrap_nand3_1 | B | fall_power | 156 | 1.5 | 0.0005 | 0.00670 | 0.00677 | -0.96% | -0.065 |
| tt_025C_1v80 | kitrap_nand3_1 | C | rise_power | 156 | 1.5 | 0.1407 | 0.01365 | 0.01372 | -0.52% | -0.071 |
| tt_025C_1v80 | kitrap_nand3_1 | C | fall_power | 156 | 1.5 | 0.0005 | 0.00629 | 0.00644 | -2.34% | -0.151 |
| tt_025C_1v80 | kitrap_dff_1 | CLK | rise_power | 156 | 1.5 | 0.182 | 0.02755 | 0.02767 | -0.43% | -0.119 |
| tt_025C_1v80 | kitrap_dff_1 | CLK | fall_power | 156 | 0.01 | 0.0005 | 0.02522 | 0.02531 | -0.36% | -0.091 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | rise_power | 156 | 1.5 | 0.1034 | 0.00393 | 0.00396 | -0.90% | -0.036 |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A | fall_power | 156 | 0.05313 | 0.0005 | -0.00164 | -0.00162 | -1.47% | -0.024 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 156 | 1.5 | 0.1025 | 0.00427 | 0.00431 | -0.75% | -0.032 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 156 | 0.01 | 0.0005 | -0.00073 | -0.00071 | -2.48% | -0.018 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 156 | 1.5 | 0.1025 | 0.00606 | 0.00611 | -0.71% | -0.044 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 156 | 0.02305 | 0.0007791 | -0.00076 | -0.00077 | +2.28% | +0.018 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | rise_power | 156 | 1.5 | 0.081 | 0.00241 | 0.00244 | -1.29% | -0.031 |
| ss_100C_1v60 | sky130_fd_sc_hd__buf_1 | A | fall_power | 156 | 0.02305 | 0.05301 | 0.00643 | 0.00642 | +0.12% | +0.007 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A | rise_power | 156 | 1.5 | 0.08322 | 0.00453 | 0.00456 | -0.74% | -0.034 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A | fall_power | 156 | 0.02305 | 0.0005 | -0.00035 | -0.00036 | +2.91% | +0.011 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B | rise_power | 156 | 1.5 | 0.08322 | 0.00636 | 0.00640 | -0.58% | -0.037 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B | fall_power | 156 | 0.02305 | 0.001796 | -0.00014 | -0.00013 | -8.75% | -0.011 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C | rise_power | 156 | 1.5 | 0.08322 | 0.00811 | 0.00814 | -0.32% | -0.026 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C | fall_power | 156 | 0.01 | 0.0005 | -0.00012 | -0.00010 | -24.10% | -0.023 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK | rise_power | 156 | 1.5 | 0.1037 | 0.01440 | 0.01443 | -0.24% | -0.034 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK | fall_power | 156 | 0.01 | 0.0007799 | 0.01571 | 0.01572 | -0.09% | -0.015 |
| ss_100C_1v60 | kitrap_inv_1 | A | rise_power | 156 | 1.5 | 0.1387 | 0.00547 | 0.00555 | -1.39% | -0.077 |
| ss_100C_1v60 | kitrap_inv_1 | A | fall_power | 156 | 0.01 | 0.000799 | -0.00056 | -0.00053 | -5.42% | -0.029 |
| ss_100C_1v60 | kitrap_nand2_1 | A | rise_power | 156 | 1.5 | 0.1223 | 0.00575 | 0.00581 | -0.91% | -0.053 |
| ss_100C_1v60 | kitrap_nand2_1 | A | fall_power | 156 | 0.01 | 0.0005 | 0.00083 | 0.00086 | -2.97% | -0.025 |
| ss_100C_1v60 | kitrap_nand2_1 | B | rise_power | 156 | 1.5 | 0.1223 | 0.00782 | 0.00788 | -0.85% | -0.067 |
| ss_100C_1v60 | kitrap_nand2_1 | B | fall_power | 156 | 0.01 | 0.00125 | 0.00092 | 0.00095 | -2.68% | -0.025 |
| ss_100C_1v60 | kitrap_nand3_1 | A | rise_power | 156 | 1.5 | 0.08208 | 0.00609 | 0.00612 | -0.48% | -0.029 |
| ss_100C_1v60 | kitrap_nand3_1 | A | fall_power | 156 | 0.01 | 0.0007649 | 0.00222 | 0.00224 | -0.82% | -0.018 |
| ss_100C_1v60 | kitrap_nand3_1 | B | rise_power | 156 | 1.5 | 0.08208 | 0.00820 | 0.00824 | -0.45% | -0.037 |
| ss_100C_1v60 | kitrap_nand3_1 | B | fall_power | 156 | 0.01 | 0.0005 | 0.00225 | 0.00228 | -1.60% | -0.036 |
| ss_100C_1v60 | kitrap_nand3_1 | C | rise_power | 156 | 1.5 | 0.08208 | 0.01020 | 0.01024 | -0.36% | -0.037 |
| ss_100C_1v60 | kitrap_nand3_1 | C | fall_power | 156 | 0.01 | 0.0007649 | 0.00225 | 0.00228 | -1.26% | -0.029 |
| ss_100C_1v60 | kitrap_dff_1 | CLK | rise_power | 156 | 1.5 | 0.1428 | 0.02005 | 0.02014 | -0.46% | -0.092 |
| ss_100C_1v60 | kitrap_dff_1 | CLK | fall_power | 156 | 0.01 | 0.005274 | 0.02074 | 0.02076 | -0.11% | -0.022 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | rise_power | 156 | 1.5 | 0.1553 | 0.00691 | 0.00699 | -1.08% | -0.075 |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | A | fall_power | 156 | 0.01 | 0.0005 | -0.00224 | -0.00219 | -2.14% | -0.047 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | rise_power | 156 | 1.5 | 0.1544 | 0.00725 | 0.00732 | -0.93% | -0.068 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | A | fall_power | 156 | 0.02305 | 0.0005 | -0.00182 | -0.00177 | -3.12% | -0.055 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | rise_power | 156 | 1.5 | 0.1544 | 0.01003 | 0.01011 | -0.73% | -0.073 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | B | fall_power | 156 | 0.02305 | 0.0005 | -0.00169 | -0.00159 | -6.78% | -0.108 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | rise_power | 156 | 0.02305 | 0.001271 | 0.00276 | 0.00266 | +3.94% | +0.105 |
| ff_n40C_1v95 | sky130_fd_sc_hd__buf_1 | A | fall_power | 156 | 0.1225 | 0.0005 | 0.00873 | 0.00879 | -0.60% | -0.053 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A | rise_power | 156 | 1.5 | 0.1535 | 0.00761 | 0.00767 | -0.82% | -0.063 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A | fall_power | 156 | 0.02305 | 0.0005 | -0.00114 | -0.00110 | -3.98% | -0.044 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B | rise_power | 156 | 1.5 | 0.1535 | 0.01040 | 0.01047 | -0.71% | -0.074 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B | fall_power | 156 | 1.5 | 0.0005 | 0.00388 | 0.00395 | -1.63% | -0.064 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C | rise_power | 156 | 1.5 | 0.1535 | 0.01312 | 0.01318 | -0.45% | -0.059 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C | fall_power | 156 | 1.5 | 0.0005 | 0.00338 | 0.00352 | -3.85% | -0.136 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK | rise_power | 156 | 1.5 | 0.1584 | 0.02694 | 0.02706 | -0.43% | -0.116 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK | fall_power | 156 | 0.01 | 0.0008079 | 0.02415 | 0.02429 | -0.56% | -0.135 |
| ff_n40C_1v95 | kitrap_inv_1 | A | rise_power | 156 | 1.5 | 0.1931 | 0.01273 | 0.01281 | -0.57% | -0.073 |
| ff_n40C_1v95 | kitrap_inv_1 | A | fall_power | 156 | 0.02305 | 0.0005 | -0.00180 | -0.00172 | -4.61% | -0.079 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | rise_power | 156 | 1.5 | 0.1929 | 0.01219 | 0.01231 | -0.94% | -0.115 |
| ff_n40C_1v95 | kitrap_nand2_1 | A | fall_power | 156 | 0.01 | 0.002216 | 0.00029 | 0.00033 | -10.39% | -0.034 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | rise_power | 156 | 1.5 | 0.1929 | 0.01536 | 0.01543 | -0.48% | -0.074 |
| ff_n40C_1v95 | kitrap_nand2_1 | B | fall_power | 156 | 1.32 | 0.0005 | 0.01528 | 0.01538 | -0.68% | -0.105 |
| ff_n40C_1v95 | kitrap_dff_1 | CLK | rise_power | 156 | 1.5 | 0.2019 | 0.03935 | 0.03951 | -0.41% | -0.163 |
| ff_n40C_1v95 | kitrap_dff_1 | CLK | fall_power | 156 | 0.01 | 0.0005 | 0.02894 | 0.02920 | -0.88% | -0.258 |

## Setup, hold and pulse width

Both engines ran the same lockstep search on the same probe deck. The bound is 5 ps for setup and hold and the larger of 5% and 2 ps for pulse widths. The slews are the data's and the clock's (ns), and a pulse has the clock's alone.

| corner | cell | constraint | entries | slews ns | ours ns | ngspice ns | error ps | share |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | pulse high | 3 | 0.01 | 0.09961 | 0.10059 | -0.98 | 0.19 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | pulse low | 3 | 0.01 | 0.12891 | 0.12891 | +0.00 | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | setup rise | 9 | 0.01 / 1.5 | 0.04395 | 0.04297 | +0.98 | 0.20 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | setup fall | 9 | 1.5 / 0.01 | 0.54395 | 0.54492 | -0.98 | 0.20 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | hold rise | 9 | 0.01 / 0.01 | -0.02051 | -0.02051 | +0.00 | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | hold fall | 9 | 1.5 / 0.01 | -0.45801 | -0.45898 | +0.98 | 0.20 |
| tt_025C_1v80 | kitrap_dff_1 | pulse high | 3 | 0.01 | 0.10742 | 0.10742 | +0.00 | 0.00 |
| tt_025C_1v80 | kitrap_dff_1 | pulse low | 3 | 0.01 | 0.13086 | 0.13086 | +0.00 | 0.00 |
| tt_025C_1v80 | kitrap_dff_1 | setup rise | 9 | 1.5 / 1.5 | 0.13867 | 0.13965 | -0.98 | 0.20 |
| tt_025C_1v80 | kitrap_dff_1 | setup fall | 9 | 1.5 / 0.01 | 0.46582 | 0.46680 | -0.98 | 0.20 |
| tt_025C_1v80 | kitrap_dff_1 | hold rise | 9 | 0.01 / 1.5 | -0.00293 | -0.00195 | -0.98 | 0.20 |
| tt_025C_1v80 | kitrap_dff_1 | hold fall | 9 | 0.01 / 0.01 | -0.04102 | -0.04102 | +0.00 | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | pulse high | 3 | 0.01 | 0.17480 | 0.17480 | +0.00 | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | pulse low | 3 | 0.01 | 0.22266 | 0.22266 | +0.00 | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | setup rise | 9 | 0.01 / 0.5 | 0.00000 | -0.00098 | +0.98 | 0.20 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | setup fall | 9 | 0.01 / 1.5 | -0.11426 | -0.11523 | +0.98 | 0.20 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | hold rise | 9 | 0.01 / 0.5 | 0.01660 | 0.01758 | -0.98 | 0.20 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | hold fall | 9 | 0.5 / 1.5 | -0.06250 | -0.06152 | -0.98 | 0.20 |
| ss_100C_1v60 | kitrap_dff_1 | pulse high | 3 | 0.01 | 0.17480 | 0.17480 | +0.00 | 0.00 |
| ss_100C_1v60 | kitrap_dff_1 | pulse low | 3 | 0.01 | 0.20898 | 0.20898 | +0.00 | 0.00 |
| ss_100C_1v60 | kitrap_dff_1 | setup rise | 9 | 0.5 / 0.01 | 0.25879 | 0.25977 | -0.98 | 0.20 |
| ss_100C_1v60 | kitrap_dff_1 | setup fall | 9 | 0.01 / 1.5 | -0.16016 | -0.16113 | +0.98 | 0.20 |
| ss_100C_1v60 | kitrap_dff_1 | hold rise | 9 | 0.01 / 1.5 | 0.11035 | 0.11133 | -0.98 | 0.20 |
| ss_100C_1v60 | kitrap_dff_1 | hold fall | 9 | 0.5 / 0.5 | -0.11621 | -0.11523 | -0.98 | 0.20 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | pulse high | 3 | 0.01 | 0.06152 | 0.06250 | -0.98 | 0.31 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | pulse low | 3 | 0.01 | 0.08789 | 0.08789 | +0.00 | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | setup rise | 9 | 0.01 / 1.5 | 0.11230 | 0.11133 | +0.98 | 0.20 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | setup fall | 9 | 0.01 / 1.5 | 0.21289 | 0.21191 | +0.98 | 0.20 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | hold rise | 9 | 1.5 / 1.5 | 0.04688 | 0.04590 | +0.98 | 0.20 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | hold fall | 9 | 0.5 / 0.01 | -0.19336 | -0.19434 | +0.98 | 0.20 |
| ff_n40C_1v95 | kitrap_dff_1 | pulse high | 3 | 0.01 | 0.07129 | 0.07129 | +0.00 | 0.00 |
| ff_n40C_1v95 | kitrap_dff_1 | pulse low | 3 | 0.01 | 0.08789 | 0.08789 | +0.00 | 0.00 |
| ff_n40C_1v95 | kitrap_dff_1 | setup rise | 9 | 0.01 / 0.01 | 0.02930 | 0.02930 | +0.00 | 0.00 |
| ff_n40C_1v95 | kitrap_dff_1 | setup fall | 9 | 0.01 / 0.01 | 0.05859 | 0.05859 | +0.00 | 0.00 |
| ff_n40C_1v95 | kitrap_dff_1 | hold rise | 9 | 1.5 / 0.01 | -0.01367 | -0.01465 | +0.98 | 0.20 |
| ff_n40C_1v95 | kitrap_dff_1 | hold fall | 9 | 0.5 / 0.01 | -0.16992 | -0.17090 | +0.98 | 0.20 |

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
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A rise_capacitance | pF | 0.0020566 | 0.0020556 | +0.05% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | A fall_capacitance | pF | 0.0020569 | 0.0020568 | +0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B rise_capacitance | pF | 0.0020302 | 0.002021 | +0.45% | 0.09 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | B fall_capacitance | pF | 0.0020012 | 0.0020011 | +0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C rise_capacitance | pF | 0.0020267 | 0.0020164 | +0.51% | 0.10 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | C fall_capacitance | pF | 0.0019961 | 0.0019952 | +0.05% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage !A&!B&!C | nW | 5.5871e-05 | 5.5857e-05 | +0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage A&!B&!C | nW | 9.2133e-05 | 9.2132e-05 | +0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage !A&B&!C | nW | 7.7662e-05 | 7.7567e-05 | +0.12% | 0.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage A&B&!C | nW | 0.00023844 | 0.00023858 | -0.06% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage !A&!B&C | nW | 5.8671e-05 | 5.8684e-05 | -0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage A&!B&C | nW | 0.00020824 | 0.00020832 | -0.04% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage !A&B&C | nW | 0.00022159 | 0.00022174 | -0.07% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand3_1 | leakage A&B&C | nW | 0.0081737 | 0.0081737 | -0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK rise_capacitance | pF | 0.0013315 | 0.0013302 | +0.10% | 0.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | CLK fall_capacitance | pF | 0.0013304 | 0.0013314 | -0.08% | 0.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | D rise_capacitance | pF | 0.0010904 | 0.0010917 | -0.12% | 0.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | D fall_capacitance | pF | 0.0010904 | 0.0010903 | +0.00% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | leakage !CLK&!D&!Q | nW | 0.01672 | 0.016729 | -0.06% | 0.01 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | leakage !CLK&D&Q | nW | 0.014136 | 0.014139 | -0.02% | 0.00 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | leakage CLK&!D&Q | nW | 0.010335 | 0.010339 | -0.04% | 0.01 |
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
| tt_025C_1v80 | kitrap_nand3_1 | A rise_capacitance | pF | 0.0021427 | 0.0021418 | +0.04% | 0.01 |
| tt_025C_1v80 | kitrap_nand3_1 | A fall_capacitance | pF | 0.002143 | 0.0021422 | +0.04% | 0.01 |
| tt_025C_1v80 | kitrap_nand3_1 | B rise_capacitance | pF | 0.0021169 | 0.0021087 | +0.39% | 0.08 |
| tt_025C_1v80 | kitrap_nand3_1 | B fall_capacitance | pF | 0.0020863 | 0.0020865 | -0.01% | 0.00 |
| tt_025C_1v80 | kitrap_nand3_1 | C rise_capacitance | pF | 0.0021137 | 0.0021032 | +0.50% | 0.10 |
| tt_025C_1v80 | kitrap_nand3_1 | C fall_capacitance | pF | 0.002081 | 0.0020808 | +0.01% | 0.00 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage !A&!B&!C | nW | 9.7373e-06 | 9.7046e-06 | +0.34% | 0.07 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage A&!B&!C | nW | 1.7598e-05 | 1.7627e-05 | -0.16% | 0.03 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage !A&B&!C | nW | 1.7957e-05 | 1.8001e-05 | -0.24% | 0.05 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage A&B&!C | nW | 0.00015201 | 0.00015215 | -0.09% | 0.02 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage !A&!B&C | nW | 1.7482e-05 | 1.7525e-05 | -0.24% | 0.05 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage A&!B&C | nW | 0.00015697 | 0.00015699 | -0.01% | 0.00 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage !A&B&C | nW | 0.00020481 | 0.00020496 | -0.07% | 0.01 |
| tt_025C_1v80 | kitrap_nand3_1 | leakage A&B&C | nW | 1.5132 | 1.5132 | -0.00% | 0.00 |
| tt_025C_1v80 | kitrap_dff_1 | CLK rise_capacitance | pF | 0.0013736 | 0.0013737 | -0.01% | 0.00 |
| tt_025C_1v80 | kitrap_dff_1 | CLK fall_capacitance | pF | 0.0013737 | 0.001373 | +0.05% | 0.01 |
| tt_025C_1v80 | kitrap_dff_1 | D rise_capacitance | pF | 0.0011074 | 0.0011099 | -0.23% | 0.05 |
| tt_025C_1v80 | kitrap_dff_1 | D fall_capacitance | pF | 0.0011074 | 0.0011074 | +0.00% | 0.00 |
| tt_025C_1v80 | kitrap_dff_1 | leakage !CLK&!D&!Q | nW | 1.0202 | 1.0201 | +0.02% | 0.00 |
| tt_025C_1v80 | kitrap_dff_1 | leakage !CLK&D&Q | nW | 0.72683 | 0.72699 | -0.02% | 0.00 |
| tt_025C_1v80 | kitrap_dff_1 | leakage CLK&!D&Q | nW | 0.73808 | 0.73818 | -0.01% | 0.00 |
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
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A rise_capacitance | pF | 0.0020052 | 0.0020057 | -0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | A fall_capacitance | pF | 0.0020056 | 0.0020055 | +0.01% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B rise_capacitance | pF | 0.0019773 | 0.0019737 | +0.18% | 0.04 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | B fall_capacitance | pF | 0.0019484 | 0.0019482 | +0.01% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C rise_capacitance | pF | 0.0019739 | 0.0019708 | +0.15% | 0.03 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | C fall_capacitance | pF | 0.001942 | 0.0019414 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage !A&!B&!C | nW | 0.00035544 | 0.00035688 | -0.40% | 0.08 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage A&!B&!C | nW | 0.00063736 | 0.00063778 | -0.07% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage !A&B&!C | nW | 0.00065099 | 0.00065116 | -0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage A&B&!C | nW | 0.003374 | 0.0033742 | -0.01% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage !A&!B&C | nW | 0.00062876 | 0.00062894 | -0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage A&!B&C | nW | 0.0034626 | 0.0034625 | +0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage !A&B&C | nW | 0.004523 | 0.004523 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand3_1 | leakage A&B&C | nW | 0.0033139 | 0.003314 | -0.00% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK rise_capacitance | pF | 0.0012876 | 0.0012864 | +0.10% | 0.02 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | CLK fall_capacitance | pF | 0.0012876 | 0.0012873 | +0.02% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | D rise_capacitance | pF | 0.0010443 | 0.0010446 | -0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | D fall_capacitance | pF | 0.0010442 | 0.0010439 | +0.03% | 0.01 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | leakage !CLK&!D&!Q | nW | 0.010569 | 0.010568 | +0.02% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | leakage !CLK&D&Q | nW | 0.01385 | 0.013853 | -0.02% | 0.00 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfxtp_1 | leakage CLK&!D&Q | nW | 0.013586 | 0.013595 | -0.06% | 0.01 |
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
| ss_100C_1v60 | kitrap_nand3_1 | A rise_capacitance | pF | 0.0021021 | 0.0021021 | +0.00% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | A fall_capacitance | pF | 0.0021024 | 0.0021021 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | B rise_capacitance | pF | 0.0020734 | 0.0020704 | +0.15% | 0.03 |
| ss_100C_1v60 | kitrap_nand3_1 | B fall_capacitance | pF | 0.0020442 | 0.002044 | +0.01% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | C rise_capacitance | pF | 0.0020696 | 0.0020646 | +0.24% | 0.05 |
| ss_100C_1v60 | kitrap_nand3_1 | C fall_capacitance | pF | 0.002038 | 0.0020374 | +0.03% | 0.01 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage !A&!B&!C | nW | 0.0033198 | 0.0033207 | -0.03% | 0.01 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage A&!B&!C | nW | 0.0044276 | 0.0044262 | +0.03% | 0.01 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage !A&B&!C | nW | 0.0038792 | 0.0038784 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage A&B&!C | nW | 0.0076532 | 0.0076533 | -0.00% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage !A&!B&C | nW | 0.0034309 | 0.0034307 | +0.01% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage A&!B&C | nW | 0.0066853 | 0.0066859 | -0.01% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage !A&B&C | nW | 0.0067087 | 0.0067087 | -0.00% | 0.00 |
| ss_100C_1v60 | kitrap_nand3_1 | leakage A&B&C | nW | 8.4682 | 8.4682 | +0.00% | 0.00 |
| ss_100C_1v60 | kitrap_dff_1 | CLK rise_capacitance | pF | 0.0013416 | 0.001341 | +0.04% | 0.01 |
| ss_100C_1v60 | kitrap_dff_1 | CLK fall_capacitance | pF | 0.0013416 | 0.0013413 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_dff_1 | D rise_capacitance | pF | 0.0010703 | 0.0010708 | -0.04% | 0.01 |
| ss_100C_1v60 | kitrap_dff_1 | D fall_capacitance | pF | 0.0010704 | 0.00107 | +0.04% | 0.01 |
| ss_100C_1v60 | kitrap_dff_1 | leakage !CLK&!D&!Q | nW | 6.3193 | 6.3207 | -0.02% | 0.00 |
| ss_100C_1v60 | kitrap_dff_1 | leakage !CLK&D&Q | nW | 4.5115 | 4.5106 | +0.02% | 0.00 |
| ss_100C_1v60 | kitrap_dff_1 | leakage CLK&!D&Q | nW | 4.6178 | 4.6169 | +0.02% | 0.00 |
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
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A rise_capacitance | pF | 0.0020966 | 0.0020968 | -0.01% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | A fall_capacitance | pF | 0.0020969 | 0.0020963 | +0.03% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B rise_capacitance | pF | 0.0020681 | 0.0020567 | +0.55% | 0.11 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | B fall_capacitance | pF | 0.0020422 | 0.0020423 | -0.01% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C rise_capacitance | pF | 0.0020639 | 0.0020508 | +0.64% | 0.13 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | C fall_capacitance | pF | 0.0020367 | 0.0020361 | +0.03% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage !A&!B&!C | nW | 2.4859e-05 | 2.4742e-05 | +0.47% | 0.09 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage A&!B&!C | nW | 6.2408e-05 | 6.2293e-05 | +0.18% | 0.04 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage !A&B&!C | nW | 2.5214e-05 | 2.5143e-05 | +0.28% | 0.06 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage A&B&!C | nW | 0.00010156 | 0.00010152 | +0.04% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage !A&!B&C | nW | 2.4859e-05 | 2.4742e-05 | +0.47% | 0.09 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage A&!B&C | nW | 6.2776e-05 | 6.2735e-05 | +0.07% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage !A&B&C | nW | 2.5615e-05 | 2.5614e-05 | +0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand3_1 | leakage A&B&C | nW | 0.02839 | 0.02839 | -0.00% | 0.00 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK rise_capacitance | pF | 0.001366 | 0.0013639 | +0.15% | 0.03 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | CLK fall_capacitance | pF | 0.0013676 | 0.0013658 | +0.13% | 0.03 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | D rise_capacitance | pF | 0.0011286 | 0.0011319 | -0.30% | 0.06 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | D fall_capacitance | pF | 0.0011286 | 0.0011291 | -0.05% | 0.01 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | leakage !CLK&!D&!Q | nW | 0.043999 | 0.044046 | -0.11% | 0.02 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | leakage !CLK&D&Q | nW | 0.035609 | 0.035644 | -0.10% | 0.02 |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfxtp_1 | leakage CLK&!D&Q | nW | 0.026657 | 0.02668 | -0.09% | 0.02 |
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
| ff_n40C_1v95 | kitrap_dff_1 | CLK rise_capacitance | pF | 0.001402 | 0.0014011 | +0.07% | 0.01 |
| ff_n40C_1v95 | kitrap_dff_1 | CLK fall_capacitance | pF | 0.0014021 | 0.001402 | +0.00% | 0.00 |
| ff_n40C_1v95 | kitrap_dff_1 | D rise_capacitance | pF | 0.0011381 | 0.0011375 | +0.05% | 0.01 |
| ff_n40C_1v95 | kitrap_dff_1 | D fall_capacitance | pF | 0.0011381 | 0.0011377 | +0.03% | 0.01 |
| ff_n40C_1v95 | kitrap_dff_1 | leakage !CLK&!D&!Q | nW | 0.21503 | 0.21505 | -0.01% | 0.00 |
| ff_n40C_1v95 | kitrap_dff_1 | leakage !CLK&D&Q | nW | 0.15639 | 0.1564 | -0.01% | 0.00 |
| ff_n40C_1v95 | kitrap_dff_1 | leakage CLK&!D&Q | nW | 0.15484 | 0.15486 | -0.01% | 0.00 |
