# The read loop

TORSA's read is timed by its replica column. The replica word lines rise first and the data word
line a fixed lead later; when the replica bitline (RBL) trips, sense-enable (SAE) fires a latch
whose inputs are gates on the bitlines, and the same trip ends the word lines in the predecoder.
The lead is a copy of the trip's path to SAE, so when SAE fires the data bitline has been falling
for about as long as the replica bitline took to trip, and the trim code, which sets how many
replica cells pull RBL down, sets the differential. Nothing is isolated: the amplifier decides on
the bitlines' own differential, and no node of it is restored through a bitline.

This page is issue 11's read path, planned first and then built (the earlier loop, with a
PMOS-isolated voltage latch, is in doc/failures.md and the history of this file). Figures marked
"prototype" come from the first cut of the netlists on the schematic with the drawn pair's bitline
wire estimated (18 fF on BL, BLB and RBL); figures marked "as built" from the netlists as they
stand, with the drawn column pair's extraction.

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
  TAIL, foot 0.6 um on SAE; latch nfets 2.0 x 0.5 um stacked on the input pair's drains (XL, XR),
  latch pfets 0.42 x 0.3; five 0.42 um pfets reset SO, SOB, XL, XR and TAIL to VDD while PREB is
  low. BL's input device discharges SOB's side, so SO ends high on a 1. (Planned with latch nfets
  1.0 x 0.4 and a 1.5 um foot; the offset bench on floating bitlines gave 27 mV, item 32.)
- out_latch: a NAND2 set-reset latch on SO and SOB (both high between reads; the one that falls
  sets it), with the SO/SOB devices at the bottom of each stack so both outputs carry the same load
  whatever the latch holds; then the Q driver. No SAE input: a write or a deselected cycle never
  fires SAE, so SO and SOB stay high and Q holds (design review R2).
- Trip: TRIPS = INV(RBL), 0.84/0.42 um, pfet-strong so it switches above VDD/2, and the one gate
  on RBL (a second trip inverter doubled C_RBL, doc/failures.md item 31). SAN = NAND2(TRIPS, SEN)
  with SEN = ACC and not WE (settled before the trip), then the SAE driver for 16 amplifiers' feet.
  KILL = TRIPS two stages on (KTB nfet-strong, KILL's driver pfet-strong), into the four P10 gates
  and the replica's copy: KILL rises with SAE, and the word line falls three stages later.
- Reset (D2): an AOI21 of SAE (a read) or WE.KILL (a write), then two slow inverters, clears ACC:
  SEN falls, so SAE falls, PREB falls (precharge on), RBL recovers, TRIPS and KILL fall.
- The lead: L1 and L2 (inverters of 1.68/0.84 um, L2 carrying an 8 um gate load), the NAND2 with
  ACC and the ACCD driver. Its load sets F against the replica's K / n (item 34).

## Events, read of a 1 straight after a read of a 0 (ps after CLK rises)

As built: read bench, code 1, nominal run on colpair's extraction (`signoff sim
signoff/torsa.toml read --corner CORNER --samples 0`, then a copy of its run folder's deck with a
wrdata of the signals, not committed), the third read (22 ns = 0), on the netlists of commit
a4e9ef2, whose lead load was 8 um; the final 14 um load starts WL0 ~28 ps later at tt (1042 ps,
nominal scratch rerun), and the clean-clone run of bd72100 gives 288 mV at tt and 347 mV at ss_cold
at SAE in place of the 404 and 497 below. Half-supply crossings.

| event | tt | ss_cold |
|---|---|---|
| ACC rises | 347 | 524 |
| RWLEN rises | 456 | 686 |
| PREB rises (precharge off) | 554 | 822 |
| ACCD rises (after the lead) | 634 | 956 |
| RWL0 rises | 894 | 1380 |
| RBL at half supply | 976 | 1483 |
| WL0 rises | 1014 | 1536 |
| TRIPS rises | 1064 | 1621 |
| KTB falls | 1097 | 1671 |
| SAN falls | 1101 | 1676 |
| KILL rises | 1148 | 1753 |
| SAE rises: the amplifier decides | 1154 | 1761 |
| WL0 falls | 1262 | 1914 |
| RWL0 falls | 1316 | 1984 |
| SOB falls (resolved) | 1380 | 2038 |
| ACC falls (reset) | 1599 | 2374 |
| SAE falls | 1773 | 2631 |
| Q0 rises (half supply) | 1875 | 2886 |
| PREB falls (precharge on) | 1986 | 2934 |

|BL - BLB| when SAE crosses half supply: 404 mV at tt, 497 mV at ss_cold (the same runs). The word
line falls 108 ps (tt) and 153 ps (ss_cold) after SAE, so the low bitline ends at 0.78 V (tt) and
0.56 V (ss_cold): the swing is about two and a half times the differential used. When SAE fires,
the input pair's channels form and draw both floating bitlines down (the kick): the high bitline
dips to 1.41 V at tt. RBL swings to ground and undershoots to -0.33 V when the replica word lines
fall (item 35).

Where the access time goes (tt, ss_cold): CLK to ACC 0.35 and 0.52 ns (D1, pulse, latch); ACC to
RWL0 0.55 and 0.86 ns (RWLEN, the replica's copy of a row's path); RWL0 to SAE 0.26 and 0.38 ns
(the replica's discharge to the trip, TRIPS, SAN, SAE); SAE to Q 0.72 and 1.13 ns (the decision on
a 0.6 um foot, 0.23 and 0.28 ns to SO and SOB VDD/5 apart, then the out latch and Q). The march's
read access: 1.96 ns at tt and 2.98 ns at ss_cold (row read_access, the same run). Against the plan's 2.5 ns at ss_cold,
the weak foot's slow decision and the out latch's three stages after it are where the time is.

Over twenty seeds on the extraction at code 1 (`.ci/run` on a clean clone of bd72100, rows
sense_input_margin and sense_input_margin_sf_cold; the same figures in the clean-clone run of
b685ca0), the smallest read's differential spans 258-348 mV (tt), 297-448 (ss_cold), 225-293
(ff_hot), 259-351 (sf_hot), 188-255 (fs_hot) and 367-559 at sf, 1.62 V, -40 C: no seed stands
apart (the ss_cold group of design review B3 is gone), and a read straight after a write differs
from a read straight after a read by at most 0.5 mV (row read_after_write).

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
the five corners (fs_hot has the longest lead and the weakest cell). As built, on the extraction
(nominal read runs at codes 0 to 3, scratch copies of the read bench's deck): dV_BL at n = 8, 7, 6
and 5 is 351, 406, 461 and 533 mV at tt and 427, 499, 556 and 639 mV at ss_cold, so a fit of
K / n + F at n = 8 and 5 gives K = 2.4 V and F = 48 mV at tt, K = 2.8 V and F = 74 mV at ss_cold:
the replica's term is most of the differential, and each step from code 0 to 3 moves it 11-17%
at the five corners. K is larger than (C_RBL / C_BL) dV_trip (~1 V): the cell's current ramps
up through the word line's edge while the replica's lines are already up, and TRIPS's own delay
grows with RBL's slower fall at small n.

The amplifier's input at the instant it decides is |BL - BLB| at its input devices when SAE crosses
half supply, with its own kick in it: the margin row.

## Energy budget per read (tt, 1.8 V, the march's checkerboard)

The budget is set before building; `make energy` (tools/energy.py) measures each block's supply in
the march and holds it to this table. The drawn column pair's row was added once its extraction
ran in the march (it holds column 0's share of the amplifiers, precharge and out latches, taken
from their rows, and the control's budget was cut by 0.05 pJ to keep the total). "Prototype" is the first cut of this loop's netlists in the
march on the schematic (`signoff sim signoff/torsa.toml march --corner tt --schematic`, then
`python3 tools/energy.py`): 4.11 pJ. The old loop measured 6.72 pJ (.ci/run of f92f790).

| block (make energy) | what swings each read | C x V x swing | budget, pJ |
|---|---|---|---|
| sense amplifiers | 16 x: SO or SOB to 0, XL, XR and TAIL to 0, all restored on PREB | 16 x ~25 fF x 1.8 x 1.8 | 0.85 |
| control | SAE (16 feet and wire, ~60 fF), PREB (17 precharges and 16 amplifiers' resets, ~60 fF), ACCD, KILL, RWLEN, TRIPS, SAN, the access latch and D1, D2 | ~170 fF x 1.8 x 1.8 | 0.50 |
| out latches | 8 rising Q x 13.5 fF; one latch node a bit | 8 x 13.5 fF + 16 x 3 fF, x 1.8 x 1.8 | 0.38 |
| row decoder | X10B, P10, ROWB, WL (~100 fF), address stages | ~110 fF x 1.8 x 1.8 | 0.30 |
| replica trim | RX, RP, RRB and the replica word lines at code 1 (~70 fF) | ~70 fF x 1.8 x 1.8 | 0.15 |
| precharge | 16 x C_BL (~25 fF) x 1.8 V x the low bitline's swing (~0.5 V), and RBL (~25 fF x 1.8 x 1.8) | 0.36 + 0.08 | 0.22 |
| flip-flops | CLK into 6 registers, their clock inverters and the address bits | | 0.10 |
| clock gate | CLK into the gate (the data registers' clock stays low in a read) | | 0.03 |
| hold delays | nothing in a read unless D moves | | 0.00 |
| write drivers | nothing in a read (WEN low) | | 0.01 |
| bit cells | nothing but the read cell's current (counted in the precharge's restore) | | 0.01 |
| replica cells | likewise | | 0.00 |
| column pair (drawn) | column 0's amplifier, precharge, write driver and out latch and the replica column, simulated from the extraction as one block (their share of the rows above) | | 0.15 |
| total | | | 2.70 |

As built (`make energy`: the march at tt on colpair's extraction, then tools/energy.py;
doc/energy_split.csv, doc/energy_split.png): 4.47 pJ. Control 1.29, sense amplifiers 1.01, out
latches 0.48, row decoder 0.40, precharge 0.35, flip-flops 0.34, replica trim 0.33, the drawn
column pair 0.23, hold delays 0.03, clock gate 0.02: every block but the clock gate is over its
budget, each named with its cause in doc/failures.md item 38, and read_energy stays open in
signoff/pending (attempt 5).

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
