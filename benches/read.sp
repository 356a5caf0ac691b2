* read: TORSA read slice, two writes and three reads at 200 MHz
* Figures: dv_sae_mv, |BL - BLB| when SAE crosses half supply, the smallest of the three reads;
* dv_sa_mv, the amplifier's input at the instant it decides, when |SO - SOB| first reaches VDD/5
* (BL - BLB at its input devices with its own kick, signed, right datum positive), the smallest;
* t_decide_ps, SAE's half-supply crossing to that instant, the longest; dv_after_write_mv and dv_after_read_mv, row 0's read straight after
* the write and straight after a read, and dv_write_read_mv, the first less the second;
* bl_restore_mv, the deepest bitline's distance below vdd at the clock edge after the second write
* and after each read (R1), and bl_next_edge_v, that bitline's voltage; t_sae_ns, CLK to SAE at half
* supply, the last read; reads_correct, of 3.
.include $ROOT/trim/codes.sp
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4)}

.include $ROOT/benches/read_slice.inc

.include $ROOT/benches/read_stim.inc

.control
set num_threads=1
save v(clk) v(bl0) v(blb0) v(sae) v(q0) v(rbl) v(wl0) v(wl1) v(half) v(preb) v(xctl.acc) v(xctl.trips) v(kill) v(accd) v(rwlen) v(rwl0) v(so0) v(sob0) v(csq) v(weq)
tran 5p 29n 0 20p
meas tran tclk5 when v(clk)=v(half) rise=5
let dv1 = -1
let dv2 = -1
let dv3 = -1
let ts3 = -1
let d10 = v(bl0) - v(blb0)
let d01 = v(blb0) - v(bl0)
meas tran dv1 find d10 when v(sae)=v(half) rise=1
meas tran dv2 find d01 when v(sae)=v(half) rise=2
meas tran dv3 find d10 when v(sae)=v(half) rise=3
meas tran ts3 when v(sae)=v(half) rise=3
let sa1 = -1
let sa2 = -1
let sa3 = -1
let dso = abs(v(so0) - v(sob0))
let fifth = 0.4*v(half)
meas tran sa1 find d10 when dso=fifth rise=1
meas tran sa2 find d01 when dso=fifth rise=2
meas tran sa3 find d10 when dso=fifth rise=3
meas tran te1 when dso=fifth rise=1
meas tran te2 when dso=fifth rise=2
meas tran te3 when dso=fifth rise=3
meas tran ta1 when v(sae)=v(half) rise=1
meas tran ta2 when v(sae)=v(half) rise=2
let vd = v(half)[0]*2
let vlow = vd
let rmax = 0
foreach tedge 12.0n 17.0n 22.0n 27.0n
  meas tran blr find v(bl0) at=$tedge
  meas tran blbr find v(blb0) at=$tedge
  let vlow = min(vlow, min(blr, blbr))
end
meas tran q1 find v(q0) at=16.9n
meas tran q2 find v(q0) at=21.9n
meas tran q3 find v(q0) at=26.9n
if dv1 > 0 & dv2 > 0 & dv3 > 0 & ts3 > 0
  let dvmin = 1000*min(min(dv1, dv2), dv3)
  echo "dv_sae_mv = $&dvmin"
  if sa1 > -1 & sa2 > -1 & sa3 > -1
    let samin = 1000*min(min(sa1, sa2), sa3)
    echo "dv_sa_mv = $&samin"
    let tdec = 1e12*max(max(te1 - ta1, te2 - ta2), te3 - ts3)
    echo "t_decide_ps = $&tdec"
  else
    echo "error: the amplifier's outputs never split by VDD/5 in a read (sa1 $&sa1, sa2 $&sa2, sa3 $&sa3)"
  end
  let dvw = 1000*dv1
  let dvr = 1000*dv3
  let dvwr = dvw - dvr
  echo "dv_after_write_mv = $&dvw"
  echo "dv_after_read_mv = $&dvr"
  echo "dv_write_read_mv = $&dvwr"
  let tsae = (ts3 - tclk5)*1e9
  echo "t_sae_ns = $&tsae"
else
  echo "error: a read never reached sense-enable with the right sign (dv1 $&dv1, dv2 $&dv2, dv3 $&dv3)"
end
let rmax = 1000*(vd - vlow)
echo "bl_restore_mv = $&rmax"
echo "bl_next_edge_v = $&vlow"
let qok = 0
if q1 > vd/2
  let qok = qok + 1
end
if q2 < vd/2
  let qok = qok + 1
end
if q3 > vd/2
  let qok = qok + 1
end
echo "reads_correct = $&qok"
.endc
.end
