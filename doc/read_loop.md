# The read loop

TORSA's read is timed by its replica column. The replica word lines rise first and the data word
line a fixed lead later; when the replica bitline (RBL) trips, sense-enable (SAE) fires a latch
whose inputs are gates on the bitlines, and the same trip ends the word lines in the predecoder.
The lead is a copy of the trip's path to SAE, so when SAE fires the data bitline has been falling
for about as long as the replica bitline took to trip, and the trim code, which sets how many
replica cells pull RBL down, sets the differential. Nothing is isolated: the amplifier decides on
the bitlines' own differential, and no node of it is restored through a bitline.

This page is the plan of issue 11's read path (the earlier loop, with a PMOS-isolated voltage latch,
is in doc/failures.md and the history of this file). Figures marked "prototype" come from the
first cut of the netlists on the schematic with the drawn pair's bitline wire estimated (18 fF on
BL, BLB and RBL, as the extraction adds); they are the plan's starting point, not sign-off figures.

## Blocks and signals

- control: CLK, delayed by D1 (two slow inverters, so the registered CS has settled), sets the
  access latch ACC through a pulse gated by CS. ACC turns the precharge off (PREB high, two
  inverters) and starts the replica: RWLEN = ACC one inverter later. The data word line's enable
  ACCD = AND(ACC, RWLEN two inverters later) through a NAND2 and an inverter, scaled copies of the
  trip's NAND2 and SAE driver at the same fanouts: the lead. ACCD falls two stages after ACC falls.
- row_decoder: X10B_i = NAND3(A1, A0, ACCD) and P10_i = NOR2(X10B_i, KILL): the enable and the
  trip's end sit in the predecoder, where one line of four swings per access (design review P1);
  P32_j = AND(A3, A2), static during the access; ROWB = NAND2(P10_i, P32_j); WL = INV(ROWB).
- replica_trim: a copy of a selected row's path from the enable on (the NAND3 with its address
  inputs tied on, at half size; P10's NOR2 with KILL and half of P10's load; the row NAND2) and
  four group drivers RWLg = NOR2(RRB, SELBg) in place of the word-line inverter, each sized to its
  line's load so that the lines rise as the word line does. RWL0 (cell 0) always fires; RWL1, RWL2
  and RWL4 (1, 2 and 4 cells) fire when their trim bit is 0: n = 8 - code cells discharge RBL. A
  write forces code 7 (n = 1).
- colpair (drawn): data column 0 with its precharge, sense amplifier, write driver and out latch;
  the replica column of 16 replica cells, cells 0-7 on RWL0/1/2/4 and 8-15 with their word line at
  VSS; RBL carries a dummy sense amplifier (foot off) and a dummy write driver, so that C_RBL
  equals C_BL (design review R3).
- sense_amp: a StrongARM latch. Input pair 2.0 x 0.5 um on BL and BLB, sources on a common node
  TAIL, foot 1.5 um on SAE; latch nfets 1.0 x 0.4 um stacked on the input pair's drains (XL, XR),
  latch pfets 0.42 x 0.3; four 0.42 um pfets reset SO, SOB, XL and XR to VDD while SAE is low.
  BL's input device discharges SOB's side, so SO ends high on a 1.
- out_latch: a NAND2 set-reset latch on SO and SOB (both high between reads; the one that falls
  sets it), with the SO/SOB devices at the bottom of each stack so both outputs carry the same load
  whatever the latch holds; then the Q driver. No SAE input: a write or a deselected cycle never
  fires SAE, so SO and SOB stay high and Q holds (design review R2).
- Trip: TRIPS = INV(RBL), pfet-strong, switching above VDD/2. SAN = NAND2(TRIPS, SEN) with SEN =
  ACC and not WE (settled before the trip), then the SAE driver for 16 amplifiers. KILL, a second
  pfet-strong inverter on RBL, drives the four P10 gates and the replica's copy: the word line
  falls four stages after RBL's trip, about one stage after SAE, and the replica word lines
  likewise.
- Reset (D2): an AOI21 of SAE (a read) or WE.KILL (a write), then two slow inverters, clears ACC:
  SEN falls, so SAE falls, PREB falls (precharge on), RBL recovers, TRIPS and KILL fall.

## Events, read of a 0 straight after a read of a 1 (ps after CLK rises)

Read bench, code 1, nominal run, prototype (`signoff sim signoff/torsa.toml read --corner CORNER
--samples 0 --schematic` and a copy of its deck with 18 fF on BL0, BLB0 and RBL and a wrdata of
the signals, not committed). Half-supply crossings, 17 ns = 0.

| event | tt | ss_cold |
|---|---|---|
| CLK at half supply | 44 | 61 |
| ACC rises | 381 | 570 |
| RWLEN rises | 483 | 719 |
| PREB rises (precharge off) | 531 | 789 |
| ACCD rises (after the lead) | 650 | 970 |
| RWL0 rises | 893 | 1365 |
| RBL at half supply | 996 | 1494 |
| WL1 rises | 1027 | 1539 |
| TRIPS rises | 1056 | 1594 |
| KILL rises | 1090 | 1639 |
| SAE rises: the amplifier decides | 1150 | 1725 |
| WL1 falls | 1214 | 1817 |
| SO0 falls (resolved) | 1250 | 1850 |
| RWL0 falls | 1257 | 1876 |
| Q0 falls (half supply) | 1505 | 2231 |
| ACC falls (reset) | 1581 | 2321 |
| PREB falls (precharge on) | 1720 | 2510 |
| SAE falls | 1868 | 2751 |

|BL - BLB| when SAE crosses half supply: 226 mV at tt, 291 mV at ss_cold (ff_hot 222, sf_hot 232,
fs_hot 162 in the same runs). The word line falls 64 ps (tt) after SAE; the low bitline ends at
1.20 V (tt). When SAE fires, the input pair's sources and drains fall and pull both floating
bitlines down by ~0.25 V (the kick, common mode); SAE's fall gives most of it back.

Where the access time goes (tt, ss_cold): CLK to ACC 0.34 and 0.51 ns (D1, pulse, latch); ACC to
the word line 0.65 and 0.97 ns (lead 0.13 and 0.17 ns, decoder 0.38 and 0.57 ns); word line to SAE
0.12 and 0.19 ns; SAE to Q 0.36 and 0.51 ns. Read access in the prototype's march at tt: 1.59 ns
(the last landing: 2.08 ns).

## The differential

The data bitline falls at S = I_cell / C_BL from the word line's rise to SAE:

    dV_BL = S . (t_SAE - t_WL)
    t_SAE = t_RWL + t_RBL(n) + t_TS,   t_RBL(n) = C_RBL . dV_trip / (n . I_cell)
    t_WL  = t_RWL + t_lead
    dV_BL = (C_RBL / C_BL) . dV_trip / n  +  S . (t_TS - t_lead)  =  K / n + F

t_RBL(n): RWL's rise to TRIPS's switching point (dV_trip below VDD); t_TS: TRIPS, SAN and the SAE
driver; t_lead: the lead's NAND2 and inverter and two inverters ahead of them, against RWLEN (the
decoder and the replica's copy of it cancel). The lead is the trip path's gate types at its fanouts,
so F follows the corners; with F small a code step from n to n - 1 moves dV_BL by up to 1/(n - 1)
of itself (16.7% at code 1). Prototype, code 1: S . t_RBL(7) = 162-210 mV and F = 0 to +89 mV over
the five corners (fs_hot has the longest lead and the weakest cell).

The amplifier's input at the instant it decides is |BL - BLB| at its input devices when SAE crosses
half supply, with its own kick in it: the margin row.

## Energy budget per read (tt, 1.8 V, the march's checkerboard)

The budget is set before building; `make energy` (tools/energy.py) measures each block's supply in
the march and holds it to this table. "Prototype" is the first cut of this loop's netlists in the
march on the schematic (`signoff sim signoff/torsa.toml march --corner tt --schematic`, then
`python3 tools/energy.py`): 4.11 pJ. The old loop measured 6.72 pJ (.ci/run of f92f790).

| block (make energy) | what swings each read | C x V x swing | budget, pJ |
|---|---|---|---|
| sense amplifiers | 16 x: SO or SOB to 0, XL, XR and TAIL to 0, all restored on PREB | 16 x ~25 fF x 1.8 x 1.8 | 0.90 |
| control | SAE (16 feet and wire, ~60 fF), PREB (17 precharges and 16 amplifiers' resets, ~60 fF), ACCD, KILL, RWLEN, TRIPS, SAN, the access latch and D1, D2 | ~170 fF x 1.8 x 1.8 | 0.55 |
| out latches | 8 rising Q x 13.5 fF; one latch node a bit | 8 x 13.5 fF + 16 x 3 fF, x 1.8 x 1.8 | 0.40 |
| row decoder | X10B, P10, ROWB, WL (~100 fF), address stages | ~110 fF x 1.8 x 1.8 | 0.30 |
| replica trim | RX, RP, RRB and the replica word lines at code 1 (~70 fF) | ~70 fF x 1.8 x 1.8 | 0.15 |
| precharge | 16 x C_BL (~25 fF) x 1.8 V x the low bitline's swing (~0.5 V), and RBL (~25 fF x 1.8 x 1.8) | 0.36 + 0.08 | 0.25 |
| flip-flops | CLK into 6 registers, their clock inverters and the address bits | | 0.10 |
| clock gate | CLK into the gate (the data registers' clock stays low in a read) | | 0.03 |
| hold delays | nothing in a read unless D moves | | 0.00 |
| write drivers | nothing in a read (WEN low) | | 0.01 |
| bit cells | nothing but the read cell's current (counted in the precharge's restore) | | 0.01 |
| replica cells | likewise | | 0.00 |
| total | | | 2.70 |

The levers, block by block: a smaller amplifier at the same offset sigma (the pair by the kit's
mismatch: sigma(Vt) ~4.2 mV for 2.0 x 0.5 um, ~21 mV at 1.0 x 0.15 um, 40 seeds at tt); SAE's
load (the foot and the reset pfets); the precharge pfets (0.84 um); minimum short-channel delay
stages in place of L 0.35 ones; the kill path's gates; the replica word lines killed sooner so that
RBL stops short of ground; the registers' clock inverters.

## Open to attack

- The lead and the trip path are different gates: F moves with corner and mismatch (0 to +89 mV
  nominal in the prototype). If t_lead exceeds t_RBL(n) + t_TS the amplifier fires before the word
  line has opened.
- The kick: SAE pulls both bitlines down ~0.25 V through the input pair; an unequal load on BL and
  BLB (the write driver's data-dependent node, the drawn wiring) turns part of it differential.
- The word line falls after SAE by the kill path (KILL, P10, ROWB, WL): if it falls before SAE on
  a seed, the differential is the word line's pulse (the failure of an earlier loop).
- Code 0 (n = 8) gives the smallest differential; code 7 (n = 1, every write) the longest pulse;
  RBL falls at 1/8 of code 0's rate there, so TRIPS and KILL switch on a slow edge.
- Power-up: ACC may come up set; RBL, the amplifier's nodes and the registers anywhere.
- A read straight after a write (the bitline driven to 0 must be restored within the cycle at
  200 MHz) and a write straight after a read.
- The amplifier's decision against the out latch's capture and SAE's fall at ss_cold.

## Reviews

Fresh reviewers, each given only the specification and this page as it then stood, broke the
loops: L1 (a loop that ended the word line at the freeze, dropped), L2 (the isolated loop) and L3
(this one). Their findings, with the test or run that covers each, are in doc/design_review.rst.
