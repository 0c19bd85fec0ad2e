* Legacy models of fs, without the special nfet
.include "all.spice"
