* sense_amp: gate-input latch (StrongARM type) on the bitlines, no offset trim
* Junction areas: contacted diffusion w x 0.29 um; the node between two stacked devices (XL, XR)
* is one uncontacted diffusion, w x 0.125 um a side; shared drains and sources split in half.
.subckt sense_amp BL BLB SAE PREB SO SOB VDD VSS
* ---- INPUT PAIR
* 2.0 x 0.5 um: sigma(Vt) ~4.5 mV a device in this kit (40 instances at tt); the bitlines drive only
* these gates, so nothing on a bitline swings with the latch. BL's device discharges SOB's side.
XIL XL BL  TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.25 as=0.29 pd=0.25 ps=2.29
XIR XR BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.25 as=0.29 pd=0.25 ps=2.29
* ---- LATCH
* nfets 2.0 x 0.5 um: with the bitlines floating, a latch nfet's threshold reaches the input at a
* gain of ~1.8; at 1.0 x 0.4 um the offset sigma was 27 mV (bench offset, tt), at 2.0 x 0.5 16 mV
XNL SOB SO  XL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.25 pd=4.58 ps=0.25
XNR SO  SOB XR VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.25 pd=4.58 ps=0.25
XPL SOB SO  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
XPR SO  SOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
* ---- RESET: outputs, stack nodes and tail to VDD while PREB is low (between accesses); on PREB,
* not SAE, so that SAE carries only the feet; the control lets PREB fall only after SAE
* Precharged stack nodes let the input pair integrate before the latch nfets conduct: without them
* the offset sigma was 62 mV against 27 (bench offset, tt, latch nfets then 1.0 x 0.4 um)
XRL SOB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71
XRR SO  PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.061 pd=0.71 ps=0.71
XXL XL  PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
XXR XR  PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
* the tail too, so each decision starts from the same node voltages: left to recharge through the
* input pair, TAIL sat 0.27 V lower after a read than after a write and the read after a write saw
* 48 mV more differential (tt, schematic)
XTR TAIL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- FOOT
* 0.6 um: a weak foot keeps the input pair near its threshold while it integrates, which lowers the
* latch's share of the offset (1.5 um: 23 mV against 17 with the same latch, tt) and SAE's load
XT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends sense_amp
