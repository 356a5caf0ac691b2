* replica_trim: the replica word lines, a copy of a selected row's path, and the trim code's
* static selects of the replica cell groups
.subckt replica_trim RWLEN KILL WE TRIM0 TRIM1 TRIM2 RWL0 RWL1 RWL2 RWL4 VDD VSS
* ---- SELECTS: SELBk = TRIMk + WE; a write forces code 7 (cell 0 alone), the longest pulse;
* static during an access, so minimum devices; pfets L 0.20 for standby leakage
XS1P1 S1A  TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XS1P2 SEL1 WE    S1A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XS1N1 SEL1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1N2 SEL1 WE    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1P3 SELB1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1N3 SELB1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P1 S2A  TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XS2P2 SEL2 WE    S2A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XS2N1 SEL2 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N2 SEL2 WE    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P3 SELB2 SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2N3 SELB2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4P1 S4A  TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XS4P2 SEL4 WE    S4A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XS4N1 SEL4 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4N2 SEL4 WE    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4P3 SELB4 SEL4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS4N3 SELB4 SEL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- ROW PATH: a copy of a selected row of row_decoder from ACCD on (X10B NAND3 with its address
* inputs tied on, P10 NOR2 with the kill, ROWB NAND2), at half the predecoder's size with half
* P10's load, so its stages keep the decoder's fanout; RWLEN stands for ACCD
XRXN1 RX  RWLEN RXS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
XRXN2 RXS VDD   RXT VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
XRXN3 RXT VDD   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
XRXP1 RX  RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPNK RP  KILL  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPNX RP  RX    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPPX RPS RX    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRPPK RP  KILL  RPS VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* half of P10's other load: three more rows' NAND2 inputs and ~20 um of wire
XRLN VSS RP VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0 as=0 pd=0 ps=0
XRLP VDD RP VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0 as=0 pd=0 ps=0
CRL RP VSS 1.5f
XRRN1 RRB RP  RRS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRRN2 RRS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRRP1 RRB RP  VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- GROUP DRIVERS: RWLg = NOR2(RRB, SELBg), the word-line driver's copy; RWL0's select is
* tied on. Each pfet pair in series is twice the word-line driver's width scaled to the line's load
* (1, 1, 2 and 4 cells of 1.9 fF and ~5 fF of wire against ~36 fF), so the lines rise as the word
* line does
XG0N1 RWL0 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XG0N2 RWL0 VSS   VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XG0P1 G0A  VSS   VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.348 pd=5.38 ps=0.3
XG0P2 RWL0 RRB   G0A VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.348 as=0.696 pd=0.3 ps=5.38
XG1N1 RWL1 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XG1N2 RWL1 SELB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XG1P1 G1A  SELB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.348 pd=5.38 ps=0.3
XG1P2 RWL1 RRB   G1A VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.348 as=0.696 pd=0.3 ps=5.38
XG2N1 RWL2 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XG2N2 RWL2 SELB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XG2P1 G2A  SELB2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.464 pd=6.98 ps=0.3
XG2P2 RWL2 RRB   G2A VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.464 as=0.928 pd=0.3 ps=6.98
XG4N1 RWL4 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG4N2 RWL4 SELB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG4P1 G4A  SELB4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=0.696 pd=10.18 ps=0.3
XG4P2 RWL4 RRB   G4A VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=0.696 as=1.392 pd=0.3 ps=10.18
.ends replica_trim
