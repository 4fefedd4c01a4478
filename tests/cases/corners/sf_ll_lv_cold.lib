* irtad corner sf_ll_lv_cold of kit sky130A: fet=fs res=low cap=low
* composed by irtad.corners from section 'fs' of {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_fet_fs.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/fs.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/fs/specialized_cells.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
