* kitrap_dff_1 behind a 100 kohm, 20 fF filter on D, so that its setup lies beyond 2 ns

* A contacted diffusion reaches 0.29 um past the gate: area w*0.29, perimeter 2*(w+0.29).
* The node inside each clocked inverter's stack is 0.21 um long with no contact, and each of
* its two fets takes half of it: area w*0.105, perimeter w+0.21.
* Both latches hold through a clocked inverter, which is off while its transmission gate writes.
* The nfets that the kit's dfxtp_1 draws 0.36 um wide as special nfets are 0.42 um here, the
* least width that the nfet_01v8 model accepts.
* m and s carry the stored value of D, m_b and s_b its complement, and Q equals s.
.subckt dff_slow_data CLK D VGND VNB VPB VPWR Q

* clock buffer
XCBN clk_b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBP clk_b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XCN clk_buf clk_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP clk_buf clk_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* input filter and inverter
Rslow D d_late 100k
Cslow d_late VGND 20f
XDN d_b d_late VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP d_b d_late VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, open while CLK is low
XMTN m_b clk_b d_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP m_b clk_buf d_b VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN m m_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMP m m_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* master feedback, on while CLK is high
XMFP m_up m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XMFPC m_b clk_b m_up VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XMFNC m_b clk_buf m_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XMFN m_down m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* slave, open while CLK is high
XSTN s clk_buf m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP s clk_b m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN s_b s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSP s_b s VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slave feedback, on while CLK is low
XSFP s_up s_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XSFPC s clk_buf s_up VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XSFNC s clk_b s_down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XSFN s_down s_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* output
XQN Q s_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XQP Q s_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dff_slow_data
