* replica_cell: the bit cell's six devices and sizes, wired so that a high word line
* always discharges RBL. Hand-written.
* Ports: RBL RBLB WL VDD VSS. The left inverter's input is tied to VDD (not QB), so Q
* is held at 0 by XPDL and QB at VDD by XPUR: the read current into RBL is that of a
* cell storing 0 on its BL side, through the same pass gate and pull-down, with the
* same junctions on RBL as a data cell has on BL. Sizes and areas as in bitcell.
.subckt replica_cell RBL RBLB WL VDD VSS
XPUL Q  VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.063 as=0.044 pd=1.14 ps=0.63
XPUR QB Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.063 as=0.044 pd=1.14 ps=0.63
XPDL Q  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.088 pd=1.98 ps=1.05
XPDR QB Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.088 pd=1.98 ps=1.05
XPGL RBL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.044 as=0.063 pd=0.63 ps=1.14
XPGR RBLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.044 as=0.063 pd=0.63 ps=1.14
.ends replica_cell
