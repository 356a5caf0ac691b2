* trim_step: design review R4's step, on the read slice
.include $ROOT/trim/codes.sp
.param c2 = {trim_code < 7 ? trim_code + 1 : 6}
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4)}
.param n0 = {c2 - 2*floor(c2/2)}
.param n1 = {floor(c2/2) - 2*floor(c2/4)}
.param n2 = {floor(c2/4)}

.include $ROOT/benches/read_slice.inc

* CLK rises every 5 ns from 2 ns: writes at 2 and 7 ns (row 0, row 1), reads at 12, 17, 27 and 32 ns
* (row 0, row 1, row 0, row 1); the code changes at 22.5 ns, in the deselected cycle
VCLK CLK_n 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 4.45n 0 4.55n {vdd} 6.95n {vdd} 7.05n 0 9.45n 0 9.55n {vdd} 11.95n {vdd} 12.05n 0 14.45n 0 14.55n {vdd} 16.95n {vdd} 17.05n 0 19.45n 0 19.55n {vdd} 21.95n {vdd} 22.05n 0 24.45n 0 24.55n {vdd} 26.95n {vdd} 27.05n 0 29.45n 0 29.55n {vdd} 31.95n {vdd} 32.05n 0 34.45n 0 34.55n {vdd})
VCS CS_n 0 PWL(0 0 19.45n 0 19.55n {vdd} 24.45n {vdd} 24.55n 0)
VWE WE_n 0 PWL(0 0 9.45n 0 9.55n {vdd})
VA0 A0_n 0 PWL(0 {vdd} 4.45n {vdd} 4.55n 0 9.45n 0 9.55n {vdd} 14.45n {vdd} 14.55n 0 24.45n 0 24.55n {vdd} 29.45n {vdd} 29.55n 0)
VA1 A1_n 0 {vdd}
VA2 A2_n 0 {vdd}
VA3 A3_n 0 {vdd}
VT0 T0_n 0 PWL(0 {vdd*(1-t0)} 22.45n {vdd*(1-t0)} 22.55n {vdd*(1-n0)})
VT1 T1_n 0 PWL(0 {vdd*(1-t1)} 22.45n {vdd*(1-t1)} 22.55n {vdd*(1-n1)})
VT2 T2_n 0 PWL(0 {vdd*(1-t2)} 22.45n {vdd*(1-t2)} 22.55n {vdd*(1-n2)})
Vc1 CODE1 0 {trim_code}
Vc2 CODE2 0 {c2}
VD0 D0_n 0 PWL(0 0 4.45n 0 4.55n {vdd})
XBD0 D0_n D0 VB benchinv
.ic v(xctl.acc)=0 v(xctl.accb)={vdd}

.control
set num_threads=1
* ---- THE STEP: Rows 0 and 1 are written (a 1 and a 0) and read at the corner's trim code; the
* code moves to the next slower one (to code 6 at code 7) in a deselected cycle, and both rows are
* read again. Figure: trim_step_pct, the change of the differential (dv_sae_mv's measure, the
* smaller of each pair's two reads) from the faster code to the slower, in percent of the faster
* code's.
save v(bl0) v(blb0) v(sae) v(half) v(code1) v(code2)
tran 5p 34n 0 20p
let d10 = v(bl0) - v(blb0)
let d01 = v(blb0) - v(bl0)
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
meas tran r1 find d10 when v(sae)=v(half) rise=1
meas tran r2 find d01 when v(sae)=v(half) rise=2
meas tran r3 find d10 when v(sae)=v(half) rise=3
meas tran r4 find d01 when v(sae)=v(half) rise=4
let ca = v(code1)[0]
let cb = v(code2)[0]
if r1 > 0 & r2 > 0 & r3 > 0 & r4 > 0
  let va = 1000*min(r1, r2)
  let vb = 1000*min(r3, r4)
  echo "dv_code_mv = $&va"
  echo "dv_next_code_mv = $&vb"
  if cb > ca
    let step = 100*(vb - va)/va
  else
    let step = 100*(va - vb)/vb
  end
  echo "trim_step_pct = $&step"
else
  echo "error: a read never reached sense-enable with the right sign ($&r1 $&r2 $&r3 $&r4)"
end
.endc
.end
