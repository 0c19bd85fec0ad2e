# The two-level buffer at tt with a trap on a device that is not there

[[configuration]]
name = "hierarchy"
cells = ["kitrap_buf2_h", "kitrap_buf2_flat"]
corners = ["tt_025C_1v80_deep"]

[[corner]]
name = "tt_025C_1v80_deep"
process = "tt"
vdd = 1.80
temp = 25

[[corner.trap]]
cell = "kitrap_buf2_h"
device = "x_second.x_cell.XQ"
count = 300
