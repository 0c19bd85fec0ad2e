* kitrap_sram16x1 write of 1 into word 0 and read of word 0: bitline split at SAE

* supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* clock edges at 6 ns (cycle 1, write) and 12 ns (cycle 2, read)
Vclk clk 0 PULSE(0 {vdd} 5.95n 0.1n 0.1n 2.9n 6n)
Vwe we 0 PWL(0 {vdd} 10.45n {vdd} 10.55n 0)

* ADDR = 0, DIN = 1
xdut clk vgnd vgnd vgnd vgnd vpwr we vgnd vgnd vpwr vpwr dout kitrap_sram16x1
Cload dout 0 5f

* words at 0
* Word 0 starts at 0 so that the write flips it. The other words hold the opposite of the read,
* so the leakage of their pass gates pulls on BL, the side that the read keeps high.
.ic v(xdut.x_column.x_row0.q)=0 v(xdut.x_column.x_row0.qb)={vdd} v(xdut.x_column.x_row1.q)=0 v(xdut.x_column.x_row1.qb)={vdd}
.ic v(xdut.x_column.x_row2.q)=0 v(xdut.x_column.x_row2.qb)={vdd} v(xdut.x_column.x_row3.q)=0 v(xdut.x_column.x_row3.qb)={vdd}
.ic v(xdut.x_column.x_row4.q)=0 v(xdut.x_column.x_row4.qb)={vdd} v(xdut.x_column.x_row5.q)=0 v(xdut.x_column.x_row5.qb)={vdd}
.ic v(xdut.x_column.x_row6.q)=0 v(xdut.x_column.x_row6.qb)={vdd} v(xdut.x_column.x_row7.q)=0 v(xdut.x_column.x_row7.qb)={vdd}
.ic v(xdut.x_column.x_row8.q)=0 v(xdut.x_column.x_row8.qb)={vdd} v(xdut.x_column.x_row9.q)=0 v(xdut.x_column.x_row9.qb)={vdd}
.ic v(xdut.x_column.x_row10.q)=0 v(xdut.x_column.x_row10.qb)={vdd} v(xdut.x_column.x_row11.q)=0 v(xdut.x_column.x_row11.qb)={vdd}
.ic v(xdut.x_column.x_row12.q)=0 v(xdut.x_column.x_row12.qb)={vdd} v(xdut.x_column.x_row13.q)=0 v(xdut.x_column.x_row13.qb)={vdd}
.ic v(xdut.x_column.x_row14.q)=0 v(xdut.x_column.x_row14.qb)={vdd} v(xdut.x_column.x_row15.q)=0 v(xdut.x_column.x_row15.qb)={vdd}

* flip-flops before the first edge, DOUT low
.ic v(xdut.x_register.x_addr0.m)=0 v(xdut.x_register.x_addr0.m_b)={vdd} v(xdut.x_register.x_addr0.s)=0 v(xdut.x_register.x_addr0.s_b)={vdd}
.ic v(xdut.x_register.x_addr1.m)=0 v(xdut.x_register.x_addr1.m_b)={vdd} v(xdut.x_register.x_addr1.s)=0 v(xdut.x_register.x_addr1.s_b)={vdd}
.ic v(xdut.x_register.x_addr2.m)=0 v(xdut.x_register.x_addr2.m_b)={vdd} v(xdut.x_register.x_addr2.s)=0 v(xdut.x_register.x_addr2.s_b)={vdd}
.ic v(xdut.x_register.x_addr3.m)=0 v(xdut.x_register.x_addr3.m_b)={vdd} v(xdut.x_register.x_addr3.s)=0 v(xdut.x_register.x_addr3.s_b)={vdd}
.ic v(xdut.x_register.x_din.m)={vdd} v(xdut.x_register.x_din.m_b)=0 v(xdut.x_register.x_din.s)=0 v(xdut.x_register.x_din.s_b)={vdd}
.ic v(xdut.x_register.x_we.m)={vdd} v(xdut.x_register.x_we.m_b)=0 v(xdut.x_register.x_we.s)=0 v(xdut.x_register.x_we.s_b)={vdd}
.ic v(xdut.x_output.held)=0 v(xdut.x_output.held_b)={vdd}

.tran 50p 18n 0 20p

* bitlines at SAE, DOUT at the end of the read
.meas tran bl_v FIND v(xdut.bl) WHEN v(xdut.sae)={vdd/2} RISE=1 TD=12n
.meas tran blb_v FIND v(xdut.blb) WHEN v(xdut.sae)={vdd/2} RISE=1 TD=12n
.meas tran bl_split_mv param='(bl_v-blb_v)*1000'
.meas tran dout_v FIND v(dout) AT=17.7n
.end
