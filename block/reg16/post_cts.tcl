# dont_touch again after the clock tree
source $::env(UVERA_ROOT)/block/reg16/dont_touch.tcl
