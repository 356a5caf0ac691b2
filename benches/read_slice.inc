* read slice of TORSA, shared by the read, read_far and trim_step benches
* SUPPLIES: the macro's, and a separate bench supply for the input drivers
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
XCTL CLK CSQ WEQ RBL PREB ACCD RWLEN KILL SAE WEN VDD 0 control
XDEC AQ0 AQ1 AQ2 AQ3 ACCD KILL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 row_decoder
XRT RWLEN KILL WEQ TRIM0 TRIM1 TRIM2 RWL0 RWL1 RWL2 RWL4 VDD 0 replica_trim
XCP BL0 BLB0 RBL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL4 PREB SAE WEN D0 Q0 SO0 SOB0 VDD 0 colpair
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
* their data, a checkerboard: left to the operating point, with both bitlines at vdd a cell can sit
* at its metastable point and load its word line differently from read to read (45 mV of the
* differential at ss_cold, read 1 against read 3)
.ic v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr0c2.q)=0 v(xr0c2.qb)={vdd} v(xr0c3.q)={vdd} v(xr0c3.qb)=0
+ v(xr0c4.q)=0 v(xr0c4.qb)={vdd} v(xr0c5.q)={vdd} v(xr0c5.qb)=0 v(xr0c6.q)=0 v(xr0c6.qb)={vdd}
+ v(xr0c7.q)={vdd} v(xr0c7.qb)=0 v(xr0c8.q)=0 v(xr0c8.qb)={vdd} v(xr0c9.q)={vdd} v(xr0c9.qb)=0
+ v(xr0c10.q)=0 v(xr0c10.qb)={vdd} v(xr0c11.q)={vdd} v(xr0c11.qb)=0 v(xr0c12.q)=0 v(xr0c12.qb)={vdd}
+ v(xr0c13.q)={vdd} v(xr0c13.qb)=0 v(xr0c14.q)=0 v(xr0c14.qb)={vdd} v(xr0c15.q)={vdd} v(xr0c15.qb)=0
+ v(xr1c1.q)=0 v(xr1c1.qb)={vdd} v(xr1c2.q)={vdd} v(xr1c2.qb)=0 v(xr1c3.q)=0 v(xr1c3.qb)={vdd}
+ v(xr1c4.q)={vdd} v(xr1c4.qb)=0 v(xr1c5.q)=0 v(xr1c5.qb)={vdd} v(xr1c6.q)={vdd} v(xr1c6.qb)=0
+ v(xr1c7.q)=0 v(xr1c7.qb)={vdd} v(xr1c8.q)={vdd} v(xr1c8.qb)=0 v(xr1c9.q)=0 v(xr1c9.qb)={vdd}
+ v(xr1c10.q)={vdd} v(xr1c10.qb)=0 v(xr1c11.q)=0 v(xr1c11.qb)={vdd} v(xr1c12.q)={vdd} v(xr1c12.qb)=0
+ v(xr1c13.q)=0 v(xr1c13.qb)={vdd} v(xr1c14.q)={vdd} v(xr1c14.qb)=0 v(xr1c15.q)=0 v(xr1c15.qb)={vdd}
* the macro's other loads: the 15 columns beyond colpair's two (data and replica): 15 precharge
* blocks (1.62 um of pfet gate each) and 15 amplifiers' reset (five 0.42 um pfets each) on PREB,
* 15 amplifiers' feet (0.6 um nfet) on SAE, each kind as one device of the same gate area, plus the
* wire estimates of torsa
XLPRE VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 w=24.3 l=0.15 ad=0 as=0 pd=0 ps=0
XLSAP VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=0 as=0 pd=0 ps=0
XLSAE 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=0 as=0 pd=0 ps=0
CWPREB PREB 0 8f
CWSAE SAE 0 8f
CWACCD ACCD 0 4f
CWKILL KILL 0 4f
CWRWLEN RWLEN 0 4f
CWWL0 WL0 0 5f
CWWL1 WL1 0 5f
CWRWL0 RWL0 0 2f
CWRWL1 RWL1 0 2f
CWRWL2 RWL2 0 2f
CWRWL4 RWL4 0 2f

* KLU: the same figures as the default solver (read, ss_cold), ~15% less time (CI budget, R9)
.options klu
