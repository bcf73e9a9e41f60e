* values shared by the merge cases
.param supply=1.8
