* Flat netlist of the kit's inverter, in the form that kitrap writes, for the port tests
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
x0 vgnd a y vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.0 as=0.0 pd=0.0 ps=0.0
x1 vpwr a y vpb sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1 ad=0.0 as=0.0 pd=0.0 ps=0.0
.ends sky130_fd_sc_hd__inv_1
