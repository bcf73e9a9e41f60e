* Largest time step of the ramp bench's transients on sky130A
.param ramp_step=100n
