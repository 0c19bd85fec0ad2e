# The kit inverter with the cell list's slowest slew, on a reduced grid. The pin capacitance runs take
# the fourth slew and the third load, so the grid keeps four by three.

[grid]
transition = [0.01, 0.05, 0.2, 1.5]
load = [0.0005, 0.005, 0.02]
max_transition = 1.5
load_limit = 1.0

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
source = "kit"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"
