# gracewake_lna on the IHP SG13G2 kit

# The kit rc builds its symbol and model paths from PDK, so we pin it here
# to avoid picking up another kit from the caller's shell.
set env(PDK) ihp-sg13g2

# The kit rc reads PWD, which a bare environment may not set.
if {![info exists env(PWD)]} {set env(PWD) [pwd]}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
