# divider for the evaluation tests

[operating]
vcm = 0.9

[upper]
r = 1000.0
tc = 0.01

[lower]
r = 2000.0
