* filter bench
.include shared.sp
.param fl_r=1k dv_ratio=3
Vfl_in fl_in 0 dc {supply} ac 1
Rfl_1 fl_in fl_out {fl_r}
Cfl_1 fl_out 0 1n
Xfl_copy fl_out fl_copy buffer gain={supply / 1.8}
.subckt buffer in out gain=1
Ebuf out 0 in 0 {gain}
.ends buffer
.control
foreach r 1k 2k
  alterparam fl_r = $r
  reset
  ac dec 10 1 10meg
  meas ac corner_hz when vdb(fl_out)=-3.0103
end
.endc
.end
