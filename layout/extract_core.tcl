# readout_core extracted flat for simulation; layout/merge_parallel.py then merges the units

set gds $env(EXTRACT_GDS)
set folder $env(EXTRACT_DIR)

crashbackups stop
drc off
gds read $gds
load readout_core
select top cell
expand
flatten readout_core_flat
load readout_core_flat
cd $folder

extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o readout_core_flat.spice
quit -noprompt
