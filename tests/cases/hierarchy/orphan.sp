* kitrap_orphan_1: instances a subcircuit that no file of the cell list defines
.subckt kitrap_orphan_1 A VGND VNB VPB VPWR Y
x_gone A VGND VNB VPB VPWR Y kitrap_missing_1
.ends kitrap_orphan_1
