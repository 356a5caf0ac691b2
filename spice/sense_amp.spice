* sense_amp: voltage-latch sense amplifier with PMOS isolation, no offset trim. Hand-written.
* Ports: BL BLB (bitlines), ISOB (isolation gate, high = isolated), SAE (sense enable, high = fire),
*        SO SOB (latch nodes; SO follows BL, SOB follows BLB), VDD VSS.
* ISOB low: SO/SOB track the bitlines (idle: both at the precharge level). ISOB high freezes the
* differential; SAE fires the foot one gate later and BL > BLB resolves to SO high, SOB low (a 1).
* SAE falls with ISOB still high; when ISOB falls SO/SOB are restored from the precharged bitlines
* through the isolation (no SA precharge device: one gated by SAE would fight a developing bitline).
* A write keeps ISOB high and SAE low, so a driven bitline never reaches SO/SOB.
* Mismatch (kit, continuous models): nfet sigma(Vt) = 3.356 mV um / sqrt(WL) times W,L factors
* that reach ~4x at minimum size; pfet 5.856 mV um / sqrt(WL), no factors. The nfet pair decides:
* the pfets are off while both nodes sit near VDD and only restore the winner.
* Bitline load of the isolation, SA and out_latch together: 13.1-13.4 fF a bitline (small-signal at
* the precharge level, five corners).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (one finger, end contacts).
.subckt sense_amp BL BLB ISOB SAE SO SOB VDD VSS
* isolation: 1.0 um, min L: SO tracks BL with a time constant of 44 ps at tt, 63 ps at ss_cold, so
* the frozen differential lags the bitlines' by that much; 2.0 um would halve it but adds ~2.7 fF to
* each bitline (~15.8 fF, over the ~13 fF plan) and doubles ISOB's gate load
XPIL SO  ISOB BL  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIR SOB ISOB BLB VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet pair: 3.0 x 0.25 um: ~5.4 mV Vt sigma a device with the kit's factors (~7.7 mV for the pair,
* offset sigma 7.4-8.1 mV over twenty seeds at the five corners), and W/L = 12 to resolve to full
* swing in 180 ps at ss_cold (100 mV in);
* its gate (~6 fF) is the largest part of the node load
XNL SO  SOB TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNR SOB SO  TAIL VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pfet pair: 2.5 um, min L, pulls the winner back from its dip (~1.17 V at ss_cold) to 90 % within
* the 200 ps (the first cut, 1.0 x 0.3 um with a 1.5 x 0.4 um nfet pair, took 380 ps); ~9.6 mV Vt
* sigma a device, weighted down because it conducts only late
XPL SO  SOB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPR SOB SO  VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* foot: common to both halves (adds no offset); 2.0 um, min L: 3 um gained only ~10 ps at ss_cold
* and deepened the winner's dip
XNF TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
