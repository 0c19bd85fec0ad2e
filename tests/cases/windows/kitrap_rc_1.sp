* A buffer that is only a resistor into a capacitor, 1 ns, so that its output takes a while to settle
.subckt kitrap_rc_1 A VGND VNB VPB VPWR X
R1 A X 1k
C1 X VGND 1p
.ends
