# Sizes for the generator's tests, taken from an early hand sketch. They are
# not the chosen sizing.

[comparator]
input = { width_um = 3.0, length_um = 0.5, fingers = 8 }
tail_switch = { width_um = 2.0, length_um = 0.5, fingers = 2 }
tail_capacitor = { width_um = 4.0, length_um = 4.0, fingers = 4 }
tail_reset = { width_um = 1.0, length_um = 0.15, fingers = 2 }
precharge = { width_um = 1.0, length_um = 0.35, fingers = 2 }
equalizer = { width_um = 0.84, length_um = 0.35, fingers = 1 }
second_stage = { width_um = 1.0, length_um = 0.35, fingers = 2 }
cut = { width_um = 1.0, length_um = 0.35, fingers = 2 }
latch_nfet = { width_um = 1.0, length_um = 0.15, fingers = 1 }
latch_pfet = { width_um = 0.84, length_um = 0.35, fingers = 1 }
latch_reset = { width_um = 0.42, length_um = 0.35, fingers = 1 }
charge_share = { width_um = 0.42, length_um = 0.15, fingers = 1 }
latch_tail = { width_um = 1.0, length_um = 0.15, fingers = 2 }
enable_pullup = { width_um = 0.84, length_um = 0.35, fingers = 1 }
enable_reset = { width_um = 0.42, length_um = 0.15, fingers = 1 }
clock_pfet = { width_um = 0.84, length_um = 0.35, fingers = 1 }
clock_nfet = { width_um = 0.42, length_um = 0.15, fingers = 1 }
first_pfet = { width_um = 0.84, length_um = 0.35, fingers = 1 }
first_nfet = { width_um = 0.42, length_um = 0.15, fingers = 1 }
output_pfet = { width_um = 1.0, length_um = 0.35, fingers = 1 }
output_nfet = { width_um = 1.0, length_um = 0.15, fingers = 1 }
