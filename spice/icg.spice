* icg: clock gate of the 16 data registers
* Standby (CLK, CS, WE low) leaves XPC2, XPL1 and XPD off with the supply across them: long L.
.subckt icg CLK CS WE GCLK VDD VSS
* ---- ENABLE: ENB = NAND(CS, WE)
XPE1 ENB CS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPE2 ENB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNE1 ENB CS NE  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=1.26
XNE2 NE  WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26
* ---- LATCH CLOCKS: CKB = not CLK, CK = not CKB
* the latch opens two gates after CLK falls, when the NAND below already holds GB high
XPC1 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPC2 CK  CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNC2 CK  CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- LATCH: EN = not ENB while CLK is low, held while CLK is high
XPL1 LP  ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.176 pd=2.26 ps=1.26
XPL2 EN  CK  LP  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26
XNL1 EN  CKB LN  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=1.26
XNL2 LN  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26
XPK0 ENX EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNK0 ENX EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK1 KP  ENX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.088 pd=1.42 ps=0.84
XPK2 EN  CKB KP  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.088 as=0.122 pd=0.84 ps=1.42
XNK1 EN  CK  KN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.84
XNK2 KN  ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.84 ps=1.42
* ---- GATE: GB = NAND(CLK, EN), CLK's nfet at the output
XPG1 GB  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XPG2 GB  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XNG1 GB  CLK NG  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.420 pd=4.58 ps=2.42
XNG2 NG  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.420 as=0.580 pd=2.42 ps=4.58
* ---- DRIVER: 16 registers' CLK (~2.2 fF each) and ~45 um of wire
XPD GCLK GB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.18 ad=1.740 as=1.740 pd=12.58 ps=12.58
XND GCLK GB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
.ends icg
