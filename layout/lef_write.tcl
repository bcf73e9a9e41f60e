# Port kinds and the LEF write, shared by both kits' LEF scripts; needs view_dir and a loaded top cell

# port asks for a box even when it is given the port's name
select top cell

# direction and use of each port
set port_kinds {
    VDD bidirectional power
    VSS bidirectional ground
    IN bidirectional analog
    VCM input analog
    OUT output analog
    FB bidirectional analog
    RST input signal
    RSTB input signal
    IBIAS input analog
    TRIM[3] input signal
    TRIM[2] input signal
    TRIM[1] input signal
    TRIM[0] input signal
}
foreach {name class use} $port_kinds {
    port $name class $class
    port $name use $use
}

# lef write puts a bare file name beside the cell's .mag, so the path is absolute
lef write [file join $view_dir headstage.lef]
