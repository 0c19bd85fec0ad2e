* kitrap_twice_1: instances a subcircuit that two other cells' files both define
.subckt kitrap_twice_1 A VGND VNB VPB VPWR Y
x_shared A VGND VNB VPB VPWR Y kitrap_shared
.ends kitrap_twice_1
