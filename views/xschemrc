# ------------------------------------------------------------------------------
# xschemrc : symbol search path of the integrator views
# ------------------------------------------------------------------------------

set views_dir [file dirname [file normalize [info script]]]

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$views_dir
