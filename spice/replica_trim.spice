* replica_trim: the replica word lines, a copy of a selected row's path, and the trim code's
* static selects of the replica cell groups
.subckt replica_trim RWLEN WE TRIM0 TRIM1 TRIM2 RWL0 RWL1 RWL2 RWL4 VDD VSS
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
* ---- RWLENB: the decoder's WLENB inverter scaled to one row
XWLN RWLENB RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XWLP RWLENB RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* ---- ROW PATH: a selected row of row_decoder (group pfet, NOR3 with its address inputs at
* VSS, first driver)
XGP RG VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.900 as=2.900 pd=20.58 ps=20.58
XRNA RR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNB RR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRNW RR RWLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XRPA RS2 VSS RG VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
XRPW RR RWLENB RS2 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XD1N RRB RR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XD1P RRB RR VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* ---- GROUP DRIVERS: RWLg = NOR2(RRB, SELBg); RWL0's select input is tied on
* Each line's drawn wire (5-8 fF, extraction) outweighs its 2-8 pass gates, so RWL0 and RWL1
* share one size and RWL2 and RWL4 are 2x and 1.5x of it, chosen on the steps of the
* differential between codes (trim/sweep.md, doc/failures.md)
XG0N1 RWL0 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG0N2 RWL0 VSS   VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG0P1 G0A  VSS   VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.450 as=0.725 pd=10.58 ps=0.3
XG0P2 RWL0 RRB   G0A VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 ad=0.725 as=1.450 pd=0.3 ps=10.58
XG1N1 RWL1 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1N2 RWL1 SELB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1P1 G1A  SELB1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.450 as=0.725 pd=10.58 ps=0.3
XG1P2 RWL1 RRB   G1A VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 ad=0.725 as=1.450 pd=0.3 ps=10.58
XG2N1 RWL2 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2N2 RWL2 SELB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2P1 G2A  SELB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.900 as=1.450 pd=20.58 ps=0.3
XG2P2 RWL2 RRB   G2A VDD sky130_fd_pr__pfet_01v8 w=10.0 l=0.18 ad=1.450 as=2.900 pd=0.3 ps=20.58
XG4N1 RWL4 RRB   VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XG4N2 RWL4 SELB4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XG4P1 G4A  SELB4 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=1.088 pd=15.58 ps=0.3
XG4P2 RWL4 RRB   G4A VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=1.088 as=2.175 pd=0.3 ps=15.58
.ends replica_trim
