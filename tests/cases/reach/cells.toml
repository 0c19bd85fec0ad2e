# The cells of cells/cells.toml at the smallest slews and loads of their grid. Pin capacitance is taken
# at the fourth slew and third load, so the grid keeps that many.

[grid]
transition = [0.01, 0.02305, 0.05313, 0.1225]
load = [0.0005, 0.001335, 0.003565]
max_transition = 1.5
load_limit = 1.0

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
source = "kit"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
source = "kit"
footprint = "sky130_fd_sc_hd__nand2_1"
output = "Y"
function = "!(A&B)"

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
source = "kit"
footprint = "sky130_fd_sc_hd__buf_1"
output = "X"
function = "A"

[[cell]]
name = "kitrap_inv_1"
source = "cells/kitrap_inv_1.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_nand2_1"
source = "cells/kitrap_nand2_1.sp"
footprint = "sky130_fd_sc_hd__nand2_1"
output = "Y"
function = "!(A&B)"
