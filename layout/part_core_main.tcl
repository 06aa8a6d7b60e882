foreach part {gm cmfb vcii core} {
    source layout/part_$part.tcl
}
gm_draw
cmfb_draw
vcii_draw
lassign [core_draw] width height
puts [format "norvic_core: %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/norvic_core.gds
quit -noprompt
