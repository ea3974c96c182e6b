# gigso_core extraction for simulation: devices and capacitance, fingers merged
# Magic runs it in build/extract (make extract). Merging the fingers of each device
# gives the schematic's 312 transistors, where the unmerged netlist has four times as
# many and simulates four times slower, with the same capacitance.

gds read [file join [pwd] .. layout gigso_core.gds]
load gigso_core
select top cell
flatten gigso_core_flat
load gigso_core_flat

extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -o gigso_core_flat.spice
quit -noprompt
