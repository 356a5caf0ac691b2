* dff: rising-edge master-slave D flip-flop, Q only. Hand-written.
* SKY130 sky130_fd_pr__nfet_01v8 / pfet_01v8, 20 devices.
* Ports: D CLK Q VDD VSS. Captures D on CLK's rising edge; Q holds until the next one.
* Use: 22 copies in the macro hold A3..A0, D15..D0, WE and CS. Q drives ~8-11 fF
* (a write driver's input, or the row decoder's address input, ~11 fF at tt).
*
* Structure (transmission-gate master-slave, static in both phases):
*   CLK -> inverter -> CKB -> inverter -> CK     (both clock phases made here, so
*                                                 CLK sees one small inverter)
*   master: D --TG1 (open while CLK low)--> M1 -> inverter -> M2
*           clocked keeper M2 -> M1, on while CLK high
*   slave:  M2 --TG2 (open while CLK high)--> S1 -> inverter -> Q
*           clocked keeper Q -> S1, on while CLK low
* Critical paths at CLK's rise: Q rising = CKB fall, CK rise, S1 fall (TG2 n),
* Q rise (XPS); Q falling = CKB fall, S1 rise (XPM through TG2 p), Q fall (XNS).
* Only the devices on these paths are wider than minimum.
*
* Length rules (leakage, this kit's pfet_01v8 models at ff_hot, 1.98 V, 85 C,
* off current with |Vds| = 1.98 V):
*   pfet L = 0.15: 3.7 nA at w = 0.42, 37 nA at w = 0.84, ~100 nA at w = 2 (the
*     wider bins leak far more per um), so no pfet here is minimum length;
*   pfet L = 0.20: ~0.08 nA at the widths used here (2.0, 2.5), ~0.62x the L = 0.15 drive
*     at ss_cold: used on the four pfets of the critical paths;
*   pfet L = 0.25: < 0.05 nA, ~0.5x drive: used on every other pfet;
*   nfet L = 0.15: < 0.05 nA: all nfets are minimum length.
* Standby leakage of one flip-flop at ff_hot (CLK low, DC operating point): 0.30-0.43 nA
* in each of the four (D, Q) states.
* Delays and leakages quoted here come from scratch ngspice runs (not committed).
* Diffusions: ad = as = w x 0.29 um, pd = ps = 2 x (w + 0.29) um (contacted
* diffusion; shared stack nodes counted the same, a small overestimate).
.subckt dff D CLK Q VDD VSS
* --- clock phases -----------------------------------------------------------
* CKB = not CLK. n 1.0: CKB's fall starts both critical paths; p minimum, long:
* CKB's rise (CLK falling) only opens the master. CLK load ~2.2 fF a copy (tt).
XNCB CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XPCB CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* CK = not CKB. p 2.0/0.20: CK's rise opens TG2's n and ends the slave keeper's
* pull-up, on the Q-rising path; n minimum: CK's fall is not timing-critical.
XNCK CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCK CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.20 ad=0.580 as=0.580 pd=4.58 ps=4.58
* --- master latch (transparent while CLK low) --------------------------------
* TG1: minimum pair; M1 has half a clock period to follow D (setup 0.05-0.12 ns
* over the five corners).
XNT1 D CKB M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT1 D CK  M1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master inverter M1 -> M2: drives S1 through TG2 at CLK's rise.
* n 1.0: pulls S1 down through TG2's n (Q rising); p 2.0/0.20: pulls S1 up through
* TG2's p (Q falling), the slowest link of that path.
XNM M2 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XPM M2 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.20 ad=0.580 as=0.580 pd=4.58 ps=4.58
* master keeper M2 -> M1, on while CLK high; minimum stacks (clock devices next
* to M1): only holds M1; it switches on the same clock phases as TG1, so the two
* never drive M1 together for longer than a clock edge.
XNK1A MK1N M2  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNK1B M1   CK  MK1N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK1A MK1P M2  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK1B M1   CKB MK1P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- slave latch (transparent while CLK high) -------------------------------
* TG2: n 1.0 passes S1's fall (Q rising); p 2.0/0.20 passes S1's rise (Q
* falling) and opens early, on CKB's fall.
XNT2 M2 CK  S1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XPT2 M2 CKB S1 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.20 ad=0.580 as=0.580 pd=4.58 ps=4.58
* Q driver S1 -> Q (also the slave's forward inverter): 8 fF plus the keeper.
* n 1.26 and p 2.5/0.20: S1 to Q ~70 ps of the ~170 ps clock-to-Q at tt, either edge,
* sized together with TG2 and the master inverter, which must drive their gates.
XNS Q S1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XPS Q S1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.20 ad=0.725 as=0.725 pd=5.58 ps=5.58
* slave keeper Q -> S1, on while CLK low; minimum stacks (clock devices next to
* S1): weak, so TG2 overwrites it while its clock devices are still turning off.
XNK2A SK2N Q   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNK2B S1   CKB SK2N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK2A SK2P Q   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK2B S1   CK  SK2P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends dff
