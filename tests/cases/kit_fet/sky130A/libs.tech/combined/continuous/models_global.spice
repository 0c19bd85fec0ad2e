.option scale=1.0u
.param global_factor = 1.0
