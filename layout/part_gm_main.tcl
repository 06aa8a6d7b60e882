source layout/part_gm.tcl
lassign [gm_draw] width height
puts [format "norvic_gm: %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/norvic_gm.gds
quit -noprompt
