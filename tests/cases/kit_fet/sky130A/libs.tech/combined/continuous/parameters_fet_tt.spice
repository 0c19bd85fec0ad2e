.param sw_vth0_nfet = 0.0
