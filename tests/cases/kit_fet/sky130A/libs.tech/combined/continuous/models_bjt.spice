* BJT models
.param bjt_factor = 1.0
