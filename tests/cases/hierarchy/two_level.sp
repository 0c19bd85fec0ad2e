* kitrap_buf2_h: two stages of this file, each holding kitrap_leaf_1 of leaf.sp
.subckt kitrap_buf2_h A VGND VNB VPB VPWR X
x_first A mid VGND VNB VPB VPWR kitrap_stage
x_second mid X VGND VNB VPB VPWR kitrap_stage
.ends kitrap_buf2_h

.subckt kitrap_stage IN OUT VGND VNB VPB VPWR
x_cell IN VGND VNB VPB VPWR OUT kitrap_leaf_1
.ends kitrap_stage
