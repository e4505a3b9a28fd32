source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# netlists go to lvs, so devices take lvs_format and the top level is a subcircuit
set lvs_netlist 1
set top_is_subckt 1
