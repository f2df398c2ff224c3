[[cross_coupled_pair]]
name = "latch_core"
nfet = { width_um = 0.42, length_um = 0.15, fingers = 1 }
pfet = { width_um = 0.42, length_um = 0.35, fingers = 1 }
tail = "nfet"
