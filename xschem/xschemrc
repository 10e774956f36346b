# xschem setup for the gosmatch testbenches

# symbols come from the build folder, or from GOSMATCH_BUILD when it is set
set gosmatch_root [file normalize [file dirname [info script]]/..]
if {[info exists ::env(GOSMATCH_BUILD)]} {
    set gosmatch_build [file normalize $::env(GOSMATCH_BUILD)]
} else {
    set gosmatch_build $gosmatch_root/build
}
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$gosmatch_root/xschem
append XSCHEM_LIBRARY_PATH :$gosmatch_build/xschem
set netlist_type spice
