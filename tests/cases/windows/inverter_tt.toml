# One job: the kit inverter at tt

[[configuration]]
name = "inverter"
cells = ["sky130_fd_sc_hd__inv_1"]
corners = ["tt_025C_1v80"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
