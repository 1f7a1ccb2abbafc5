# xschem set-up of the project: the kit's libraries, then our own views
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/xschem
set XSCHEM_START_WINDOW {}
