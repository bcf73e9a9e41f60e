* operating point of the test divider
.param vcm=0.9
