# OpenROAD-flow-scripts configuration of gefacmp_dr_add4; make block sets
# GEFACMP_ROOT to the project and WORK_HOME under build/block
export DESIGN_NAME     = gefacmp_dr_add4
export DESIGN_NICKNAME = gefacmp_dr_add4
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GEFACMP_ROOT)/block/gefacmp_dr_add4.v
export SDC_FILE      = $(GEFACMP_ROOT)/block/gefacmp_dr_add4.sdc
export POST_SYNTH_TCL = $(GEFACMP_ROOT)/block/post_synth.tcl

# the cells as just drawn and characterised
export ADDITIONAL_LEFS      = $(sort $(wildcard $(GEFACMP_ROOT)/build/lef/gefacmp_*.lef))
export ADDITIONAL_GDS       = $(sort $(wildcard $(GEFACMP_ROOT)/build/gds/gefacmp_*.gds))
export ADDITIONAL_TYP_LIBS  = $(GEFACMP_ROOT)/build/lib/gefacmp_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(GEFACMP_ROOT)/build/lib/gefacmp_ss_1p08V_125C.lib

# the platform's power grid needs a core of at least 53.6 um each way
export DIE_AREA  = 0 0 90.72 94.50
export CORE_AREA = 17.76 18.90 72.96 75.60
export PLACE_DENSITY = 0.60

export USE_FILL = 1
