Four idle 6T cells on a precharged bitline pair, each set by .ic from a parameter of its member
.temp 25

* every drain and source reaches 0.29 um past the gate, so its area is w*0.29 and its perimeter 2*(w+0.29)
.subckt cell6t bl blb wl vdd vss
Xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cbl bl 0 0.2f
Cblb blb 0 0.2f
.ends cell6t

.param vdd=1.8
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vwl wl 0 0
Vpcb pcb 0 0
Xpre_bl bl pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_blb blb pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrow0 bl blb wl vdd vss cell6t
Xrow1 bl blb wl vdd vss cell6t
Xrow2 bl blb wl vdd vss cell6t
Xrow3 bl blb wl vdd vss cell6t
* row 1 stores the parameter's value in q, and the other rows store a 1 in q
.param stored=0 high=1.8
.ic v(xrow0.q)=1.8 v(xrow0.qb)=0
.ic v(xrow1.q)={stored*high} v(xrow1.qb)={(1-stored)*high}
.ic v(xrow2.q)=1.8 v(xrow2.qb)=0
.ic v(xrow3.q)=1.8 v(xrow3.qb)=0

.tran 5p 1n
.meas tran q1 FIND v(xrow1.q) AT=1n
.meas tran qb1 FIND v(xrow1.qb) AT=1n
.end
