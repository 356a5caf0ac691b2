* replica_trim: the replica word line and the static replica selects.
.subckt replica_trim RWLEN WE TRIM0 TRIM1 TRIM2 RWL SEL1 SEL2 SEL4 VDD VSS
* ---- SELECTS: SELk = NOR(TRIMk, WE); a write forces code 7 (cell 0 alone)
* static during an access, so minimum devices; pfets L 0.20 for standby leakage
XS1P1 S1A TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XS1P2 SEL1 WE   S1A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XS1N1 SEL1 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1N2 SEL1 WE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P1 S2A TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XS2P2 SEL2 WE   S2A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XS2N1 SEL2 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N2 SEL2 WE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4P1 S4A TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.122 pd=2.26 ps=0.3
XS4P2 SEL4 WE   S4A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.122 as=0.244 pd=0.3 ps=2.26
XS4N1 SEL4 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4N2 SEL4 WE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- RWLENB: the decoder's WLENB inverter scaled to one row
XWLN RWLENB RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWLP RWLENB RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* ---- REPLICA WORD LINE: a copy of a selected row of row_decoder (group pfet, NOR3 with its
* address inputs at VSS, both drivers); RWL carries the 16 replica cells, a row's 32 pass gates
XGP RG VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
XRNA RR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNB RR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNW RR RWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XRPA RS2 VSS RG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
XRPW RR RWLENB RS2 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XD1N RRB RR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XD1P RRB RR VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XD2N RWL RRB VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XD2P RWL RRB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.900 as=2.900 pd=20.58 ps=20.58
.ends replica_trim
