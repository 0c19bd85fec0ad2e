* option line without gmin, and gmin named only in a comment
* .option gmin=1e-20
.option nopage reltol=1e-6 abstol=1e-15 vntol=1e-9
.end
