* ${title}
.lib "${models}" ${process}
.temp ${temp}

* Every drain and source is a contacted diffusion reaching 0.29 um past the gate, as in cells/, so its
* area is w*0.29 and its perimeter 2*(w+0.29).
.subckt cell6t bl blb wl vdd vss
Xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bitline wire of one row
Cbl bl 0 0.2f
Cblb blb 0 0.2f
.ends cell6t

.param vdd=${vdd} edge=50p
.param idle=0.2n release=0.3n
.param precharge=0.4n flip=1.0n write=1.6n recharge=2.8n
.param read=4n sample=0.1n

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* At t = 0 every word line is high and the write driver pulls BLB low, so the operating point itself
* writes q = 1 into every cell. With no .ic line, a column of idle cells would start at their
* metastable point, where the two engines may settle either way. From there the word lines fall, the
* bitlines are precharged, row 5 is written to q = 0, the bitlines are precharged again and row 5 is read.
Vwl_idle wl_idle 0 PWL(0 {vdd} {idle} {vdd} {idle+edge} 0)
Vwl5 wl5 0 PWL(0 {vdd} {idle} {vdd} {idle+edge} 0 {write} 0 {write+edge} {vdd} {write+1n} {vdd}
+ {write+1n+edge} 0 {read} 0 {read+edge} {vdd})
Vwe we 0 PWL(0 {vdd} {release} {vdd} {release+edge} 0 {write-0.1n} 0 {write-0.1n+edge} {vdd}
+ {write+1.1n} {vdd} {write+1.1n+edge} 0)
Vdin din 0 PWL(0 {vdd} {flip} {vdd} {flip+edge} 0)
Vdinb dinb 0 PWL(0 0 {flip} 0 {flip+edge} {vdd})
Vpcb pcb 0 PWL(0 {vdd} {precharge} {vdd} {precharge+edge} 0 {precharge+1n} 0 {precharge+1n+edge} {vdd}
+ {recharge} {vdd} {recharge+edge} 0 {recharge+1n} 0 {recharge+1n+edge} {vdd})

* precharge and equaliser
Xpre_bl bl pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpre_blb blb pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xeq bl pcb blb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Write driver: BL low under WE and DINB, BLB low under WE and DIN. It is sized to overpower all 16
* cells at once for the write at t = 0. At W 4 ngspice finds a second operating point, with every cell
* holding q = 0 against the driver, and from W 5 on it finds only the written state.
Xwe_bl bl we wbl vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdin_bl wbl dinb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xwe_blb blb we wblb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdin_blb wblb din vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rows, the ones other than 5 on one idle word line
Xrow0 bl blb wl_idle vdd vss cell6t
Xrow1 bl blb wl_idle vdd vss cell6t
Xrow2 bl blb wl_idle vdd vss cell6t
Xrow3 bl blb wl_idle vdd vss cell6t
Xrow4 bl blb wl_idle vdd vss cell6t
Xrow5 bl blb wl5 vdd vss cell6t
Xrow6 bl blb wl_idle vdd vss cell6t
Xrow7 bl blb wl_idle vdd vss cell6t
Xrow8 bl blb wl_idle vdd vss cell6t
Xrow9 bl blb wl_idle vdd vss cell6t
Xrow10 bl blb wl_idle vdd vss cell6t
Xrow11 bl blb wl_idle vdd vss cell6t
Xrow12 bl blb wl_idle vdd vss cell6t
Xrow13 bl blb wl_idle vdd vss cell6t
Xrow14 bl blb wl_idle vdd vss cell6t
Xrow15 bl blb wl_idle vdd vss cell6t

* ngspice's .meas cannot read v(bl,blb). The precharge's release lifts both bitlines about 0.11 V above
* vdd, and BLB stays there while row 5 pulls BL down, so the split time is taken where BL falls through
* vdd, a split of about 0.12 V in ngspice.
.tran 5p {read+1n}
.meas tran split_time TRIG v(wl5) VAL={0.5*vdd} RISE=1 TD={read-0.1n} TARG v(bl) VAL={vdd} FALL=1 TD={read-0.1n}
.meas tran bl_read FIND v(bl) AT={read+sample}
.meas tran blb_read FIND v(blb) AT={read+sample}
.end
