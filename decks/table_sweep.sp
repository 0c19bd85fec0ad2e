* kitrap device table sweep, ${process} at ${temp} C
* Every device hangs on the shared bias nodes through zero-volt ammeters. The masters
* hold n-frame biases and the p devices see their negated copies, so one sweep serves both.
.lib "${models}" ${process}
.temp ${temp}
.option nopage reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-19

* the drain follows u through the map of the drain axis
vu u 0 0
bd d 0 v=${drain_map}
vg g 0 0
vb b 0 0
ed dneg 0 d 0 -1
eg gneg 0 g 0 -1
eb bneg 0 b 0 -1

${devices}

.control
set filetype=binary
set appendwrite
set noaskquit
set num_threads=1
save ${saved}

* overlap capacitance against Vgs = Vgd
dc vg ${gate_sweep}
write gate.raw ${gate_vectors}
destroy all
alter vg 0

* junction capacitance against Vbs = Vbd
dc vb ${body_sweep}
write body.raw ${body_vectors}
destroy all

* the grid, one body bias at a time, and two drain biases just above zero
foreach vbs ${body_values}
  alter vb $$vbs
  dc vg ${grid_gate} vu ${grid_drain}
  write grid.raw ${grid_vectors}
  destroy all
  dc vg ${grid_gate} vu ${near_drain}
  write near.raw ${grid_vectors}
  destroy all
end
quit
.endc
.end
