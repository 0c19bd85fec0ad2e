.param sw_cap = 1.0
