* sense_amp: voltage-latch sense amplifier with PMOS isolation, no offset trim
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (one finger, end contacts).
.subckt sense_amp BL BLB ISOB SAE SO SOB VDD VSS
* ---- ISOLATION
* 2.0 um: the sense nodes follow the bitlines with a lag of 150-190 mV at the freeze (bench
* read, dv_sa_mv against dv_sae_mv); 1.0 um lagged more, wider loads BL and ISOB more
XPIL SO  ISOB BL  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPIR SOB ISOB BLB VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- LATCH
* nfet pair 3.0 x 0.2 um: offset sigma 9.5-10.6 mV over twenty seeds at the five corners (bench
* offset); 2.0 x 0.2 resolved a 50-80 mV input in ~0.8 ns at ss_cold and lost a read
XNL SO  SOB TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNR SOB SO  TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pfet pair 2.5 um pulls the winner back to the rail; at 1.5 um the out latch missed its reads
XPL SO  SOB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPR SOB SO  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNF TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends sense_amp
