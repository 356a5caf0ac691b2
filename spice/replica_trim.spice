* replica_trim: replica word-line drivers and the 3-bit trim. Kept as text, no generator:
* the four line stages below repeat one stage (the decoder's row) with nets renamed.
* Ports: RWLEN WE TRIM0 TRIM1 TRIM2 RWL0 RWL1 RWL2 RWL4 VDD VSS.
* The replica column's cells are grouped on four replica word lines: RWL0 carries 1
* cell and is always driven; RWL1 1 cell, RWL2 2 cells, RWL4 4 cells, each driven only
* while its trim bit is 0. Cells pulling RBL: n = 1 + (1-T0) + 2(1-T1) + 4(1-T2)
* = 8 - code; code 0 is the fastest sense-enable (8 cells), code 7 the slowest (1).
* A write (WE = 1) forces code 7: every switched line stays low and RWL0 alone fires,
* the longest replica delay, so the write pulse is the longest the loop can make.
* Each line's path is a copy of a row's in row_decoder (its group pfet, NOR3, driver
* inverter 1 and word-line driver, same devices and sizes; the address inputs at VSS, as
* a selected row's are low), fed from RWLENB, an inverter like the decoder's WLENB scaled
* to 4 rows of load; so RWL rises and falls with WL. Each line carries a full row's gate
* load (32 pass gates, 0.42/0.50) counting its own replica cells, so the slopes match.
* ENB_k = OR(TRIM_k, WE), low when line k fires: static during an access (TRIM is
* static, WE changes only at the clock edge), minimum devices.
* Junction areas: ad = as = w x 0.29, pd = ps = 2 (w + 0.29) (estimate until drawn).
.subckt replica_trim RWLEN WE TRIM0 TRIM1 TRIM2 RWL0 RWL1 RWL2 RWL4 VDD VSS
* ---- RWLENB: the decoder's WLENB inverter (8/14 for 16 rows) scaled to 4 rows: 2/3.5
XWLN RWLENB RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLP RWLENB RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* ---- RWLEN's load made equal to WLEN's (the decoder's 8/14 WLENB inverter): the rest of
* that gate area as two devices with source, drain and body on their rail, so the
* control's two identical NOR2s see equal loads and RWLEN rises with WLEN
XLWN VSS RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=0 as=0 pd=0 ps=0
XLWP VDD RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=0 as=0 pd=0 ps=0
* ---- ENB1 = OR(TRIM0, WE): NOR2 then inverter
XE1P1 E1A TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XE1P2 EN1 WE  E1A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XE1N1 EN1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1N2 EN1 WE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1IP ENB1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE1IN ENB1 EN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- ENB2 = OR(TRIM1, WE): NOR2 then inverter
XE2P1 E2A TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XE2P2 EN2 WE  E2A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XE2N1 EN2 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2N2 EN2 WE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE2IP ENB2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE2IN ENB2 EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- ENB4 = OR(TRIM2, WE): NOR2 then inverter
XE4P1 E4A TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XE4P2 EN4 WE  E4A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XE4N1 EN4 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE4N2 EN4 WE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE4IP ENB4 EN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE4IN ENB4 EN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- RWL0: the decoder's XG0P and row 0's nine lines, X10B -> VSS, X32B -> VSS,
* WLENB -> RWLENB (each line has its own group pfet, as a row of a selected group does)
XG0P RG0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
XR0NA RR0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR0NB RR0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR0NW RR0 RWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XR0PA R0_S2 VSS RG0 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
XR0PW RR0 RWLENB R0_S2 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XR0D1N RRB0 RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XR0D1P RRB0 RR0 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR0D2N RWL0 RRB0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XR0D2P RWL0 RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.900 as=2.900 pd=20.58 ps=20.58
* ---- RWL1: the decoder's XG0P and row 0's nine lines, X10B -> ENB1, X32B -> VSS,
* WLENB -> RWLENB (each line has its own group pfet, as a row of a selected group does)
XG1P RG1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
XR1NA RR1 ENB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1NB RR1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1NW RR1 RWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XR1PA R1_S2 ENB1 RG1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
XR1PW RR1 RWLENB R1_S2 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XR1D1N RRB1 RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XR1D1P RRB1 RR1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR1D2N RWL1 RRB1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XR1D2P RWL1 RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.900 as=2.900 pd=20.58 ps=20.58
* ---- RWL2: the decoder's XG0P and row 0's nine lines, X10B -> ENB2, X32B -> VSS,
* WLENB -> RWLENB (each line has its own group pfet, as a row of a selected group does)
XG2P RG2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
XR2NA RR2 ENB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2NB RR2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2NW RR2 RWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XR2PA R2_S2 ENB2 RG2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
XR2PW RR2 RWLENB R2_S2 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XR2D1N RRB2 RR2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XR2D1P RRB2 RR2 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR2D2N RWL2 RRB2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XR2D2P RWL2 RRB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.900 as=2.900 pd=20.58 ps=20.58
* ---- RWL4: the decoder's XG0P and row 0's nine lines, X10B -> ENB4, X32B -> VSS,
* WLENB -> RWLENB (each line has its own group pfet, as a row of a selected group does)
XG4P RG4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
XR4NA RR4 ENB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4NB RR4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4NW RR4 RWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XR4PA R4_S2 ENB4 RG4 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
XR4PW RR4 RWLENB R4_S2 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XR4D1N RRB4 RR4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XR4D1P RRB4 RR4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR4D2N RWL4 RRB4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XR4D2P RWL4 RRB4 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.900 as=2.900 pd=20.58 ps=20.58
* ---- the rest of a full row's gate load on each line: 32 pass gates (0.42/0.50) less
* the 2 per replica cell that the line drives in colpair. One device of equal gate area
* (w = 0.42 x gates), source, drain and body at VSS (so its junctions carry nothing).
XL0 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=12.6  l=0.50 ad=0 as=0 pd=0 ps=0
XL1 VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.6  l=0.50 ad=0 as=0 pd=0 ps=0
XL2 VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=11.76 l=0.50 ad=0 as=0 pd=0 ps=0
XL4 VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=10.08 l=0.50 ad=0 as=0 pd=0 ps=0
.ends replica_trim
