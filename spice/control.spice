* control: the self-timed read/write loop of TORSA (architecture: the self-timed loop).
* Hand-written. Ports: CLK CS WE RBL PREB WLEN RWLEN ISOB SAE WEN VDD VSS.
* CS and WE are the registered values (dff outputs). RBL is the replica bitline.
*
* Sequence of an access:
*  CLK rises -> delay D1 (covers the registers' clock-to-Q and the predecode) -> a short
*  pulse PSB (an edge, never the clock level, gated by CS) sets the access latch ACC.
*  ACC: PREB rises (precharge off); WLEN and RWLEN rise (word line and replica word
*  lines); on a write WEN rises. The replica cells pull RBL down; the trip inverter
*  fires TRIP, which ends WLEN and RWLEN through one gate (R6), closes the isolation
*  (ISOB high), and one gate after ISOB fires SAE (reads only). A delay D2 after TRIP
*  resets ACC: SAE falls at once (ACC gates it) while ISOB is still high; PREB falls, the
*  bitlines and RBL restore; TRIP falls and only then does ISOB fall (R1), so the sense
*  amplifier's nodes are restored through the isolation from the precharged bitlines.
*  A write keeps ISOB high for the whole cycle and never fires SAE (R2).
* Power-up: if ACC powers up set, the loop above runs once and clears it (CLK is low).
*
* Device sizes: "inverter a/b" means nfet w=a, pfet w=b, both l=0.15 unless given.
* Junction areas: ad = as = w x 0.29 um, pd = ps = 2 (w + 0.29) um, as for an
* unshared contacted diffusion (estimate until drawn).
.subckt control CLK CS WE RBL PREB WLEN RWLEN ISOB SAE WEN VDD VSS
* ---- D1: clock delay, 4 slow inverters (l 0.35); with the pulse gate and the latch, ACC
* sets ~0.56 ns after CLK at tt (scratch read slice).
* It must exceed the registers' clock-to-Q plus the predecoder so that the word line
* only rises on a settled address, and it tracks them over corners (same devices).
XD1P1 CK1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XD1N1 CK1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XD1P2 CK2 CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XD1N2 CK2 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XD1P3 CK3 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XD1N3 CK3 CK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XD1P4 CKD CK3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XD1N4 CKD CK3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ---- pulse width: 3 more slow inverters give CKDD = not(CKD), three delays late; the set
* pulse lasts while CKD is high and CKDD still high: long enough for the latch's two
* NAND delays at every corner, short against the cycle.
XPWP1 PW1 CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPWN1 PW1 CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPWP2 PW2 PW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPWN2 PW2 PW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPWP3 CKDD PW2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPWN3 CKDD PW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ---- PSB = NAND3(CKD, CKDD, CS): active-low set pulse. nfet stack of 3 at 1.26 so its
* fall matches a 0.42 inverter's; pfets 0.84 each, in parallel.
XPSP1 PSB CKD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPSP2 PSB CKDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPSP3 PSB CS   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPSN1 PSB CKD  PS1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=0.3
XPSN2 PS1 CKDD PS2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.18 pd=0.3 ps=0.3
XPSN3 PS2 CS   VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=0.3 ps=3.1
* ---- access latch: cross-coupled NAND2s. ACC = NAND(PSB, ACCB), ACCB = NAND(ACC, RSTB).
* nfets 1.5 in series, pfets 1.5: ACCB drives the WLEN and RWLEN gates (~30 fF); ACC to
* WLEN takes ~0.2 ns at tt (scratch read slice).
XAP1 ACC  PSB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XAP2 ACC  ACCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XAN1 ACC  PSB  AN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.6 ps=0.3
XAN2 AN1  ACCB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=0.3 ps=3.6
XBP1 ACCB ACC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XBP2 ACCB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XBN1 ACCB ACC  BN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.6 ps=0.3
XBN2 BN1  RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=0.3 ps=3.6
* ---- PREB = ACC through two inverters (0.84/1.68, then 3/6): the second drives 17
* precharge blocks (17 x 2.42 um of pfet gate ~ 60 fF) and ~40 um of wire.
XRP1 PR1  ACC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
XRN1 PR1  ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XRP2 PREB PR1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRN2 PREB PR1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* ---- trip inverter on RBL, nfet 0.42 / pfet 1.26: ~2 fF on RBL (C_RBL 26 fF, bench cratio); the
* strong pfet puts its switching point above VDD/2, so the trip comes early on the
* falling RBL. It drives the ISOB gate alone (the differential is frozen by ISOB, so
* that path gets the fewest and lightest stages); TRIP2, two small inverters on, takes
* the word-line ends and D2.
XTP  TRIP RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XTN  TRIP RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XTXP TRIPX TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XTXN TRIPX TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XT2P TRIP2 TRIPX VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XT2N TRIP2 TRIPX VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* ---- WLEN = NOR2(ACCB, TRIP2): the trip ends the word line through this one gate (R6).
* It drives the decoder's WLENB inverter (8/14, ~28 fF) and ~30 um of wire: pfets 8.0 in
* series (4.0 effective, a 4/8 inverter's rise), nfets 2.0.
XWP1 WL1  ACCB VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=1.16 pd=16.6 ps=0.3
XWP2 WLEN TRIP2 WL1 VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=1.16 as=2.32 pd=0.3 ps=16.6
XWN1 WLEN ACCB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XWN2 WLEN TRIP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* ---- RWLEN: the same gate again, so the replica word lines start with the word line
* (replica_trim loads RWLEN as the decoder loads WLEN).
XVP1 RV1   ACCB VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=1.16 pd=16.6 ps=0.3
XVP2 RWLEN TRIP2 RV1 VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=1.16 as=2.32 pd=0.3 ps=16.6
XVN1 RWLEN ACCB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XVN2 RWLEN TRIP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* ---- ISOB = OR(TRIP, WE): NOR2 (pfets 3.0 and 2.0 in series, nfets 1.5; TRIP on the pfet next
* to the output) then a 4/8 inverter that drives 17 sense amplifiers' isolation gates
* (~50 fF) and ~45 um of wire. The differential is frozen when ISOB rises: every
* picosecond from the trip to here adds the bitline slope (~4 mV/ps at tt) to it (R4).
XIP1 IS1  WE   VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.44 pd=6.6 ps=0.3
XIP2 ISBB TRIP IS1 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=0.3 ps=4.6
XIN1 ISBB TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XIN2 ISBB WE   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XIP3 ISOB ISBB VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XIN3 ISOB ISBB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
* ---- SAE = AND(ISOB, ACC, not WE): NAND3(ISOB, ACC, WEB) reads ISOB itself, so SAE can
* only follow the isolation; nfets 2.0 in series (0.67 effective), pfets 1.0. Then a
* 5/10 inverter for 16 sense-amp feet (2 um each, ~45 fF) and ~45 um of wire. SAE falls
* as soon as the reset clears ACC, while ISOB is still high (R1).
XWBP WEB  WE   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XWBN WEB  WE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSP1 SAN  ISOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSP2 SAN  ACC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSP3 SAN  WEB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSN1 SAN  ISOB S1  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.6 ps=0.3
XSN2 S1   ACC  S2  VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.29 pd=0.3 ps=0.3
XSN3 S2   WEB  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=0.3 ps=4.6
XSP5 SAE  SAN  VDD VDD sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
XSN5 SAE  SAN  VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
* ---- D2: reset delay after TRIP, 7 slow inverters (l 0.35): SAE's rise, the sense
* amplifier's resolution (<= 0.2 ns) and the output latch's capture (~0.15 ns) fit in
* it at every corner; odd count, so RSTB is low while TRIP (delayed) is high.
XEP1 E1   TRIP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN1 E1   TRIP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP2 E2   E1   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN2 E2   E1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP3 E3   E2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN3 E3   E2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP4 E4   E3   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN4 E4   E3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP5 E5   E4   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN5 E5   E4   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP6 E6   E5   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN6 E6   E5   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP7 RSTB E6   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN7 RSTB E6   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ---- WEN = AND(ACC, WE): NAND2 (0.84 nfets in series, 0.84 pfets) then a 3/6 inverter
* for 16 write drivers (~3.8 um of gate each, ~90 fF) and ~40 um of wire.
XGP1 WNB  ACC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XGP2 WNB  WE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XGN1 WNB  ACC GN1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.3 ps=0.3
XGN2 GN1  WE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.3 ps=2.3
XGP3 WEN  WNB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XGN3 WEN  WNB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
.ends control
