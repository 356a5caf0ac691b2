* out_latch: output latch of a sense amplifier, open only while SAE is high (R2)
* SO and SOB see the same two gates (a 2.0 um pfet and a 0.84 um nfet, ~4 fF) whatever Q holds
.subckt out_latch SO SOB SAE Q VDD VSS
* ---- SAE INVERTER
* 0.84 / 0.42: SAEB carries two 1.0 um pfet and two nfet gates (~5 fF) and falls before the sense
* amplifier splits SO and SOB, even at ff_hot; it swings on every read, so it is kept small
XPE SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNE SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- SET SIDE: QI = NOT((SOB or SAEB) and QBI)
* input pfet at VDD, the SAEB pfet below it, so the node that swings when the latch opens is not on
* an input's source (a 2.4 mV offset with them swapped); one SAEB pfet a side, as a shared one joins
* QI and QBI when SO and SOB are both low
XPSB NS1 SOB  VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=2.42 ps=4.58
XPSA QI  SAEB NS1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=1.42
XPSC QI  QBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNSA QI  QBI NS2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=1.42
XNSB NS2 SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26
XNSC NS2 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.84 ps=1.42
* ---- RESET SIDE: QBI = NOT((SO or SAEB) and QI), the mirror image
XPRB NR1 SO   VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=2.42 ps=4.58
XPRA QBI SAEB NR1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=1.42
XPRC QBI QI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNRA QBI QI  NR2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=1.42
XNRB NR2 SO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26
XNRC NR2 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.84 ps=1.42
* ---- Q DRIVER: 10 fF and the output wire
XPQ Q QBI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQ Q QBI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends out_latch
