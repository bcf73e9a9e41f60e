# a hand-written table for the lookup tests, on a 0.3 V grid
kit = "sky130A"
corners = "limits.toml"
gmin = 1e-15
vgs_step = 0.3
vds = [0.9]
vsb = [0.0]
reference_current = 1e-6

[[device]]
model = "sky130_fd_pr__nfet_01v8"
width = 1.5
lengths = [1, 2]

[mim]
model = "sky130_fd_pr__cap_mim_m3_1"
sides = [5.0, 20.0]

[resistor]
model = "sky130_fd_pr__res_xhigh_po"
width = 0.35
lengths = [10.0, 40.0]
