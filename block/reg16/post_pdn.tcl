# Rails after the power grid, then dont_touch again
source $::env(UVERA_ROOT)/block/reg16/rails.tcl
uvera_rails pdn
source $::env(UVERA_ROOT)/block/reg16/dont_touch.tcl
