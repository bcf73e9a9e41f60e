# One size change a role of the SG13G2 headstage, each built and held to signoff's lvs. Every number
# of a role moves, by steps chosen so that a dropped key still changes the role's total W or area,
# and no two roles of one model share a width and length.

[bias]
w = 1.5
l = 6.0
fingers = 2

[tail]
w = 1.2
l = 6.5
fingers = 7

# thick oxide, a multiple of four fingers
[pair]
w = 4.0
l = 0.8
fingers = 20

[mirror]
w = 1.5
l = 15.0
fingers = 2

[stage2]
w = 1.5
l = 1.5
fingers = 14

[load2]
w = 2.0
l = 5.0
fingers = 2

[switch]
w = 0.5
l = 0.18
fingers = 2

[switch_p]
w = 0.6
l = 0.15
fingers = 2

[switch_in]
w = 0.4
l = 0.5
fingers = 3

# fingers under 0.3 um, on the 10 nm steps that the PCells contact
[trim_n]
w = 0.25
l = 0.14
fingers = 2

[trim_p]
w = 0.2
l = 0.16
fingers = 3

[cb]
w = 8.5
l = 9.5
units = 5

# thirteen pieces of 35 um, where the committed 612 um is seventeen of 36
[rb]
w = 0.9
l = 455.0

# five pieces of 30 um, where the committed 35 um is one piece
[rz]
w = 0.7
l = 150.0

[cc]
w = 9.0
l = 8.0
units = 12

[cf]
w = 8.5
l = 7.5
units = 5

[trim]
w = 2.2
l = 2.0
bits = 3
