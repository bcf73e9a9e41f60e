* kT/C noise of the reset, in series between OUT and FB while the reset is closed, held once it opens
* The series resistor is 1 ohm and noiseless, so the .noise run that sizes the amplitude sees the
* circuit as the ktc bench does, with FB on OUT. Through 1 kohm, FB is cut off from OUT's load
* above about 160 MHz, and the extracted SKY130 cell read 222 uV at tt against the ktc bench's 126.
.subckt ktc_hold rst out fb threshold=0.9 amplitude=104u
Vnoise noise 0 dc 0 trnoise({amplitude} 1u 0 0)
* a 1 pS leak keeps the held node in the matrix once the reset opens (1000 s droop)
Bsample 0 held I = (0.5 * (1 + tanh((v(rst) - threshold) / 0.02)) + 1e-12) * (v(noise) - v(held))
Chold held 0 1n
Eseries out series held 0 1
Rseries series fb 1 noisy=0
.ends ktc_hold
