foreach part {gm cmfb vcii core} {
    source layout/part_$part.tcl
}
file delete -force build/layout/core
file mkdir build/layout/core
cd build/layout/core
gm_draw
cmfb_draw
vcii_draw
lassign [core_draw] width height
puts [format "norvic_core: %.2f x %.2f um" $width $height]
gds write ../norvic_core.gds
quit -noprompt
