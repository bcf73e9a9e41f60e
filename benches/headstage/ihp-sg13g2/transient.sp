* Largest time step of the ramp bench's transients on ihp-sg13g2
* The extracted SG13G2 ramp moves by up to 3 % with the time step (0.5045 mV at 10 ns, 0.5127 mV
* at 20 ns and 0.5190 mV at 100 ns at ss_hot), so this kit keeps the 20 ns step of its sign-off runs.
.param ramp_step=20n
