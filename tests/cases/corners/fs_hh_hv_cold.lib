* irtad corner fs_hh_hv_cold of kit sky130A: fet=sf res=high cap=high
* composed by irtad.corners from section 'sf' of {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/sf.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/corners/sf/specialized_cells.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include {PDK_ROOT}/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
