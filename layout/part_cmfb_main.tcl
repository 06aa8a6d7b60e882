source layout/part_cmfb.tcl
lassign [cmfb_draw] width height
puts "norvic_cmfb: $width x $height um"
file mkdir build/layout
gds write build/layout/norvic_cmfb.gds
quit -noprompt
