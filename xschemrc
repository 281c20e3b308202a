# ---------------------------------------------------------------------------
# xschemrc : FREDA symbol search path
# ---------------------------------------------------------------------------
set FREDA_ROOT [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH $FREDA_ROOT/cells
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set netlist_dir $FREDA_ROOT/build/xschem
set lvs_netlist 1
set spiceprefix 1
