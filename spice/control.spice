* control: TORSA's self-timed loop (doc/read_loop.md)
* Junction areas are those of an unshared contacted diffusion (w x 0.29 um), until drawn.
.subckt control CLK CS WE RBL PREB WLEN RWLEN ISOB SAE WEN VDD VSS
* ---- D1
* Two slow inverters (l 0.35): the word line waits for the lead as well, so ACC need only follow
* the registers' clock-to-Q; the address is decoded before WLEN rises at every corner.
XD1P1 CK1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XD1N1 CK1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XD1P2 CKD CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XD1N2 CKD CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ---- SET PULSE: CKDD = not(CKD) three slow delays late; the pulse outlasts the latch's two
* NAND delays at every corner
XPWP1 PW1 CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPWN1 PW1 CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPWP2 PW2 PW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPWN2 PW2 PW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XPWP3 CKDD PW2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPWN3 CKDD PW2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* PSB = NAND3(CKD, CKDD, CS); the stack of three at 1.26 falls as a 0.42 inverter does
XPSP1 PSB CKD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPSP2 PSB CKDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPSP3 PSB CS   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XPSN1 PSB CKD  PS1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.18 pd=3.1 ps=0.3
XPSN2 PS1 CKDD PS2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.18 pd=0.3 ps=0.3
XPSN3 PS2 CS   VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.18 as=0.37 pd=0.3 ps=3.1
* ---- ACCESS LATCH: ACC = NAND(PSB, ACCB), ACCB = NAND(ACC, RSTB)
XAP1 ACC  PSB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XAP2 ACC  ACCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XAN1 ACC  PSB  AN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.6 ps=0.3
XAN2 AN1  ACCB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=0.3 ps=3.6
XBP1 ACCB ACC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XBP2 ACCB RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XBN1 ACCB ACC  BN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.6 ps=0.3
XBN2 BN1  RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=0.3 ps=3.6
* ---- PREB = ACC, two inverters; the second drives 17 precharge blocks (3.42 um of gate each)
* and ~40 um of wire
XRP1 PR1  ACC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
XRN1 PR1  ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XRP2 PREB PR1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRN2 PREB PR1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* ---- TRIP
* Strong pfet: the switching point sits above VDD/2, so the trip comes early on the falling RBL
XTP  TRIP RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XTN  TRIP RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XTXP TRIPX TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XTXN TRIPX TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XT2P TRIP2 TRIPX VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XT2N TRIP2 TRIPX VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* ---- LEAD: the data word line starts one gate and a NAND2 after the replica's, about the
* freeze path's delay (TRIP, ISBB, ISOB), so the differential is the replica's; the 1.0 um gate
* load on LD1 sets it (doc/read_loop.md)
XLDP1 LD1   ACCB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XLDN1 LD1   ACCB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XLCP VDD LD1   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0 as=0 pd=0 ps=0
XLCN VSS LD1   VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0 pd=0 ps=0
* NAND2 with ACC: ACCBD rises with the reset; a plain delayed ACCB let WLEN open again
* after the access, once TRIP2 fell
XLDP2 ACCBD LD1   VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLDP3 ACCBD ACC   VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XLDN2 ACCBD LD1   LD2 VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=0.58 pd=8.6 ps=0.3
XLDN3 LD2   ACC   VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.58 as=1.16 pd=0.3 ps=8.6
* ---- KTRIP: a second trip inverter ends WLEN one stage after RBL's fall, ~70 ps before TRIP2
XKP  KTRIP RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XKN  KTRIP RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ---- WLEN = NOR2(ACCBD, KTRIP): drives the decoder's WLENB inverter (~28 fF) and ~30 um of wire
XWP1 WL1  ACCBD VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=1.16 pd=16.6 ps=0.3
XWP2 WLEN KTRIP WL1 VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=1.16 as=2.32 pd=0.3 ps=16.6
XWN1 WLEN ACCBD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XWN2 WLEN KTRIP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* ---- RWLEN = NOR2(ACCB, TRIP2), loaded by replica_trim as WLEN is by the decoder
XVP1 RV1   ACCB VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=1.16 pd=16.6 ps=0.3
XVP2 RWLEN TRIP2 RV1 VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=1.16 as=2.32 pd=0.3 ps=16.6
XVN1 RWLEN ACCB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XVN2 RWLEN TRIP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* ---- ISOB = OR(TRIP, WE): the isolation freezes the differential, so it is taken from TRIP in
* two stages; a write keeps it closed for the whole cycle (R2)
XIP1 IS1  WE   VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=0.58 pd=8.6 ps=0.3
XIP2 ISBB TRIP IS1 VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=0.58 as=1.16 pd=0.3 ps=8.6
XIN1 ISBB TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XIN2 ISBB WE   VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* 17 sense amplifiers' isolation gates (2 x 2.0 um each) and ~45 um of wire
XIP4 ISOB ISBB VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XIN4 ISOB ISBB VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
* ---- SAE = AND(ISOB, ACC, not WE): it reads ISOB itself, so it can only follow the isolation,
* and falls with the reset while ISOB is still high (R1); the inverter drives 17 feet (3 um each)
* and ~45 um of wire, and rises in ~60 ps at ss_cold: a slower edge let the foot's kick erode
* the frozen differential before the latch fired
XWBP WEB  WE   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XWBN WEB  WE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSP1 SAN  ISOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSP2 SAN  ACC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSP3 SAN  WEB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSN1 SAN  ISOB S1  VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=0.58 pd=8.6 ps=0.3
XSN2 S1   ACC  S2  VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.58 as=0.58 pd=0.3 ps=0.3
XSN3 S2   WEB  VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=0.58 as=1.16 pd=0.3 ps=8.6
XSP5 SAE  SAN  VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XSN5 SAE  SAN  VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
* ---- D2: the reset, a read's SAE or a write's trip, through slow stages (l 0.35) that outlast
* the sense amplifier's resolution and the output latch's capture at every corner
XEP1 EA1  SAE   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.12 pd=2.3 ps=0.3
XEP2 E1   WE    EA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.12 as=0.24 pd=0.3 ps=2.3
XEP3 E1   TRIP2 EA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.12 as=0.24 pd=0.3 ps=2.3
XEN1 E1   SAE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEN2 E1   WE    EB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.06 pd=1.4 ps=0.3
XEN3 EB1  TRIP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.06 as=0.12 pd=0.3 ps=1.4
XEP4 E2   E1    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN4 E2   E1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP5 RSTB E2    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN5 RSTB E2    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ---- WEN = AND(ACC, WE); the inverter drives 16 write drivers (~3.8 um of gate each) and
* ~40 um of wire
XGP1 WNB  ACC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XGP2 WNB  WE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XGN1 WNB  ACC GN1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.3 ps=0.3
XGN2 GN1  WE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.3 ps=2.3
XGP3 WEN  WNB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XGN3 WEN  WNB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
.ends control
