source [file join [file dirname [info script]] part_vcii.tcl]
file mkdir build/layout
cd build/layout
vcii_draw
gds write norvic_vcii
quit -noprompt
