* bitcell: 6T cell on logic rules
* Junction areas are the drawn cell's: bitline contacts shared with the cell above, supply
* contacts with the mirrored neighbour.
.subckt bitcell BL BLB WL VDD VSS
* pull-ups: minimum width, L 0.30. The long pass gate (below) is weak, so the pull-up
* is weakened too: a bitline at 0 through the pass gate pulls the high node to 0.37 V
* at worst (ff_hot) against an inverter trip of 0.75 V (write margin, scratch DC run).
XPUL Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.063 as=0.044 pd=1.14 ps=0.63
XPUR QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.063 as=0.044 pd=1.14 ps=0.63
* pull-downs: W/L 0.84/0.15 = 5.6 against the pass gate's 0.42/0.50 = 0.84, a beta
* ratio of 6.7 (plan: >= 2); the read-disturbed node stays at or under ~0.1 V (0.10 V at
* ff_hot, scratch DC run).
XPDL Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.088 pd=1.98 ps=1.05
XPDR QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.088 pd=1.98 ps=1.05
* pass gates: minimum width, L 0.50. Design review R4: the longer L lowers the cell
* current (79 uA at tt, 47 uA at fs_hot against 115 uA at L 0.30), hence the bitline
* slope, so the replica term is a larger part of the differential and the trim moves
* it; it also raises the read SNM and cuts the bitline leakage.
XPGL BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.044 as=0.063 pd=0.63 ps=1.14
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 ad=0.044 as=0.063 pd=0.63 ps=1.14
.ends bitcell
