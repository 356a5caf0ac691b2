* the read bench's two reads at 200 MHz (row 0, a 1, then row 1, a 0) and a deselected cycle,
* shared by the read and read_far benches. CLK rises at 2, 7 and 12 ns.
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
* stored data: column 0 row 0 holds 1 (Q high), row 1 holds 0; the sense nodes start restored
.ic v(xcp.xc0_q)={vdd} v(xcp.xc0_qb)=0 v(xcp.xc1_q)=0 v(xcp.xc1_qb)={vdd}
.ic v(xctl.acc)=0 v(xctl.accb)={vdd} v(so0)={vdd} v(sob0)={vdd}
