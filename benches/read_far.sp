* read_far: the read slice with a data column at the far end of the word lines (design review L2.4)
.include $ROOT/trim/codes.sp
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4)}

.include $ROOT/benches/read_slice.inc
.include $ROOT/spice/column.spice

.include $ROOT/benches/read_stim.inc


* WORD LINES TO THE FAR COLUMN: rows 0 and 1 run on from the decoder's output past the other
* columns (lumped at the near end in read_slice.inc) to a data column at the far end, on a metal1
* strap of the drawn cell's pitch, 5.77 um a column (15 columns, 0.14 um wide), with ~0.12 fF/um
* of wire. The far column is the schematic column (spice/column.spice) on the same control lines:
* one column more than the macro's 16 on the word lines and control lines, a small pessimism.
RW0S1 WL0 WL0S1 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S1 WL0S1 0 0.7f
RW0S2 WL0S1 WL0S2 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S2 WL0S2 0 0.7f
RW0S3 WL0S2 WL0S3 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S3 WL0S3 0 0.7f
RW0S4 WL0S3 WL0S4 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S4 WL0S4 0 0.7f
RW0S5 WL0S4 WL0S5 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S5 WL0S5 0 0.7f
RW0S6 WL0S5 WL0S6 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S6 WL0S6 0 0.7f
RW0S7 WL0S6 WL0S7 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S7 WL0S7 0 0.7f
RW0S8 WL0S7 WL0S8 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S8 WL0S8 0 0.7f
RW0S9 WL0S8 WL0S9 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S9 WL0S9 0 0.7f
RW0S10 WL0S9 WL0S10 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S10 WL0S10 0 0.7f
RW0S11 WL0S10 WL0S11 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S11 WL0S11 0 0.7f
RW0S12 WL0S11 WL0S12 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S12 WL0S12 0 0.7f
RW0S13 WL0S12 WL0S13 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S13 WL0S13 0 0.7f
RW0S14 WL0S13 WL0S14 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S14 WL0S14 0 0.7f
RW0S15 WL0S14 WL0F sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW0S15 WL0F 0 0.7f
RW1S1 WL1 WL1S1 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S1 WL1S1 0 0.7f
RW1S2 WL1S1 WL1S2 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S2 WL1S2 0 0.7f
RW1S3 WL1S2 WL1S3 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S3 WL1S3 0 0.7f
RW1S4 WL1S3 WL1S4 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S4 WL1S4 0 0.7f
RW1S5 WL1S4 WL1S5 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S5 WL1S5 0 0.7f
RW1S6 WL1S5 WL1S6 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S6 WL1S6 0 0.7f
RW1S7 WL1S6 WL1S7 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S7 WL1S7 0 0.7f
RW1S8 WL1S7 WL1S8 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S8 WL1S8 0 0.7f
RW1S9 WL1S8 WL1S9 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S9 WL1S9 0 0.7f
RW1S10 WL1S9 WL1S10 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S10 WL1S10 0 0.7f
RW1S11 WL1S10 WL1S11 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S11 WL1S11 0 0.7f
RW1S12 WL1S11 WL1S12 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S12 WL1S12 0 0.7f
RW1S13 WL1S12 WL1S13 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S13 WL1S13 0 0.7f
RW1S14 WL1S13 WL1S14 sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S14 WL1S14 0 0.7f
RW1S15 WL1S14 WL1F sky130_fd_pr__res_generic_m1 w=0.14 l=5.77
CW1S15 WL1F 0 0.7f
* the far column is written with column 0's data
XFAR WL0F WL1F 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PREB SAE D0 WEN QF VDD 0 column
CQF QF 0 12f

.control
set num_threads=1
* ---- FIGURES: The replica and column 0 stay at the near end; the cycles are bench read's (two
* writes, three reads at 200 MHz). Figures: dv_far_mv and dv_near_mv, |BL - BLB| of the far column
* and of column 0 when SAE crosses half supply, the smallest of the three reads; wl_far_delay_ps,
* the word line's half-supply rise at the far column after the near end; far_reads_correct, of 3.
save v(clk) v(sae) v(half) v(xfar.bl) v(xfar.blb) v(qf) v(bl0) v(blb0) v(wl0) v(wl0f) v(wl1) v(wl1f)
tran 5p 29n 0 20p
let f10 = v(xfar.bl) - v(xfar.blb)
let f01 = v(xfar.blb) - v(xfar.bl)
let n10 = v(bl0) - v(blb0)
let n01 = v(blb0) - v(bl0)
let dv1 = -1
let dv2 = -1
let dv3 = -1
let dn1 = -1
let dn2 = -1
let dn3 = -1
meas tran dv1 find f10 when v(sae)=v(half) rise=1
meas tran dv2 find f01 when v(sae)=v(half) rise=2
meas tran dv3 find f10 when v(sae)=v(half) rise=3
meas tran dn1 find n10 when v(sae)=v(half) rise=1
meas tran dn2 find n01 when v(sae)=v(half) rise=2
meas tran dn3 find n10 when v(sae)=v(half) rise=3
meas tran tn when v(wl1)=v(half) rise=2
meas tran tf when v(wl1f)=v(half) rise=2
meas tran q1 find v(qf) at=16.9n
meas tran q2 find v(qf) at=21.9n
meas tran q3 find v(qf) at=26.9n
let vd = v(half)[0]*2
if dv1 > 0 & dv2 > 0 & dv3 > 0 & dn1 > 0 & dn2 > 0 & dn3 > 0
  let dvfar = 1000*min(min(dv1, dv2), dv3)
  let dvnear = 1000*min(min(dn1, dn2), dn3)
  echo "dv_far_mv = $&dvfar"
  echo "dv_near_mv = $&dvnear"
  let wld = (tf - tn)*1e12
  echo "wl_far_delay_ps = $&wld"
else
  echo "error: a read never reached sense-enable with the right sign (far $&dv1 $&dv2 $&dv3, near $&dn1 $&dn2 $&dn3)"
end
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
echo "far_reads_correct = $&qok"
.endc
.end
