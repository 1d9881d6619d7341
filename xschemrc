set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/xschem/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/xschem/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_dir [file dirname [info script]]/build/xschem
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
