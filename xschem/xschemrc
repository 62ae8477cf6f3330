source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# drop the kit's bespice listener so that batch netlist runs open no TCP port
set bespice_listen_port {}
