# Resistor-capacitor buffers for the window tests, read with this folder as the working directory

[grid]
transition = [0.01, 0.1]
load = [0.0005, 0.001]
max_transition = 1.5
load_limit = 1.0

[[cell]]
name = "kitrap_rc_1"
source = "kitrap_rc_1.sp"
footprint = "sky130_fd_sc_hd__buf_1"
output = "X"
function = "A"

[[cell]]
name = "kitrap_never_1"
source = "kitrap_never_1.sp"
footprint = "sky130_fd_sc_hd__buf_1"
output = "X"
function = "A"
