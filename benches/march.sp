* march: the whole macro through the generated stimulus (benches/gen_march.py); measure/march.py
* prints its figures from march.dat, and this deck prints wl_pulse_ns, word line 5's first pulse (R6)
.include $ROOT/trim/codes.sp
.include $ROOT/benches/march_stim.sp
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/torsa.spice
.param t0 = {trim_code - 2*floor(trim_code/2)}
.param t1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param t2 = {floor(trim_code/4)}

* the macro's supply ramps; the bench drivers have their own supply, on from the start
Vdd VDD 0 PWL(0 0 {t_ramp} {vdd})
Vbench VB 0 {vdd}
Vhalf HALF 0 {vdd/2}

* bench drivers: every input through its own CMOS inverter on the bench supply; the
* generated PWL sources give each input's complement (edges 100 ps)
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
XBCLK CLK_n CLK VB benchclk
XBCS CS_n CS VB benchinv
XBWE WE_n WE VB benchinv
XBA0 A0_n A0 VB benchinv
XBA1 A1_n A1 VB benchinv
XBA2 A2_n A2 VB benchinv
XBA3 A3_n A3 VB benchinv
XBD0 D0_n D0 VB benchinv
XBD1 D1_n D1 VB benchinv
XBD2 D2_n D2 VB benchinv
XBD3 D3_n D3 VB benchinv
XBD4 D4_n D4 VB benchinv
XBD5 D5_n D5 VB benchinv
XBD6 D6_n D6 VB benchinv
XBD7 D7_n D7 VB benchinv
XBD8 D8_n D8 VB benchinv
XBD9 D9_n D9 VB benchinv
XBD10 D10_n D10 VB benchinv
XBD11 D11_n D11 VB benchinv
XBD12 D12_n D12 VB benchinv
XBD13 D13_n D13 VB benchinv
XBD14 D14_n D14 VB benchinv
XBD15 D15_n D15 VB benchinv
* the trim code: static, from trim/codes.sp at this corner
VT0 T0_n 0 {vdd*(1-t0)}
VT1 T1_n 0 {vdd*(1-t1)}
VT2 T2_n 0 {vdd*(1-t2)}
XBT0 T0_n TRIM0 VB benchinv
XBT1 T1_n TRIM1 VB benchinv
XBT2 T2_n TRIM2 VB benchinv

XDUT CLK CS WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 TRIM2 TRIM1 TRIM0 VDD 0 torsa
* each Q loaded with 10 fF
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
CQ4 Q4 0 10f
CQ5 Q5 0 10f
CQ6 Q6 0 10f
CQ7 Q7 0 10f
CQ8 Q8 0 10f
CQ9 Q9 0 10f
CQ10 Q10 0 10f
CQ11 Q11 0 10f
CQ12 Q12 0 10f
CQ13 Q13 0 10f
CQ14 Q14 0 10f
CQ15 Q15 0 10f

* TSTOP is the generated schedule's t_stop (benches/march_stim.sp); TMAX 100 ps lets the
* ramp and the standby take long steps while every PWL corner is a breakpoint
.tran 10p {t_stop} 0 100p
* KLU, not this build's default Sparse 1.3: half the CPU time on the whole macro (tt, signoff sim)
.options klu

.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) i(vdd) v(half) v(xdut.wl5)
run
set wr_singlescale
set wr_vecnames
wrdata march.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) i(vdd)
let wlw = -1
meas tran wlr when v(xdut.wl5)=v(half) rise=1
meas tran wlf when v(xdut.wl5)=v(half) fall=1
let wlw = (wlf - wlr)*1e9
if wlw > 0
  echo "wl_pulse_ns = $&wlw"
else
  echo "error: no word-line pulse measured on word line 5"
end
.endc
.end
