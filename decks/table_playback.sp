* kitrap table playback, ${process} at ${temp} C
* Each device has sources of its own. A point sets one device's biases, reads its drain
* current at the operating point, and reads Cgg and Cgd from the gate current of two AC runs.
.lib "${models}" ${process}
.temp ${temp}
.option nopage reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=${gmin}

${devices}

.control
set noaskquit
${points}
quit
.endc
.end
