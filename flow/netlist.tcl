# Routed netlist for the activity simulation, without fillers
read_db $::env(ODB)
read_liberty $::env(TYP_LIB_FILES)
write_verilog -remove_cells {sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8} $::env(NETLIST)
