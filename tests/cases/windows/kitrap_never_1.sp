* A buffer that is only a resistor into a capacitor, 1 us, so that its output never settles in any window
.subckt kitrap_never_1 A VGND VNB VPB VPWR X
R1 A X 1meg
C1 X VGND 1p
.ends
