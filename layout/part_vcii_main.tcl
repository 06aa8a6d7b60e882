source [file join [file dirname [info script]] part_vcii.tcl]
vcii_draw
gds write build/layout/norvic_vcii
quit -noprompt
