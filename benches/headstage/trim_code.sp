* C_F trim code on the four TRIM nodes, high at the bench's supply
* The subcircuit must not share its name with the trim_code parameter, because ngspice then
* loses the parameter.
.subckt trim_drive bit3 bit2 bit1 bit0 code=7 high=1.8
* A code outside 0 to 15 or not an integer makes this source infinite, which ngspice refuses
* ("unknown parameter (inf)"), so the run errs instead of driving the code modulo 16.
Vcode_must_be_an_integer_from_0_to_15 check 0 {1 / ((code >= 0) * (code <= 15) * (code == floor(code)))}
Rcheck check 0 1e12
Vbit3 bit3 0 {high * (floor(code / 8) - 2 * floor(code / 16))}
Vbit2 bit2 0 {high * (floor(code / 4) - 2 * floor(code / 8))}
Vbit1 bit1 0 {high * (floor(code / 2) - 2 * floor(code / 4))}
Vbit0 bit0 0 {high * (floor(code) - 2 * floor(code / 2))}
.ends trim_drive
