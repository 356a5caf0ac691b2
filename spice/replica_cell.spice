* replica_cell: the bit cell's six devices and sizes; the left inverter's input is SEL, not QB.
* SEL high holds Q at 0, so a high word line discharges RBL through the same pass gate and
* pull-down as a data cell reading 0; SEL low holds Q high, as the high side of a read cell.
.subckt replica_cell RBL RBLB WL SEL VDD VSS
XPUL Q  SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.063 as=0.044 pd=1.14 ps=0.63
XPUR QB Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.063 as=0.044 pd=1.14 ps=0.63
XPDL Q  SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.088 pd=1.98 ps=1.05
XPDR QB Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.088 pd=1.98 ps=1.05
XPGL RBL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.044 as=0.063 pd=0.63 ps=1.14
XPGR RBLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.044 as=0.063 pd=0.63 ps=1.14
.ends replica_cell
