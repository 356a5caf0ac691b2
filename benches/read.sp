* read: TORSA read slice, two writes and three reads at 200 MHz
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
* ---- DIFFERENTIAL AT SENSE-ENABLE: BL - BLB at the amplifier's input devices when SAE crosses half
* supply, signed so that the right datum is positive (rows 0, 1, 0 hold 1, 0, 1); 99 = not reached
let dv1 = 99
let dv2 = 99
let dv3 = 99
let ts3 = -1
let d10 = v(bl0) - v(blb0)
let d01 = v(blb0) - v(bl0)
meas tran dv1 find d10 when v(sae)=v(half) rise=1
meas tran dv2 find d01 when v(sae)=v(half) rise=2
meas tran dv3 find d10 when v(sae)=v(half) rise=3
meas tran ts3 when v(sae)=v(half) rise=3
let ta1 = -1
let ta2 = -1
meas tran ta1 when v(sae)=v(half) rise=1
meas tran ta2 when v(sae)=v(half) rise=2
* ---- DECISION: the amplifier's outputs apart by VDD/5, after each SAE edge
let te1 = -1
let te2 = -1
let te3 = -1
let dso = abs(v(so0) - v(sob0))
let fifth = 0.4*v(half)
if ta1 > 0 & ta2 > 0 & ts3 > 0
  meas tran te1 when dso=fifth rise=1 td=$&ta1
  meas tran te2 when dso=fifth rise=1 td=$&ta2
  meas tran te3 when dso=fifth rise=1 td=$&ts3
end
* ---- RESTORE AND OUTPUT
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
* dv_sa_mv, the smallest signed input of the three reads (design review B1); dv_sae_mv, the same
* when every read has the right sign (the locked row's |BL - BLB|)
if dv1 < 99 & dv2 < 99 & dv3 < 99 & ts3 > 0
  let samin = 1000*min(min(dv1, dv2), dv3)
  echo "dv_sa_mv = $&samin"
  if samin > 0
    echo "dv_sae_mv = $&samin"
  else
    echo "error: a read reached sense-enable with the wrong sign (dv1 $&dv1, dv2 $&dv2, dv3 $&dv3)"
  end
  if te1 > 0 & te2 > 0 & te3 > 0
    let tdec = 1e12*max(max(te1 - ta1, te2 - ta2), te3 - ts3)
    echo "t_decide_ps = $&tdec"
  else
    echo "error: the amplifier's outputs never split by VDD/5 after SAE in a read (te1 $&te1, te2 $&te2, te3 $&te3)"
  end
* row 0 read straight after the write (read 1) against straight after a read (read 3)
  let dvw = 1000*dv1
  let dvr = 1000*dv3
  let dvwr = dvw - dvr
  echo "dv_after_write_mv = $&dvw"
  echo "dv_after_read_mv = $&dvr"
  echo "dv_write_read_mv = $&dvwr"
  let tsae = (ts3 - tclk5)*1e9
  echo "t_sae_ns = $&tsae"
else
  echo "error: a read never reached sense-enable (dv1 $&dv1, dv2 $&dv2, dv3 $&dv3)"
end
* bl_restore_mv: the deepest bitline's distance below vdd at the clock edge after the second write
* and after each read (design review R1)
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
