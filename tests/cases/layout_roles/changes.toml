# One size change a role of the SKY130 headstage, each built and held to signoff's lvs. Every number
# of a role moves, by steps chosen so that a dropped key still changes the role's total W or area.

[bias]
w = 3.0
l = 5.0
fingers = 2

[tail]
w = 2.5
l = 3.0
fingers = 13

[pair]
w = 6.0
l = 1.5
fingers = 20

[mirror]
w = 2.0
l = 15.0
fingers = 2

[stage2]
w = 6.0
l = 1.5
fingers = 3

[load2]
w = 3.0
l = 5.0
fingers = 4

[switch]
w = 0.63
l = 0.18
fingers = 2

[switch_p]
w = 0.63
l = 0.18
fingers = 2

# no [switch_in] on sky130A until a sizes file gives one, so S1 follows [switch] by default
[switch_in]
model = "sky130_fd_pr__nfet_01v8"
w = 0.84
l = 0.25
fingers = 3

[trim_n]
w = 0.63
l = 0.18
fingers = 2

[trim_p]
w = 0.63
l = 0.18
fingers = 2

[cb]
w = 8.5
l = 9.5
units = 3

# five pieces of 30 um, on another of the kit's widths than rz's
[rb]
w = 1.41
l = 150.0

# long enough to be drawn in three pieces
[rz]
w = 0.69
l = 50.0

[cc]
w = 9.0
l = 8.0
units = 12

[cf]
w = 7.0
l = 6.5
units = 5

[trim]
w = 2.6
l = 2.2
bits = 3
