# Own cells of the hierarchy tests, read with this folder as the working directory: a two-stage buffer whose
# stages instance a leaf inverter from another cell's file, its flat twin, and cells that must stop

[grid]
transition = [0.01, 0.1]
load = [0.0005, 0.002]
max_transition = 1.5
load_limit = 1.0

[[cell]]
name = "kitrap_buf2_h"
source = "two_level.sp"
footprint = "sky130_fd_sc_hd__buf_1"
output = "X"
function = "A"

[[cell]]
name = "kitrap_buf2_flat"
source = "flat.sp"
footprint = "sky130_fd_sc_hd__buf_1"
output = "X"
function = "A"

[[cell]]
name = "kitrap_leaf_1"
source = "leaf.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_multiplied_1"
source = "multiplied.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_orphan_1"
source = "orphan.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_loop_1"
source = "loop.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_twice_1"
source = "twice.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_spare_a"
source = "spare_a.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"

[[cell]]
name = "kitrap_spare_b"
source = "spare_b.sp"
footprint = "sky130_fd_sc_hd__inv_1"
output = "Y"
function = "!A"
