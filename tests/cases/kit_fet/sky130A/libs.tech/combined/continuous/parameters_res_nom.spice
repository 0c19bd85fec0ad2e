.param sw_rsh_res = 1.0
