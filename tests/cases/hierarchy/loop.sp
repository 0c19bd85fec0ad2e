* kitrap_loop_1: two subcircuits that instance each other
.subckt kitrap_loop_1 A VGND VNB VPB VPWR Y
x_outer A VGND VNB VPB VPWR Y kitrap_ring_a
.ends kitrap_loop_1

.subckt kitrap_ring_a A VGND VNB VPB VPWR Y
x_inner A VGND VNB VPB VPWR Y kitrap_ring_b
.ends kitrap_ring_a

.subckt kitrap_ring_b A VGND VNB VPB VPWR Y
x_back A VGND VNB VPB VPWR Y kitrap_ring_a
.ends kitrap_ring_b
