* special nfet of tt
.param special_factor = 1.0
