# --------------------------------------------------------------------------------------------------
# xschemrc: xschem set-up for the reference, kit symbols from PDK_ROOT
# --------------------------------------------------------------------------------------------------

# xschem's own devices, then the kit's symbols, then this folder
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

set netlist_type spice
