* leaf cells as netlisted by make into build/xschem
.include ../build/xschem/norvic_gm.spice
.include ../build/xschem/norvic_cmfb.spice
.include ../build/xschem/norvic_vcii.spice
.include ../build/xschem/norvic_bias.spice
.include ../build/xschem/norvic_mux.spice
.include ../build/xschem/norvic_tap.spice
.include ../build/xschem/norvic_comp.spice
.include ../build/xschem/norvic_ladder.spice
