# a chosen design cut off in the middle of a line, as a run that stopped while writing leaves it
stages = 2
width_um = 40
length_um = 0.3
fingers = 8
device = "nfet_01v8_lvt"
auxiliary_stage = true
auxiliary_width_um = 5
auxiliary_fingers = 1
auxiliary_units = 2
pump_units = 6
storage_units = 6
output_units = 1
unit_um = 1
network_form = "L
