* out_latch: set-reset output latch of a sense amplifier, open only while SAE is high. Hand-written.
* Ports: SO SOB (sense-amp nodes, both high until one falls), SAE, Q (macro output), VDD VSS.
* Two cross-coupled OAI21 gates, static and unratioed:
*   QI  = NOT((SOB or SAEB) and QBI)    SAE high and SOB low pulls QI up  -> Q = 1 (set)
*   QBI = NOT((SO  or SAEB) and QI)     SAE high and SO  low pulls QBI up -> Q = 0 (reset)
*   Q   = NOT QBI
* SAE low (SAEB high): both input pull-ups are cut and QI = NOT QBI, a plain latch whatever SO/SOB do
* (precharge, writes, deselected cycles). SAE high with SO and SOB both high also holds, so Q moves
* only once the sense amplifier has resolved, and only if the datum differs.
* Each side has its own SAEB pfet: with one header shared by both sides, SO and SOB both low would
* join QI and QBI through the two input pfets while the latch is closed.
* Offset: SO and SOB see the same two gates (a 2.0 um pfet and a 0.84 um nfet, ~4 fF). The input
* pfets sit at VDD, the SAEB pfets below them, so the node that swings when the latch opens is not
* on an input's source; what is left depends on the stored Q: ~0.2 mV (offset bench at tt, both states).
* Timing (offset bench circuit at 100 mV, tt): Q at 50 % 134 ps (set) / 99 ps (reset) after the
* falling sense-amp node reaches 10 % of VDD; 186 / 151 ps after it crosses 50 %.
* Junction areas: contacted ad/as = 0.29 um x W, pd/ps = 2 (W + 0.29) um; a diffusion shared by
* two series gates without a contact 0.21 um x W, perimeter W + 0.42 um.
.subckt out_latch SO SOB SAE Q VDD VSS
* SAE inverter: drives four 2 um pfet and two nfet gates (~12 fF); 1.5 / 0.84 um so that SAEB is low
* before the sense amplifier splits SO and SOB, even at ff_hot
XPE SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNE SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* --- QI gate (set side) ---
* set pull-up, input pfet from SOB at VDD, then the SAEB pfet: 2.0 um each, QI at 50 % ~70 ps after
* SOB at tt; 2.5 um gained 5-13 ps for 0.3 fF more on SOB (its load with XNSB is ~4 fF)
XPSB NS1 SOB  VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=2.42 ps=4.58
XPSA QI  SAEB NS1 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=2.42
* hold pull-up from QBI: minimum, it only holds QI high while the latch is closed
XPSC QI  QBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-down QBI in series with (SOB or SAEB): 1.0 um so QI falls fast on a reset; the SOB nfet 0.84 um
* (input load kept small), the SAEB nfet minimum (it acts only while the latch is closed)
XNSA QI  QBI NS2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=1.42
XNSB NS2 SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26
XNSC NS2 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.84 ps=1.42
* --- QBI gate (reset side): the mirror image, so SO and SOB load the sense amplifier equally ---
XPRB NR1 SO   VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.42 as=0.58 pd=2.42 ps=4.58
XPRA QBI SAEB NR1 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=2.42
XPRC QBI QI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNRA QBI QI  NR2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=1.42
XNRB NR2 SO  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26
XNRC NR2 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.84 ps=1.42
* output driver Q = NOT QBI: 10 fF plus the output wire; 2.0 / 1.0 um, Q at 50 % ~60 ps after QBI at tt
XPQ Q QBI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQ Q QBI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends out_latch
