* Small library for the reading of the suffix mil in model files

.lib tt
.param pbare=1000mil
.include models.spice
.endl tt
