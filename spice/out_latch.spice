* out_latch: set-reset latch of NAND2 gates on the sense amplifier's outputs, and the Q driver
* SO and SOB are high between reads; the one that falls sets the latch, so Q holds through writes
* and deselected cycles. Pfets off in standby with the supply across them are L 0.20.
.subckt out_latch SO SOB Q VDD VSS
* ---- SET SIDE: QI = NAND(SOB, QBI)
* SOB's nfet at the bottom of the stack: its gate sees a conducting channel whatever the latch holds,
* so SO and SOB carry the same load (with the input on top the amplifier read 25 mV off, tt)
XPS1 QI  SOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.061 as=0.122 pd=0.71 ps=1.42
XPS2 QI  QBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.061 as=0.122 pd=0.71 ps=1.42
XNS1 QI  QBI NS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.053 pd=1.42 ps=0.25
XNS2 NS  SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.053 as=0.122 pd=0.25 ps=1.42
* ---- RESET SIDE: QBI = NAND(SO, QI), the mirror image
XPR1 QBI SO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.061 as=0.122 pd=0.71 ps=1.42
XPR2 QBI QI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.061 as=0.122 pd=0.71 ps=1.42
XNR1 QBI QI  NR  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.053 pd=1.42 ps=0.25
XNR2 NR  SO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.053 as=0.122 pd=0.25 ps=1.42
* ---- Q DRIVER: 10 fF and the output wire
XPQ Q QBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNQ Q QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends out_latch
