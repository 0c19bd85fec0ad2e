* gmin with a letter O for a zero
.option nopage reltol=1e-6 gmin=1e-2O
.end
