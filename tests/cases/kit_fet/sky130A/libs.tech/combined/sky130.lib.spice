* Small combined library for the FET library tests

* the kit's shape
.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.include corners/tt/specialized_cells.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

* a missing parameter file
.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl ss

* no FET models
.lib ff
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include corners/tt.spice
.endl ff

* the FET models twice
.lib hl
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl hl

* an include of a kind the kit has not shipped
.lib sf
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_sram.spice
.include corners/tt.spice
.endl sf

* a section within the section
.lib hh
.param MC_MM_SWITCH=0
.lib sky130.lib.spice tt
.endl hh

* no parameters
.lib lh
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl lh

* a corner file without the special nfet
.lib fs
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include corners/fs.spice
.endl fs

* a corner file whose special nfet model is missing
.lib ll
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include corners/ll.spice
.endl ll

* no corner file
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
