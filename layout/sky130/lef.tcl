# LEF abstract of the SKY130 headstage, from the .mag files beside its GDS
set layout_dir [file normalize $env(LAYOUT_DIR)]
set view_dir [file normalize $env(VIEW_DIR)]
path search [concat $layout_dir [path search]]
load headstage

source layout/lef_write.tcl
quit -noprompt
