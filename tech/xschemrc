source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]/cells
set netlist_dir [pwd]/build/netlist
set top_is_subckt 1
