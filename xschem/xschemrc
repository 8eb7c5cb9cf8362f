# The kit's own xschemrc is mirrored here rather than sourced, because it also opens a
# listening TCP port (bespice_listen_port 2022), which every headless run then contends for.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr {xschemrc: PDK_ROOT is not set}
  exit 1
}
set PDK_ROOT $env(PDK_ROOT)
set PDK sky130A

# symbol search path
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :${PDK_ROOT}/${PDK}/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
