v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp testbench of the headstage} 0 -760 0 0 0.4 0.4 {}
T {100 pA picks the trim code by ratio, then 5 pA flows into IN from 17.5 us and OUT is read from 25 to 87.5 us. I*T/C_F = 0.52083 mV, within 5 percent.} 0 -720 0 0 0.3 0.3 {}
N 500 -600 500 -630 {lab=VDD}
N 500 -300 500 -270 {lab=GND}
N 350 -550 310 -550 {lab=IN}
N 350 -510 310 -510 {lab=VCM}
N 350 -470 310 -470 {lab=IBIAS}
N 350 -430 310 -430 {lab=RST}
N 350 -390 310 -390 {lab=RSTB}
N 350 -350 310 -350 {lab=TRIM[3:0] bus=true}
N 650 -550 690 -550 {lab=OUT}
N 690 -550 730 -550 {lab=OUT}
N 690 -550 690 -510 {lab=OUT}
N 650 -510 690 -510 {lab=OUT}
C {headstage.sym} 500 -450 0 0 {name=x1}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l1 lab=VDD}
C {devices/gnd.sym} 500 -270 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 310 -550 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 310 -510 0 0 {name=l4 lab=VCM}
C {devices/lab_pin.sym} 310 -470 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 310 -430 0 0 {name=l6 lab=RST}
C {devices/lab_pin.sym} 310 -390 0 0 {name=l7 lab=RSTB}
C {devices/lab_pin.sym} 310 -350 0 0 {name=l8 lab=TRIM[3:0]}
C {devices/lab_pin.sym} 730 -550 0 1 {name=l9 lab=OUT}
T {supplies, bias and input} 0 -230 0 0 0.3 0.3 {}
N 40 -130 40 -150 {lab=VDD}
N 40 -70 40 -50 {lab=GND}
C {devices/vsource.sym} 40 -100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 40 -150 0 0 {name=l10 lab=VDD}
C {devices/gnd.sym} 40 -50 0 0 {name=l11 lab=GND}
N 160 -130 160 -150 {lab=VCM}
N 160 -70 160 -50 {lab=GND}
C {devices/vsource.sym} 160 -100 0 0 {name=Vcm value="\{vcm\}" savecurrent=false}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l12 lab=VCM}
C {devices/gnd.sym} 160 -50 0 0 {name=l13 lab=GND}
N 280 -130 280 -150 {lab=IBIAS}
N 280 -70 280 -50 {lab=GND}
C {devices/isource.sym} 280 -100 0 0 {name=Ibias value="\{ibias\}"}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=IBIAS}
C {devices/gnd.sym} 280 -50 0 0 {name=l15 lab=GND}
N 400 -130 400 -150 {lab=IN}
N 400 -70 400 -50 {lab=GND}
C {devices/isource.sym} 400 -100 2 0 {name=Iin value="pwl(0 0 17.5u 0 17.51u \{tb_current\})"}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l16 lab=IN}
C {devices/gnd.sym} 400 -50 0 0 {name=l17 lab=GND}
N 520 -130 520 -150 {lab=IN}
N 520 -70 520 -50 {lab=GND}
C {devices/capa.sym} 520 -100 0 0 {name=Cin value=2p m=1}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l18 lab=IN}
C {devices/gnd.sym} 520 -50 0 0 {name=l19 lab=GND}
N 640 -130 640 -150 {lab=OUT}
N 640 -70 640 -50 {lab=GND}
C {devices/capa.sym} 640 -100 0 0 {name=Cout value=1p m=1}
C {devices/lab_pin.sym} 640 -150 0 0 {name=l20 lab=OUT}
C {devices/gnd.sym} 640 -50 0 0 {name=l21 lab=GND}
T {RST falls from 10.5 us with a 2 us time constant, and RSTB rises at 16.5 us} 0 20 0 0 0.3 0.3 {}
N 40 120 40 100 {lab=rst_drive}
N 40 180 40 200 {lab=GND}
C {devices/vsource.sym} 40 150 0 0 {name=Vrst value="pwl(0 \{vdd\} 10.5u \{vdd\} 10.51u 0)" savecurrent=false}
C {devices/lab_pin.sym} 40 100 0 0 {name=l22 lab=rst_drive}
C {devices/gnd.sym} 40 200 0 0 {name=l23 lab=GND}
N 160 120 160 100 {lab=rst_drive}
N 160 180 160 200 {lab=RST}
C {devices/res.sym} 160 150 0 0 {name=Rrst value=200k m=1}
C {devices/lab_pin.sym} 160 100 0 0 {name=l24 lab=rst_drive}
C {devices/lab_pin.sym} 160 200 0 0 {name=l25 lab=RST}
N 280 120 280 100 {lab=RST}
N 280 180 280 200 {lab=GND}
C {devices/capa.sym} 280 150 0 0 {name=Crst value=10p m=1}
C {devices/lab_pin.sym} 280 100 0 0 {name=l26 lab=RST}
C {devices/gnd.sym} 280 200 0 0 {name=l27 lab=GND}
N 400 120 400 100 {lab=rstb_drive}
N 400 180 400 200 {lab=GND}
C {devices/vsource.sym} 400 150 0 0 {name=Vrstb value="pwl(0 0 16.5u 0 16.51u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 400 100 0 0 {name=l28 lab=rstb_drive}
C {devices/gnd.sym} 400 200 0 0 {name=l29 lab=GND}
N 520 120 520 100 {lab=rstb_drive}
N 520 180 520 200 {lab=RSTB}
C {devices/res.sym} 520 150 0 0 {name=Rrstb value=2k m=1}
C {devices/lab_pin.sym} 520 100 0 0 {name=l30 lab=rstb_drive}
C {devices/lab_pin.sym} 520 200 0 0 {name=l31 lab=RSTB}
N 640 120 640 100 {lab=RSTB}
N 640 180 640 200 {lab=GND}
C {devices/capa.sym} 640 150 0 0 {name=Crstb value=10p m=1}
C {devices/lab_pin.sym} 640 100 0 0 {name=l32 lab=RSTB}
C {devices/gnd.sym} 640 200 0 0 {name=l33 lab=GND}
T {trim code on TRIM[3:0], high at VDD} 0 270 0 0 0.3 0.3 {}
N 40 370 40 350 {lab=TRIM[3]}
N 40 430 40 450 {lab=GND}
C {devices/vsource.sym} 40 400 0 0 {name=Vtrim3 value="\{vdd * (floor(tb_code / 8) - 2 * floor(tb_code / 16))\}" savecurrent=false}
C {devices/lab_pin.sym} 40 350 0 0 {name=l34 lab=TRIM[3]}
C {devices/gnd.sym} 40 450 0 0 {name=l35 lab=GND}
N 160 370 160 350 {lab=TRIM[2]}
N 160 430 160 450 {lab=GND}
C {devices/vsource.sym} 160 400 0 0 {name=Vtrim2 value="\{vdd * (floor(tb_code / 4) - 2 * floor(tb_code / 8))\}" savecurrent=false}
C {devices/lab_pin.sym} 160 350 0 0 {name=l36 lab=TRIM[2]}
C {devices/gnd.sym} 160 450 0 0 {name=l37 lab=GND}
N 280 370 280 350 {lab=TRIM[1]}
N 280 430 280 450 {lab=GND}
C {devices/vsource.sym} 280 400 0 0 {name=Vtrim1 value="\{vdd * (floor(tb_code / 2) - 2 * floor(tb_code / 4))\}" savecurrent=false}
C {devices/lab_pin.sym} 280 350 0 0 {name=l38 lab=TRIM[1]}
C {devices/gnd.sym} 280 450 0 0 {name=l39 lab=GND}
N 400 370 400 350 {lab=TRIM[0]}
N 400 430 400 450 {lab=GND}
C {devices/vsource.sym} 400 400 0 0 {name=Vtrim0 value="\{vdd * (floor(tb_code) - 2 * floor(tb_code / 2))\}" savecurrent=false}
C {devices/lab_pin.sym} 400 350 0 0 {name=l40 lab=TRIM[0]}
C {devices/gnd.sym} 400 450 0 0 {name=l41 lab=GND}
T {The tcl variables headstage_vdd, headstage_operating and headstage_netlist choose the kit.} 860 -700 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 860 -640 0 0 {name=kit only_toplevel=false
value="tcleval(.param vdd=$headstage_vdd
.include $headstage_operating
.include $headstage_netlist
)"}
C {devices/code_shown.sym} 860 -420 0 0 {name=ramp only_toplevel=false
value="
* OUT's operating point starts at VCM, as in the project's benches: after the reset between the two
* runs, ngspice otherwise accepted a false solution with OUT at 17 mV on SKY130 at code 9
.nodeset v(OUT)=\{vcm\}
.param tb_current=100p tb_code=\{trim_code\}
.csparam tb_start=\{trim_code\} tb_step=\{trim_step\}
.control
option gmin=1e-15
set tb_start_code = \\"$&tb_start\\"
tran 20n 90.5u
meas tran cal_start find v(OUT) at=25u
meas tran cal_end find v(OUT) at=87.5u
let tb_cap = 100e-12 * 62.5e-6 / (cal_start - cal_end)
let trim_chosen = floor($tb_start_code + (0.6e-12 / tb_cap - 1) / tb_step + 0.5)
if trim_chosen < 0
  let trim_chosen = 0
end
if trim_chosen > 15
  let trim_chosen = 15
end
print trim_chosen
set tb_code_chosen = \\"$&trim_chosen\\"
alterparam tb_code = $tb_code_chosen
alterparam tb_current = 5p
reset
tran 20n 90.5u
meas tran out_start find v(OUT) at=25u
meas tran out_end find v(OUT) at=87.5u
let ramp_mv = (out_start - out_end) * 1e3
let trim_applied = (8 * v(\\"TRIM[3]\\")[0] + 4 * v(\\"TRIM[2]\\")[0] + 2 * v(\\"TRIM[1]\\")[0] + v(\\"TRIM[0]\\")[0]) / v(VDD)[0]
print ramp_mv trim_applied
.endc
"}
