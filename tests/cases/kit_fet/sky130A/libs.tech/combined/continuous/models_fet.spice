* FET models
.param fet_factor = 1.0
