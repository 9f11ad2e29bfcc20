# grucap_core's own extraction for simulation: the drawn core flattened and extracted with the
# wiring capacitance to substrate and between nets, as signoff's own extraction takes it, with
# the port and probe labels as net names
crashbackups stop
drc off
gds read grucap_core.gds
load grucap_core
flatten grucap_core_flat
load grucap_core_flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o grucap_core.ext.spice
quit -noprompt
