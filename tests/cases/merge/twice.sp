* bench that sets a parameter twice
.include shared.sp
.param supply=1.2
R1 tw_a 0 1k
.control
op
.endc
.end
