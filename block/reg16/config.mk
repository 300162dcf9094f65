# reg16 for ORFS on sky130hd; UVERA_ROOT is the project's root
export DESIGN_NAME = reg16
export PLATFORM    = sky130hd

export VERILOG_FILES = $(UVERA_ROOT)/block/reg16/reg16.v
export SDC_FILE      = $(UVERA_ROOT)/block/reg16/constraint.sdc

# the library's views: its site first, the committed tt Liberty
export ADDITIONAL_LEFS  = $(UVERA_ROOT)/build/views/lef/uvera_site.lef \
                          $(sort $(filter-out %/uvera_site.lef,$(wildcard $(UVERA_ROOT)/build/views/lef/uvera_*.lef)))
export ADDITIONAL_LIBS  = $(UVERA_ROOT)/views/lib/uvera__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(sort $(wildcard $(UVERA_ROOT)/build/gds/uvera_*.gds))
export ADDITIONAL_SITES = uvera_dbl

# keep the uvera instances from repair and removal; check the rails
export PRE_FLOORPLAN_TCL    = $(UVERA_ROOT)/block/reg16/dont_touch.tcl
export PRE_PDN_TCL           = $(UVERA_ROOT)/block/reg16/release.tcl
export POST_PDN_TCL          = $(UVERA_ROOT)/block/reg16/post_pdn.tcl
export POST_DETAIL_PLACE_TCL = $(UVERA_ROOT)/block/reg16/post_place.tcl
export PRE_CTS_TCL           = $(UVERA_ROOT)/block/reg16/release.tcl
export POST_CTS_TCL          = $(UVERA_ROOT)/block/reg16/post_cts.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
