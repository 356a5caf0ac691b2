* precharge: bitline precharge and equalise, PMOS, active-low PREB. Hand-written.
* Ports: BL BLB PREB VDD.
* Sizing: restore a fully written bitline (C_BL 24 fF at tt with the sense amplifier's
* nodes behind the open isolation, bench cratio) from 0 V in <= 1.0 ns at ss_cold (1.62 V,
* -40 C): ~24 fF x 1.62 V / 0.6 ns ~ 65 uA on average, well inside what a 1.0/0.15 pfet
* gives. Read slice (bench read): the deepest bitline is within 6 mV of vdd at the next
* clock edge at ss_cold.
.subckt precharge BL BLB PREB VDD
XPBL BL  PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.29 ps=2.29
XPBR BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.29 ps=2.29
* equaliser: shorts BL to BLB so both end at one level whatever each pull-up gives
XPEQ BL  PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=1.13 ps=1.13
.ends precharge
