# ota_stage1 netlist from the GDS of make layout, flat, with parasitic capacitance
# Run from build/extract (make views): writes ota_stage1.spice there.

gds read ../layout/ota_stage1.gds
load ota_stage1

# flatten into a new cell, then take back the name, so that the device cells go and
# every wire-to-wire capacitance is found in one cell
flatten ota_stage1_flat
load ota_stage1_flat
cellname delete ota_stage1
cellname rename ota_stage1_flat ota_stage1
select top cell
puts "port indices: [port first] to [port last]"

extract style ngspice()
extract no resistance
extract all
puts "extract warnings: [feedback count]"
feedback save extract_feedback.txt

ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice subcircuit top on
ext2spice -o ota_stage1.spice
quit -noprompt
