* One resistor for each place a model file gives a number; 1000mil is 0.0254 as a literal, 1 in numparam

.subckt sky130_fd_pr__res_bare a b
r1 a b rbare l=1 w=1
.model rbare r rsh=1000mil
.ends sky130_fd_pr__res_bare

.subckt sky130_fd_pr__res_braced a b
r1 a b rbraced l=1 w=1
.model rbraced r rsh={1000mil}
.ends sky130_fd_pr__res_braced

.subckt sky130_fd_pr__res_quoted a b
r1 a b rquoted l=1 w=1
.model rquoted r rsh='1000mil'
.ends sky130_fd_pr__res_quoted

.subckt sky130_fd_pr__res_section a b
r1 a b rsection l=1 w=1
.model rsection r rsh={pbare}
.ends sky130_fd_pr__res_section

.subckt sky130_fd_pr__res_name a b
r1 a b rname l=1 w=1
.model rname r rsh=pbare
.ends sky130_fd_pr__res_name

.subckt sky130_fd_pr__res_default a b rv=1000mil
r1 a b rdefault l=1 w=1
.model rdefault r rsh={rv}
.ends sky130_fd_pr__res_default

.subckt sky130_fd_pr__res_local a b
.param rl=1000mil
r1 a b rlocal l=1 w=1
.model rlocal r rsh={rl}
.ends sky130_fd_pr__res_local
