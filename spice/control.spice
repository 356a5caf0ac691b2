* control: TORSA's self-timed loop (doc/read_loop.md)
* Junction areas are those of an unshared contacted diffusion (w x 0.29 um), until drawn.
.subckt control CLK CS WE RBL PREB ACCD RWLEN KILL SAE WEN VDD VSS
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
* ---- PREB = ACC or SAE: the precharge and the amplifiers' reset come on only after SAE has
* fallen, so the reset never meets a conducting foot; the second stage drives 17 precharge blocks
* and 16 amplifiers' reset pfets (~75 um of gate) and ~40 um of wire
XRP1 PRA  ACC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.9 ps=0.3
XRP3 PR1  SAE PRA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=0.3 ps=3.9
XRN1 PR1  ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XRN3 PR1  SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XRP2 PREB PR1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRN2 PREB PR1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* ---- REPLICA ENABLE: RWLEN = ACC one stage later, into the replica's copy of a row's path
XVP RWLEN ACCB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
XVN RWLEN ACCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* ---- LEAD: ACCD = AND(RWLEN, ACC) through a NAND2 and an inverter, scaled copies of the trip's
* NAND2 and SAE driver at their fanouts, so the data word line starts the trip's path to SAE after
* the replica's and the differential is the replica's discharge at every corner; ACCD falls two
* stages after the reset
* L1 and L2 at twice minimum width: at minimum, their mismatch spread the differential 55-192 mV
* over twenty seeds at fs_hot (doc/failures.md item 34)
XL1P L1   RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
XL1N L1   RWLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XL2P L2   L1    VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
XL2N L2   L1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* 14 um of gate on L2: the lead also stands for TRIPS's own delay on RBL's slow edge; lighter, the
* differential was mostly F and a code step moved it 7-11% (item 34)
XL2C VSS  L2    VSS VSS sky130_fd_pr__nfet_01v8 w=14.0 l=0.15 ad=0 as=0 pd=0 ps=0
XLP1 LDN  L2    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XLP2 LDN  ACC   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XLN1 LDN  L2    LDS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.6 ps=0.3
XLN2 LDS  ACC   VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=0.3 ps=4.6
XDP  ACCD LDN   VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.6 ps=7.6
XDN  ACCD LDN   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
* ACCD carries four predecoder gates (~12 fF) and ~30 um of wire; this gate load brings it to a
* quarter of SAE's, so its fanout is the SAE driver's
XLCP VDD ACCD VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0 as=0 pd=0 ps=0
XLCN VSS ACCD VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0 as=0 pd=0 ps=0
* ---- SENSE ENABLE: SEN = ACC and not WE, settled before the trip; SAE = TRIPS and SEN
XEP1 SA1  ACCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.3 ps=0.3
XEP2 SEN  WE   SA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.3 ps=2.3
XEN1 SEN  ACCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEN2 SEN  WE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* TRIPS: the one gate on RBL, pfet-strong so it switches above VDD/2 on the falling RBL; kept
* small because its input capacitance counts against C_RBL = C_BL (R3): two trip inverters of
* 2.6 and 4.8 um doubled C_RBL on the schematic (bench cratio, tt)
XTP  TRIPS RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XTN  TRIPS RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSP1 SAN  TRIPS VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XSP2 SAN  SEN   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XSN1 SAN  TRIPS SN  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.36 pd=5.6 ps=0.3
XSN2 SN   SEN   VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.36 as=0.73 pd=0.3 ps=5.6
* 16 sense amplifiers' feet (0.6 um each) and ~45 um of wire
XSP5 SAE  SAN  VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XSN5 SAE  SAN  VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* ---- KILL = TRIPS two stages on: ends the word lines in the predecoder's gate and the replica's
* copy of it
XK1P KTB  TRIPS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XK1N KTB  TRIPS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XKP  KILL KTB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XKN  KILL KTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* ---- D2: the reset, a read's SAE or a write's trip, through slow stages (l 0.35) that outlast
* the sense amplifier's resolution and the output latch's capture at every corner
XEP5 EA1  SAE   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.12 pd=2.3 ps=0.3
XEP6 E1   WE    EA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.12 as=0.24 pd=0.3 ps=2.3
XEP7 E1   KILL  EA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.12 as=0.24 pd=0.3 ps=2.3
XEN5 E1   SAE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEN6 E1   WE    EB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.06 pd=1.4 ps=0.3
XEN7 EB1  KILL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.06 as=0.12 pd=0.3 ps=1.4
XEP8 E2   E1    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN8 E2   E1    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XEP9 RSTB E2    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.3 ps=2.3
XEN9 RSTB E2    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
* ---- WEN = AND(ACC, WE); the inverter drives 16 write drivers (~3.8 um of gate each) and
* ~40 um of wire
XGP1 WNB  ACC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XGP2 WNB  WE  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XGN1 WNB  ACC GN1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.3 ps=0.3
XGN2 GN1  WE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=0.3 ps=2.3
XGP3 WEN  WNB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XGN3 WEN  WNB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
.ends control
