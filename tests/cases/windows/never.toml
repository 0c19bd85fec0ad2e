# One job: the buffer whose output never settles, at tt

[[configuration]]
name = "never"
cells = ["kitrap_never_1"]
corners = ["tt_025C_1v80"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
