# The read loop

TORSA's read is timed by its replica column. The replica word lines rise first and the data word
line a fixed lead later; the replica's trip closes the sense amplifiers' isolation, which freezes
the differential, and ends the word lines. The lead is about the time from the replica's trip to
the isolation, so that the data bitline has been falling for about as long as the replica bitline
took to trip when the isolation closes, and the trim code, which sets how many replica cells
pull down, sets the differential.

## Blocks and signals

- control: CLK, delayed by D1 (two slow inverters), sets the access latch ACC through a pulse
  gated by the registered CS. ACC turns the precharge off (PREB high) and starts the replica word
  lines at once: RWLEN = NOR2(ACCB, TRIP2). The data word line's enable waits for the lead:
  WLEN = NOR2(ACCBD, KTRIP), ACCBD = NAND2(ACC, ACCB through one inverter loaded by a 1.0 um
  gate), so ACCBD falls late and rises at once when ACC falls. All inputs of the control (CS, WE) are the
  registers' outputs, captured on CLK.
- replica_trim: a copy of a selected row's path (WLENB inverter, NOR3, first driver) and four
  group drivers RWLg = NOR2(RRB, SELBg) (RWL2 at 2x and RWL4 at 1.5x the others' size). RWL0 (cell 0) always fires; RWL1, RWL2
  and RWL4 (1, 2 and 4 cells) fire when their trim bit is 0: n = 8 - code cells discharge RBL.
  A write forces code 7 (n = 1).
- colpair (drawn): data column 0 with its precharge, sense amplifier, write driver and out latch;
  the replica column of 16 replica cells (the bit cell's drawing with the left inverter's input
  tied high, Q = 0), cells 0-7 on RWL0/1/2/4, cells 8-15 with their word line at VSS as a data
  column's unselected cells; the replica bitline carries a dummy sense amplifier, out latch and
  write driver, so that C_RBL = C_BL (design review R3).
- Trip and freeze: TRIP = INV(RBL) (pfet-strong, switching above VDD/2). ISOB = OR(TRIP, WE) in
  two stages (NOR2, then a 16/6 um inverter for 17 isolation pairs). SAE = AND(ISOB, ACC, not WE)
  fires one gate after the isolation closes, with a fast edge (~60 ps at ss_cold): the foot's
  kick on a slow edge eroded the frozen differential. TRIP2, two inverters after TRIP, ends
  RWLEN; a second trip inverter on RBL, KTRIP, ends WLEN one stage after RBL's fall, so the word
  line falls soon after the freeze (energy, doc/failures.md item 23).
- Reset (D2): an AOI21 of SAE (a read) or WE.TRIP2 (a write), then two slow inverters, clears
  ACC. SAE falls with ACC while ISOB is still high; PREB falls; RBL recovers; TRIP falls and
  only then ISOB falls, so the sense amplifier's nodes are restored through the isolation from
  precharged bitlines (R1). A write keeps ISOB high for the whole cycle and never fires SAE (R2).

## Events, read of a 0 directly after a read of a 1 (ps after CLK rises)

Read bench, code 1, nominal run, colpair from its extraction, on 30a2f30's circuits (before the
read slice's macro loads were mended, doc/failures.md item 28, which moved the differential by
2-5 mV); a copy of the deck that
`signoff sim signoff/torsa.toml read --corner CORNER --samples 0` writes, with a wrdata of the
signals (not committed). Half-supply crossings.

| event | tt | ss_cold |
|---|---|---|
| ACC rises | 393 | 590 |
| RWLEN rises | 543 | 814 |
| PREB rises (precharge off) | 594 | 890 |
| ACCBD falls (lead) | 647 | 971 |
| WLEN rises | 743 | 1121 |
| RWL0 rises | 777 | 1166 |
| RBL half | 879 | 1287 |
| WL1 rises | 949 | 1430 |
| TRIP rises | 985 | 1445 |
| WLEN falls | 1064 | 1540 |
| TRIP2 rises | 1092 | 1597 |
| ISOB rises (isolation closed) | 1116 | 1625 |
| SAE rises | 1227 | 1779 |
| WL1 falls | 1242 | 1798 |
| RWL0 falls | 1349 | 1969 |
| ACC falls (reset) | 1734 | 2476 |
| Q0 falls (half supply) | 1804 | 2703 |
| PREB falls (precharge on) | 1891 | 2688 |
| SAE falls | 2160 | 3127 |
| ISOB falls | 2375 | 3433 |

|BL - BLB| when ISOB crosses half supply (read 2): 277 mV at tt, 278 mV at ss_cold; SO - SOB at
that instant 128 and 95 mV. The word line falls ~125 ps (tt) after the isolation closes; the
deeper bitline ends at 1.16 V (read 2, tt).

## The differential

The data bitline falls at the cell's current over its capacitance, S = I_cell / C_BL, from the
word line's rise to the isolation's closing:

    dV_BL = S . (t_ISOB - t_WL)
    t_ISOB = t_RWL + t_RBL(n) + t_freeze,   t_RBL(n) = C_RBL . dV_trip / (n . I_cell)
    t_WL   = t_RWL + t_lead
    dV_BL = (C_RBL / C_BL) . dV_trip / n  +  S . (t_freeze - t_lead)  =  K / n + F

t_RBL(n): the replica word line's rise to the trip with n cells pulling down; dV_trip: the
replica bitline's fall to TRIP's switching point (~0.7 V below VDD); t_freeze: TRIP, the NOR2
and the ISOB driver; t_lead: the word line's delay after the replica word line (the lead gate,
the WLEN gate and the decoder against RWLEN and the replica's row copy). The lead is sized so
that F is small against K / n, and a code step from n to n - 1 then moves dV_BL by up to
1 / (n - 1) of itself (16.7% at code 1).

Least-squares fit of K / n + F to codes 0-3 of the table below (residuals under 5 mV):
K = 1.63 V, F = 27 mV (tt); 1.83 V, 5 mV (ss_cold); 1.59 V, 43 mV (ff_hot); 1.56 V, 5 mV
(sf_hot); 1.21 V, 43 mV (fs_hot). K is larger than C_RBL / C_BL . dV_trip (~0.75 V) because
TRIP's own delay grows as the replica bitline's slope falls with n: that part of t_freeze
scales as 1 / n and counts in K.

The sense amplifier's nodes follow the bitlines through the isolation pfets with a lag: what
the latch resolves, dV_SA = SO - SOB at the freeze, is smaller than dV_BL by about S times the
isolation's time constant (~150-190 mV). dv_sae_mv is dV_BL; dv_sa_mv is dV_SA. The sense pair
is 3.0/0.2 um (offset sigma 9.5-10.6 mV over twenty seeds at the five corners, bench offset).

Nominal dv_sae_mv (mV, the smaller of the two reads) by code, from `make trim-sweep` (trim/sweep.md,
on 30a2f30's circuits, as above):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 7 | step 1 to 2 |
|---|---|---|---|---|---|---|---|
| tt | 233 | 255 | 303 | 352 | 382 | 1215 | 18.8% |
| ss_cold | 232 | 266 | 314 | 368 | 380 | 1276 | 17.8% |
| ff_hot | 239 | 270 | 310 | 358 | 396 | 1258 | 14.9% |
| sf_hot | 199 | 227 | 267 | 315 | 340 | 1114 | 17.9% |
| fs_hot | 193 | 215 | 244 | 283 | 314 | 984 | 13.8% |

The step from code 3 to code 4 (RWL4's four cells off, RWL1 and RWL2's three on) is the smallest
(3.3% at ss_cold): the group drivers were sized for the step at the corners' code, 1 to 2
(trim/sweep.md has every step; design review R4 stays open for the others).

## Open to attack

- The lead (one gate and the NAND2) and the freeze path are different gates; F moves with corner
  and mismatch. If t_lead exceeds t_RBL(n) + t_freeze the isolation closes before the word line
  opens.
- The word line stays up after the freeze until KTRIP ends WLEN and the decoder brings the word
  line down (~125 ps at tt): the bitline swing, and the read energy, go on after the freeze; on a
  mismatch seed the word line can fall before the isolation closes, and the differential is then
  the word line's (the worst of twenty seeds at ss_cold fell to 130 mV with KTRIP, 198 mV without).
- Code 0 (n = 8) gives the smallest differential, code 7 (n = 1, and every write) the longest
  pulse.
- Power-up: ACC may come up set; RBL, the sense nodes and the registers anywhere.
- A write directly after a read; a read directly after a write (the bitline driven to 0 must be
  restored within the cycle at 200 MHz).

## Reviews

Two fresh reviewers, each given only the specification and this page as it then stood, broke
the loop: the first the earlier loop that ended the word line at the freeze (dropped, doc/failures.md
item 16), the second this one. Their findings, with the test or run that covers each, are
L1.1-L1.8 and L2.1-L2.8 in doc/design_review.rst.
