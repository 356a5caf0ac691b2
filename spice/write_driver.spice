* write_driver: cross-coupled write driver of one column
.subckt write_driver BL BLB DIN WEN VDD VSS
* local complements (minimum inverters, loaded by two gates each)
XIDP DINB DIN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
XIDN DINB DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
XIWP WENB WEN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
XIWN WENB WEN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
* pull-down stacks: 1.5/0.15 each, two in series ~ 0.75 um effective, about 2x the
* cell's pass gate in current after the body effect; pulls the bitline to ~0 early in the
* write pulse and holds it against the cell's pull-up through the pass gate (sf_hot).
* WEN's device is the one on the bitline: off through a read, it keeps the stack node, charged
* or not by DIN, off both bitlines, so DIN loads BL and BLB alike under the amplifier's kick.
XNL  BL  WEN  NL  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.218 as=0.12 pd=3.29 ps=0.16
XNLF NL  DINB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.12 as=0.218 pd=0.16 ps=3.29
XNR  BLB WEN  NR  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.218 as=0.12 pd=3.29 ps=0.16
XNRF NR  DIN  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.12 as=0.218 pd=0.16 ps=3.29
* cross-coupled PMOS on the bitlines, behind a header on only while WEN is high: it
* holds the undriven bitline at VDD during the write, so the cell's high side is not
* dragged down through its pass gate. 0.42 minimum: it only holds a level.
XPH  H   WENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.97 ps=1.97
XPXL BL  BLB  H   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
XPXR BLB BL   H   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
.ends write_driver
