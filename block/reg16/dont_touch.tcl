# uvera instances stay as the netlist has them
set uvera [get_cells -hierarchical -filter "ref_name =~ uvera_*"]
puts "uvera: dont_touch on [llength $uvera] instances"
set_dont_touch $uvera
