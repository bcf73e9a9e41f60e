# Flat extraction of the SG13G2 headstage GDS with Magic, for our own checks
set out [file normalize $env(EXTRACT_DIR)]
gds readonly true
gds read [file normalize $env(GDS)]
load headstage
cd $out
foreach stale [glob -nocomplain *.ext *.spice] { file delete $stale }

extract do local
extract all

# Ports that the layout shorts together keep their own names, joined by a 0 V source,
# so a bench can still drive each of them.
ext2spice format ngspice
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice short voltage
ext2spice -o headstage.spice
quit -noprompt
