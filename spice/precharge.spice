* precharge: bitline precharge and equaliser, PMOS, active-low PREB
.subckt precharge BL BLB PREB VDD
* 1.5 um: the bitline (45 fF with the sense nodes behind the open isolation, bench cratio) and
* the sense node restored through the isolation are back within 20 mV of vdd by the next edge
* at ss_cold (1.0 um left 19 mV and cost the next read's differential)
XPBL BL  PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.58 ps=2.58
XPBR BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.58 ps=2.58
* equaliser: shorts BL to BLB so both end at one level whatever each pull-up gives
XPEQ BL  PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
.ends precharge
