* gmin of zero
.option nopage reltol=1e-6 gmin=0
.end
