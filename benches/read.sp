* read: TORSA read slice. Control, replica trim, the registers and decoder path, the
* column pair, full rows of 16 cells on the two word lines read, and the macro's loads
* on WLEN, PREB, ISOB and SAE. Two reads at 200 MHz: row 0 (stores 1 in column 0) then
* row 1 (stores 0) directly after (design review R1), then a deselected cycle.
* Figures: dv_sae_mv, |BL - BLB| at sense-enable (ISOB at half supply), the smaller of
* the two reads; bl_restore_mv, the deepest bitline's distance below vdd at the clock
* edge after each read (R1), and bl_next_edge_v, that bitline's voltage; t_sae_ns, CLK to
* ISOB at half supply, the later read.
.include $ROOT/trim/codes.sp
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4)}
.param tck = 5n

* supplies: the macro's, and a separate bench supply for the input drivers
Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Vhalf HALF 0 {vdd/2}

* bench drivers: each input through its own CMOS inverter on the bench supply; the PWL
* sources give the complement. CLK edges 100 ps; first rise at 2 ns.
.subckt benchinv A Y VB
XP Y A VB VB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XN Y A 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends benchinv
* the clock's bench inverter is larger: CLK carries 22 registers and the control (~60 fF),
* and gets ~100 ps edges from it
.subckt benchclk A Y VB
XP Y A VB VB sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XN Y A 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
.ends benchclk
VCLK CLK_n 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 4.45n 0 4.55n {vdd} 6.95n {vdd} 7.05n 0 9.45n 0 9.55n {vdd} 11.95n {vdd} 12.05n 0 14.45n 0 14.55n {vdd})
* CS: 1 for the two reads, 0 for the third cycle; WE 0; address 0 then 1
VCS CS_n 0 PWL(0 0 9.45n 0 9.55n {vdd})
VWE WE_n 0 {vdd}
VA0 A0_n 0 PWL(0 {vdd} 4.45n {vdd} 4.55n 0)
VA1 A1_n 0 {vdd}
VA2 A2_n 0 {vdd}
VA3 A3_n 0 {vdd}
VT0 T0_n 0 {vdd*(1-t0)}
VT1 T1_n 0 {vdd*(1-t1)}
VT2 T2_n 0 {vdd*(1-t2)}
XBCLK CLK_n CLK VB benchclk
XBCS CS_n CS VB benchinv
XBWE WE_n WE VB benchinv
XBA0 A0_n A0 VB benchinv
XBA1 A1_n A1 VB benchinv
XBA2 A2_n A2 VB benchinv
XBA3 A3_n A3 VB benchinv
XBT0 T0_n TRIM0 VB benchinv
XBT1 T1_n TRIM1 VB benchinv
XBT2 T2_n TRIM2 VB benchinv

* the macro's read path
XFA0 A0 CLK AQ0 VDD 0 dff
XFA1 A1 CLK AQ1 VDD 0 dff
XFA2 A2 CLK AQ2 VDD 0 dff
XFA3 A3 CLK AQ3 VDD 0 dff
XFWE WE CLK WEQ VDD 0 dff
XFCS CS CLK CSQ VDD 0 dff
XCTL CLK CSQ WEQ RBL PREB WLEN RWLEN ISOB SAE WEN VDD 0 control
XDEC AQ0 AQ1 AQ2 AQ3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 row_decoder
XRT RWLEN WEQ TRIM0 TRIM1 TRIM2 RWL SEL1 SEL2 SEL4 VDD 0 replica_trim
XCP BL0 BLB0 RBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL SEL1 SEL2 SEL4 PREB ISOB SAE SO0 SOB0 VDD 0 colpair
XWD0 BL0 BLB0 D0 WEN VDD 0 write_driver
VD0 D0 0 0
XOL0 SO0 SOB0 SAE Q0 VDD 0 out_latch
CQ0 Q0 0 12f
* the other 15 cells of rows 0 and 1 (word-line load); their bitlines held at the
* precharge level
XR0C1 VDD VDD WL0 VDD 0 bitcell
XR0C2 VDD VDD WL0 VDD 0 bitcell
XR0C3 VDD VDD WL0 VDD 0 bitcell
XR0C4 VDD VDD WL0 VDD 0 bitcell
XR0C5 VDD VDD WL0 VDD 0 bitcell
XR0C6 VDD VDD WL0 VDD 0 bitcell
XR0C7 VDD VDD WL0 VDD 0 bitcell
XR0C8 VDD VDD WL0 VDD 0 bitcell
XR0C9 VDD VDD WL0 VDD 0 bitcell
XR0C10 VDD VDD WL0 VDD 0 bitcell
XR0C11 VDD VDD WL0 VDD 0 bitcell
XR0C12 VDD VDD WL0 VDD 0 bitcell
XR0C13 VDD VDD WL0 VDD 0 bitcell
XR0C14 VDD VDD WL0 VDD 0 bitcell
XR0C15 VDD VDD WL0 VDD 0 bitcell
XR1C1 VDD VDD WL1 VDD 0 bitcell
XR1C2 VDD VDD WL1 VDD 0 bitcell
XR1C3 VDD VDD WL1 VDD 0 bitcell
XR1C4 VDD VDD WL1 VDD 0 bitcell
XR1C5 VDD VDD WL1 VDD 0 bitcell
XR1C6 VDD VDD WL1 VDD 0 bitcell
XR1C7 VDD VDD WL1 VDD 0 bitcell
XR1C8 VDD VDD WL1 VDD 0 bitcell
XR1C9 VDD VDD WL1 VDD 0 bitcell
XR1C10 VDD VDD WL1 VDD 0 bitcell
XR1C11 VDD VDD WL1 VDD 0 bitcell
XR1C12 VDD VDD WL1 VDD 0 bitcell
XR1C13 VDD VDD WL1 VDD 0 bitcell
XR1C14 VDD VDD WL1 VDD 0 bitcell
XR1C15 VDD VDD WL1 VDD 0 bitcell
* the macro's other loads: 16 more precharge blocks on PREB (2.42 um of pfet gate each),
* 16 more sense amplifiers on ISOB (2 x 1.0 um pfet) and SAE (2.0 um nfet foot), each
* as one device of the same gate area, plus the wire estimates of torsa
XLPRE VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 w=38.72 l=0.15 ad=0 as=0 pd=0 ps=0
XLISO VDD ISOB VDD VDD sky130_fd_pr__pfet_01v8 w=32.0 l=0.15 ad=0 as=0 pd=0 ps=0
XLSAE 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=32.0 l=0.15 ad=0 as=0 pd=0 ps=0
CWPREB PREB 0 8f
CWISOB ISOB 0 8f
CWSAE SAE 0 8f
CWWLEN WLEN 0 4f
CWRWLEN RWLEN 0 4f
CWWL0 WL0 0 5f
CWWL1 WL1 0 5f
CWRWL RWL 0 5f

* stored data: column 0 row 0 holds 1 (Q high), row 1 holds 0; the other cells 0
.ic v(xcp.xc0.q)={vdd} v(xcp.xc0.qb)=0 v(xcp.xc1.q)=0 v(xcp.xc1.qb)={vdd}
.ic v(xctl.acc)=0 v(xctl.accb)={vdd}

.control
set num_threads=1
save v(clk) v(bl0) v(blb0) v(isob) v(sae) v(q0) v(rbl) v(wl0) v(wl1) v(half) v(preb) v(xctl.acc) v(xctl.trip) v(wlen) v(rwl) v(rwlen) v(xctl.trip2) v(xctl.accb) v(so0) v(sob0) v(csq)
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
