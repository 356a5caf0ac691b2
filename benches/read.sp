* read: TORSA read slice. Control, replica trim, the registers and decoder path, the
* column pair, full rows of 16 cells on the two word lines read, and the macro's loads
* on WLEN, PREB, ISOB and SAE. Two reads at 200 MHz: row 0 (stores 1 in column 0) then
* row 1 (stores 0) directly after (design review R1), then a deselected cycle.
* Figures: dv_sae_mv, |BL - BLB| at sense-enable (ISOB at half supply), the smaller of
* the two reads; dv_sa_mv, the sense amplifier's nodes SO - SOB (signed, right datum
* positive) at that instant, the smaller of the two reads; bl_restore_mv, the deepest bitline's distance below vdd at the clock
* edge after each read (R1), and bl_next_edge_v, that bitline's voltage; t_sae_ns, CLK to
* ISOB at half supply, the later read.
.include $ROOT/trim/codes.sp
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4)}
.param tck = 5n

.include $ROOT/benches/read_slice.inc

.include $ROOT/benches/read_stim.inc

.control
set num_threads=1
save v(clk) v(bl0) v(blb0) v(isob) v(sae) v(q0) v(rbl) v(wl0) v(wl1) v(half) v(preb) v(xctl.acc) v(xctl.trip) v(wlen) v(rwl0) v(rwlen) v(xctl.trip2) v(xctl.accb) v(so0) v(sob0) v(csq)
tran 5p 14n 0 20p
meas tran tclk1 when v(clk)=v(half) rise=1
meas tran tclk2 when v(clk)=v(half) rise=2
meas tran tclk3 when v(clk)=v(half) rise=3
let dv1 = -1
let dv2 = -1
let ti2 = -1
let d10 = v(bl0) - v(blb0)
let d01 = v(blb0) - v(bl0)
meas tran dv1 find d10 when v(isob)=v(half) rise=1
meas tran dv2 find d01 when v(isob)=v(half) rise=2
let sa1 = -1e9
let sa2 = -1e9
let s10 = v(so0) - v(sob0)
let s01 = v(sob0) - v(so0)
meas tran sa1 find s10 when v(isob)=v(half) rise=1
meas tran sa2 find s01 when v(isob)=v(half) rise=2
meas tran ti2 when v(isob)=v(half) rise=2
meas tran blr1 find v(bl0) at=7.0n
meas tran blbr1 find v(blb0) at=7.0n
meas tran blr2 find v(bl0) at=12.0n
meas tran blbr2 find v(blb0) at=12.0n
meas tran q1 find v(q0) at=6.9n
meas tran q2 find v(q0) at=11.9n
let vd = v(half)[0]*2
if dv1 > 0 & dv2 > 0 & ti2 > 0
  let dvmin = 1000*min(dv1, dv2)
  echo "dv_sae_mv = $&dvmin"
  let tsae = (ti2 - tclk2)*1e9
  echo "t_sae_ns = $&tsae"
  if sa1 > -1e8 & sa2 > -1e8
    let samin = 1000*min(sa1, sa2)
    echo "dv_sa_mv = $&samin"
  else
    echo "error: the sense nodes' differential was not found at the isolation's closing"
  end
else
  echo "error: a read never reached sense-enable with the right sign (dv1 $&dv1, dv2 $&dv2)"
end
let r1 = 1000*(vd - min(blr1, blbr1))
let r2 = 1000*(vd - min(blr2, blbr2))
let rmax = max(r1, r2)
echo "bl_restore_mv = $&rmax"
let vlow = min(min(blr1, blbr1), min(blr2, blbr2))
echo "bl_next_edge_v = $&vlow"
let qok = 0
if q1 > vd/2
  let qok = qok + 1
end
if q2 < vd/2
  let qok = qok + 1
end
echo "reads_correct = $&qok"
.endc
.end
