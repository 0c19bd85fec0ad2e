* kitrap_multiplied_1: a wider inverter written with m= on an own subcircuit, which must stop
.subckt kitrap_multiplied_1 A VGND VNB VPB VPWR Y
x_wide A VGND VNB VPB VPWR Y kitrap_leaf_1 m=2
.ends kitrap_multiplied_1
