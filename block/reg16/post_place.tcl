# Rails after detailed placement
source $::env(UVERA_ROOT)/block/reg16/rails.tcl
uvera_rails place
