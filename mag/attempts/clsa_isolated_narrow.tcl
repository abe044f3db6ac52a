set switch_width 0.42
source [file join [file dirname [file normalize [info script]]] clsa_isolated.tcl]
