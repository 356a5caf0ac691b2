* dff: rising-edge master-slave D flip-flop, transmission gates, static in both phases
* No pfet is minimum length (at ff_hot a 0.84 um pfet at L 0.15 leaks 37 nA): L 0.20 on the four
* pfets of the critical paths (~0.08 nA, 0.62x the drive), L 0.25 on the others; nfets L 0.15.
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
