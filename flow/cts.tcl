# PRE_CTS: no CMOS clock tree in an ECL block. CK, Q2 and Q4 are clock nets of the
# hand-written netlist (the divider chain); the placement padding stays as in detail place
# (the tapless cells and their taps are fixed groups by now: flow/pads.tcl).
source [file join [file dirname [info script]] pads.tcl]
set_cts_config -skip_nets {CK Q2 Q4}
