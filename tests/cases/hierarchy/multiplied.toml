# An inverter with m= on an own subcircuit at tt; its m= must stop the plan

[[configuration]]
name = "hierarchy"
cells = ["kitrap_multiplied_1"]
corners = ["tt_025C_1v80_deep"]

[[corner]]
name = "tt_025C_1v80_deep"
process = "tt"
vdd = 1.80
temp = 25

