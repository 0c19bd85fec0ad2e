* gmin spelled in capitals, with spaces about the sign
.OPTIONS nopage reltol=1e-6 GMIN = 1e-19 abstol=1e-15
.end
