* gmin on two option lines
.option nopage gmin=1e-20
.options reltol=1e-6 gmin=1e-19
.end
