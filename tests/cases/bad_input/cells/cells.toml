# Own cells with faults for the bad-input tests, read with this folder's parent as the working directory

[grid]
transition = [0.01, 0.05]
load = [0.0005, 0.005]
max_transition = 1.5
load_limit = 1.0

[[cell]]
name = "kitrap_garbled_1"
source = "cells/kitrap_garbled_1.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_badmodel_1"
source = "cells/kitrap_badmodel_1.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"
