* a netlist with devices and no subcircuit
xn1 y a vss vss sg13_lv_nmos w=0.74u l=0.13u
