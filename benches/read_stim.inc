* the read bench's cycles at 200 MHz, shared by the read and read_far benches: write row 0 (a 1) and
* row 1 (a 0); read row 0 straight after the write, row 1, and row 0 again straight after a read;
* then a deselected cycle. CLK rises at 2, 7, 12, 17, 22 and 27 ns.
VCLK CLK_n 0 PWL(0 {vdd} 1.95n {vdd} 2.05n 0 4.45n 0 4.55n {vdd} 6.95n {vdd} 7.05n 0 9.45n 0 9.55n {vdd} 11.95n {vdd} 12.05n 0 14.45n 0 14.55n {vdd} 16.95n {vdd} 17.05n 0 19.45n 0 19.55n {vdd} 21.95n {vdd} 22.05n 0 24.45n 0 24.55n {vdd} 26.95n {vdd} 27.05n 0 29.45n 0 29.55n {vdd})
* CS 1 for the five accesses; WE 1 for the two writes; address 0, 1, 0, 1, 0
VCS CS_n 0 PWL(0 0 24.45n 0 24.55n {vdd})
VWE WE_n 0 PWL(0 0 9.45n 0 9.55n {vdd})
VA0 A0_n 0 PWL(0 {vdd} 4.45n {vdd} 4.55n 0 9.45n 0 9.55n {vdd} 14.45n {vdd} 14.55n 0 19.45n 0 19.55n {vdd})
VA1 A1_n 0 {vdd}
VA2 A2_n 0 {vdd}
VA3 A3_n 0 {vdd}
VT0 T0_n 0 {vdd*(1-t0)}
VT1 T1_n 0 {vdd*(1-t1)}
VT2 T2_n 0 {vdd*(1-t2)}
* the registered write data of the read columns: 1 for the first write, 0 for the second
VD0 D0_n 0 PWL(0 0 4.45n 0 4.55n {vdd})
XBD0 D0_n D0 VB benchinv
* the access latch starts reset, as after any earlier cycle
.ic v(xctl.acc)=0 v(xctl.accb)={vdd}
