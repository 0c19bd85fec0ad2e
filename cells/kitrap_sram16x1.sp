* kitrap_sram16x1: 16-word, 1-bit SRAM slice, sky130_fd_pr 1.8 V devices

* A contacted diffusion reaches 0.29 um past the gate: area w*0.29, perimeter 2*(w+0.29).
* A node inside a series stack is 0.21 um long with no contact, and each fet on either side
* takes half of it: area w*0.105, perimeter w+0.21.
* Storage node q is on the BL side: a cell stores 1 when q is high, and a read of 1 discharges BLB.
.subckt kitrap_sram16x1 CLK ADDR[3] ADDR[2] ADDR[1] ADDR[0] DIN WE VGND VNB VPB VPWR DOUT
x_register CLK ADDR[3] ADDR[2] ADDR[1] ADDR[0] DIN WE VGND VNB VPB VPWR clk_int a3 a2 a1 a0 din_q we_q
+ kitrap_sram_register
x_control clk_int we_q VGND VNB VPB VPWR wlen ren kitrap_sram_control
x_decoder a3 a2 a1 a0 wlen VGND VNB VPB VPWR wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2
+ wl1 wl0 kitrap_sram_decoder
x_precharge bl blb clk_int wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 VGND VNB
+ VPB VPWR kitrap_sram_precharge
x_column bl blb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 VGND VNB VPB VPWR
+ kitrap_sram_column
x_write bl blb wlen we_q din_q VGND VNB VPB VPWR kitrap_sram_write
x_detector bl blb ren VGND VNB VPB VPWR sae kitrap_sram_detector
x_sense bl blb sae VGND VNB VPB VPWR sa_p sa_n kitrap_sram_sense
x_output sa_p sa_n VGND VNB VPB VPWR DOUT kitrap_sram_output
.ends kitrap_sram16x1

* 6T cell
.subckt kitrap_sram_cell BL BLB WL VGND VNB VPB VPWR
XPG_BL BL WL q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG_BLB BLB WL qb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD_BL q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPD_BLB qb q VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPU_BL q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU_BLB qb q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kitrap_sram_cell

* 16 rows, each with 0.2 fF of bitline wiring on BL and on BLB
.subckt kitrap_sram_column BL BLB WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ VGND VNB VPB VPWR
x_row0 BL BLB WL0 VGND VNB VPB VPWR kitrap_sram_cell
x_row1 BL BLB WL1 VGND VNB VPB VPWR kitrap_sram_cell
x_row2 BL BLB WL2 VGND VNB VPB VPWR kitrap_sram_cell
x_row3 BL BLB WL3 VGND VNB VPB VPWR kitrap_sram_cell
x_row4 BL BLB WL4 VGND VNB VPB VPWR kitrap_sram_cell
x_row5 BL BLB WL5 VGND VNB VPB VPWR kitrap_sram_cell
x_row6 BL BLB WL6 VGND VNB VPB VPWR kitrap_sram_cell
x_row7 BL BLB WL7 VGND VNB VPB VPWR kitrap_sram_cell
x_row8 BL BLB WL8 VGND VNB VPB VPWR kitrap_sram_cell
x_row9 BL BLB WL9 VGND VNB VPB VPWR kitrap_sram_cell
x_row10 BL BLB WL10 VGND VNB VPB VPWR kitrap_sram_cell
x_row11 BL BLB WL11 VGND VNB VPB VPWR kitrap_sram_cell
x_row12 BL BLB WL12 VGND VNB VPB VPWR kitrap_sram_cell
x_row13 BL BLB WL13 VGND VNB VPB VPWR kitrap_sram_cell
x_row14 BL BLB WL14 VGND VNB VPB VPWR kitrap_sram_cell
x_row15 BL BLB WL15 VGND VNB VPB VPWR kitrap_sram_cell
CBL0 BL VGND 0.2f
CBL1 BL VGND 0.2f
CBL2 BL VGND 0.2f
CBL3 BL VGND 0.2f
CBL4 BL VGND 0.2f
CBL5 BL VGND 0.2f
CBL6 BL VGND 0.2f
CBL7 BL VGND 0.2f
CBL8 BL VGND 0.2f
CBL9 BL VGND 0.2f
CBL10 BL VGND 0.2f
CBL11 BL VGND 0.2f
CBL12 BL VGND 0.2f
CBL13 BL VGND 0.2f
CBL14 BL VGND 0.2f
CBL15 BL VGND 0.2f
CBLB0 BLB VGND 0.2f
CBLB1 BLB VGND 0.2f
CBLB2 BLB VGND 0.2f
CBLB3 BLB VGND 0.2f
CBLB4 BLB VGND 0.2f
CBLB5 BLB VGND 0.2f
CBLB6 BLB VGND 0.2f
CBLB7 BLB VGND 0.2f
CBLB8 BLB VGND 0.2f
CBLB9 BLB VGND 0.2f
CBLB10 BLB VGND 0.2f
CBLB11 BLB VGND 0.2f
CBLB12 BLB VGND 0.2f
CBLB13 BLB VGND 0.2f
CBLB14 BLB VGND 0.2f
CBLB15 BLB VGND 0.2f
.ends kitrap_sram_column

* Precharge and equaliser, on while CLK and every word line are low. Four nor4 gates tell that
* their word lines are low, and a five-high stack turns the pfets on once all four agree. The
* clock's nfet sits at the bottom of the stack: at the top, it shared pch_b's charge with the
* discharged stack as CLK fell, and pch_b dipped to 1.56 V while the word line was still high.
.subckt kitrap_sram_precharge BL BLB CLK WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1
+ WL0 VGND VNB VPB VPWR
XPRE_BL BL pch_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRE_BLB BLB pch_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ BL pch_b BLB VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_clk CLK VGND VNB VPB VPWR clk_b kitrap_inv_1
x_idle0 WL0 WL1 WL2 WL3 VGND VNB VPB VPWR idle0 kitrap_sram_nor4
x_idle1 WL4 WL5 WL6 WL7 VGND VNB VPB VPWR idle1 kitrap_sram_nor4
x_idle2 WL8 WL9 WL10 WL11 VGND VNB VPB VPWR idle2 kitrap_sram_nor4
x_idle3 WL12 WL13 WL14 WL15 VGND VNB VPB VPWR idle3 kitrap_sram_nor4
XN0 pch_b idle0 n1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
XN1 n1 idle1 n2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.105 pd=1.21 ps=1.21
XN2 n2 idle2 n3 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.105 pd=1.21 ps=1.21
XN3 n3 idle3 n4 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.105 pd=1.21 ps=1.21
XNC n4 clk_b VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
XPC pch_b clk_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0 pch_b idle0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 pch_b idle1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 pch_b idle2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 pch_b idle3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kitrap_sram_precharge

* Y is high while all four inputs are low
.subckt kitrap_sram_nor4 A B C D VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
XPB p1 B p2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.105 pd=1.21 ps=1.21
XPC p2 C p3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.105 pd=1.21 ps=1.21
XPD p3 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
.ends kitrap_sram_nor4

* Y is high while both inputs are low
.subckt kitrap_sram_nor2 A B VGND VNB VPB VPWR Y
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=1.21
XPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=1.21 ps=2.58
.ends kitrap_sram_nor2

* Write driver: while WLEN and WE are high, DIN = 0 pulls BL low and DIN = 1 pulls BLB low
.subckt kitrap_sram_write BL BLB WLEN WE DIN VGND VNB VPB VPWR
x_enable WLEN WE VGND VNB VPB VPWR wen_b kitrap_nand2_1
x_data DIN VGND VNB VPB VPWR din_b kitrap_inv_1
x_zero DIN wen_b VGND VNB VPB VPWR write_bl kitrap_sram_nor2
x_one din_b wen_b VGND VNB VPB VPWR write_blb kitrap_sram_nor2
XWR_BL BL write_bl VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWR_BLB BLB write_blb VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kitrap_sram_write

* Bitline detector. The nand of BL and BLB has narrow series nfets and wide pfets, so that it
* trips when either bitline falls to about 0.6 VPWR; SAE follows it only while REN is high.
.subckt kitrap_sram_detector BL BLB REN VGND VNB VPB VPWR SAE
XNA fallen_b BL n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XNB n1 BLB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XPA fallen_b BL VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB fallen_b BLB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x_gate fallen_b REN VGND VNB VPB VPWR sae_b kitrap_nand2_1
x_buffer sae_b VGND VNB VPB VPWR SAE kitrap_inv_1
.ends kitrap_sram_detector

* Latch sense amplifier. SAE low precharges both outputs and both inner nodes high; at SAE
* the side whose bitline is higher pulls its output low (SA_P for BL, that is a stored 1).
.subckt kitrap_sram_sense BL BLB SAE VGND VNB VPB VPWR SA_P SA_N
XTAIL tail SAE VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN_BL inner_p BL tail VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN_BLB inner_n BLB tail VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN_P SA_P SA_N inner_p VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLN_N SA_N SA_P inner_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XLP_P SA_P SA_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP_N SA_N SA_P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRE_P SA_P SAE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRE_N SA_N SAE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRE_IP inner_p SAE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRE_IN inner_n SAE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kitrap_sram_sense

* SR latch set by the sense amplifier's active-low outputs, and the DOUT buffer. Between reads
* both outputs are high and the latch holds DOUT.
.subckt kitrap_sram_output SA_P SA_N VGND VNB VPB VPWR DOUT
x_set SA_P held_b VGND VNB VPB VPWR held kitrap_nand2_1
x_reset SA_N held VGND VNB VPB VPWR held_b kitrap_nand2_1
x_buffer held_b VGND VNB VPB VPWR DOUT kitrap_inv_1
.ends kitrap_sram_output

* WLEN is CLK and CLK delayed past the register and the predecoders, so it rises once the
* address has settled and falls with CLK. REN is WLEN on a read.
.subckt kitrap_sram_control CLK WE VGND VNB VPB VPWR WLEN REN
x_delay0 CLK VGND VNB VPB VPWR d1 kitrap_sram_slow_inv
x_delay1 d1 VGND VNB VPB VPWR d2 kitrap_sram_slow_inv
x_delay2 d2 VGND VNB VPB VPWR d3 kitrap_sram_slow_inv
x_delay3 d3 VGND VNB VPB VPWR clk_late kitrap_sram_slow_inv
x_enable CLK clk_late VGND VNB VPB VPWR wlen_b kitrap_nand2_1
x_wlen0 wlen_b VGND VNB VPB VPWR WLEN kitrap_inv_1
x_wlen1 wlen_b VGND VNB VPB VPWR WLEN kitrap_inv_1
x_wlen2 wlen_b VGND VNB VPB VPWR WLEN kitrap_inv_1
x_wlen3 wlen_b VGND VNB VPB VPWR WLEN kitrap_inv_1
x_read WE VGND VNB VPB VPWR we_b kitrap_inv_1
x_ren WLEN we_b VGND VNB VPB VPWR ren_b kitrap_nand2_1
x_ren_buffer ren_b VGND VNB VPB VPWR REN kitrap_inv_1
.ends kitrap_sram_control

* inverter of the WLEN delay, two fets in series on each side
.subckt kitrap_sram_slow_inv A VGND VNB VPB VPWR Y
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
XP1 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42
.ends kitrap_sram_slow_inv

* Two-level decoder: 2-to-4 predecoders on A1,A0 and on A3,A2, and a nand3 with a word-line
* driver in each row, whose third input is WLEN
.subckt kitrap_sram_decoder A3 A2 A1 A0 WLEN VGND VNB VPB VPWR WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6
+ WL5 WL4 WL3 WL2 WL1 WL0
x_low A1 A0 VGND VNB VPB VPWR low3 low2 low1 low0 kitrap_sram_predecoder
x_high A3 A2 VGND VNB VPB VPWR high3 high2 high1 high0 kitrap_sram_predecoder
x_row0 WLEN low0 high0 VGND VNB VPB VPWR WL0 kitrap_sram_row
x_row1 WLEN low1 high0 VGND VNB VPB VPWR WL1 kitrap_sram_row
x_row2 WLEN low2 high0 VGND VNB VPB VPWR WL2 kitrap_sram_row
x_row3 WLEN low3 high0 VGND VNB VPB VPWR WL3 kitrap_sram_row
x_row4 WLEN low0 high1 VGND VNB VPB VPWR WL4 kitrap_sram_row
x_row5 WLEN low1 high1 VGND VNB VPB VPWR WL5 kitrap_sram_row
x_row6 WLEN low2 high1 VGND VNB VPB VPWR WL6 kitrap_sram_row
x_row7 WLEN low3 high1 VGND VNB VPB VPWR WL7 kitrap_sram_row
x_row8 WLEN low0 high2 VGND VNB VPB VPWR WL8 kitrap_sram_row
x_row9 WLEN low1 high2 VGND VNB VPB VPWR WL9 kitrap_sram_row
x_row10 WLEN low2 high2 VGND VNB VPB VPWR WL10 kitrap_sram_row
x_row11 WLEN low3 high2 VGND VNB VPB VPWR WL11 kitrap_sram_row
x_row12 WLEN low0 high3 VGND VNB VPB VPWR WL12 kitrap_sram_row
x_row13 WLEN low1 high3 VGND VNB VPB VPWR WL13 kitrap_sram_row
x_row14 WLEN low2 high3 VGND VNB VPB VPWR WL14 kitrap_sram_row
x_row15 WLEN low3 high3 VGND VNB VPB VPWR WL15 kitrap_sram_row
.ends kitrap_sram_decoder

* 2-to-4 predecoder: Yk is high when B,A spell k
.subckt kitrap_sram_predecoder B A VGND VNB VPB VPWR Y3 Y2 Y1 Y0
x_a A VGND VNB VPB VPWR a_b kitrap_inv_1
x_b B VGND VNB VPB VPWR b_b kitrap_inv_1
x_nand0 a_b b_b VGND VNB VPB VPWR y0_b kitrap_nand2_1
x_nand1 A b_b VGND VNB VPB VPWR y1_b kitrap_nand2_1
x_nand2 a_b B VGND VNB VPB VPWR y2_b kitrap_nand2_1
x_nand3 A B VGND VNB VPB VPWR y3_b kitrap_nand2_1
x_inv0 y0_b VGND VNB VPB VPWR Y0 kitrap_inv_1
x_inv1 y1_b VGND VNB VPB VPWR Y1 kitrap_inv_1
x_inv2 y2_b VGND VNB VPB VPWR Y2 kitrap_inv_1
x_inv3 y3_b VGND VNB VPB VPWR Y3 kitrap_inv_1
.ends kitrap_sram_predecoder

* row nand3 and word-line driver
.subckt kitrap_sram_row WLEN LOW HIGH VGND VNB VPB VPWR WL
x_nand WLEN LOW HIGH VGND VNB VPB VPWR wl_b kitrap_nand3_1
XN WL wl_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP WL wl_b VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kitrap_sram_row

* Input register: six flip-flops on one clock buffer, which also clocks the rest of the slice
.subckt kitrap_sram_register CLK ADDR[3] ADDR[2] ADDR[1] ADDR[0] DIN WE VGND VNB VPB VPWR CLK_INT A3 A2 A1 A0
+ DIN_Q WE_Q
x_clk0 CLK VGND VNB VPB VPWR clk_b kitrap_inv_1
x_clk1 clk_b VGND VNB VPB VPWR CLK_INT kitrap_inv_1
x_clk2 clk_b VGND VNB VPB VPWR CLK_INT kitrap_inv_1
x_addr3 CLK_INT ADDR[3] VGND VNB VPB VPWR A3 kitrap_dff_1
x_addr2 CLK_INT ADDR[2] VGND VNB VPB VPWR A2 kitrap_dff_1
x_addr1 CLK_INT ADDR[1] VGND VNB VPB VPWR A1 kitrap_dff_1
x_addr0 CLK_INT ADDR[0] VGND VNB VPB VPWR A0 kitrap_dff_1
x_din CLK_INT DIN VGND VNB VPB VPWR DIN_Q kitrap_dff_1
x_we CLK_INT WE VGND VNB VPB VPWR WE_Q kitrap_dff_1
.ends kitrap_sram_register
