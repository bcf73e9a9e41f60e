# LEF abstract of the SG13G2 headstage, from its GDS
set gds [file normalize $env(GDS)]
set view_dir [file normalize $env(VIEW_DIR)]

# Read the GDS read-only, so the KLayout PCells keep every layer they drew
gds readonly true
gds read $gds
load headstage

source layout/lef_write.tcl
quit -noprompt
