* one low-voltage nmos
.subckt nmos_probe D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends nmos_probe
