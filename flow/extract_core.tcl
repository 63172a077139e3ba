# Magic extraction of the drawn core, flattened, capacitance only
crashbackups stop
drc off
gds read ../gds/corbit_core.gds
load corbit_core
flatten corbit_core_flat
load corbit_core_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o corbit_core.magic.spice
quit -noprompt
