* precharge: bitline precharge and equaliser, PMOS, active-low PREB
.subckt precharge BL BLB PREB VDD
* 0.6 um: PREB carries 17 of these, so their gate is read energy; a bitline of ~25 fF left at
* 0.9 V by a read is back within a few mV of vdd in ~0.2 ns at ss_cold
XPBL BL  PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=1.78 ps=1.78
XPBR BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.087 pd=1.78 ps=1.78
* equaliser: shorts BL to BLB so both end at one level whatever each pull-up gives
XPEQ BL  PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
.ends precharge
