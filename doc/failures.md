# Design failures

Each design failure met while building TORSA, with its cause and its fix. Figures name the
run that showed them (scratch runs are ngspice on the corner's model header, not committed).

## Issue 2: the whole macro in transistors

1. **Bit-cell current twice the plan's.** With the pass gate at 0.42/0.30 the cell sank 115 uA
   at tt (scratch DC run), so the bitline fell ~4 mV/ps and the fixed trip-to-sense delay alone
   gave most of the differential (design review R4). Cause: this kit's short nfet is stronger
   than the plan assumed. Fix, in part: pass gate L 0.50 (79 uA at tt, 47 uA at fs_hot) and the
   pull-up lengthened to L 0.30 so the cell still writes (high node pulled to 0.37 V at worst
   against a 0.75 V trip, ff_hot). The differential stays large; see item 5.
2. **Replica word lines ahead of the word line.** The first replica driver (NAND2 + inverter)
   fired RWL 75-145 ps before the decoder's word line, which cut the differential from ~1.1 V
   to 0.62 V at tt (scratch read slice) and would have made the trim track the wrong delay.
   Cause: the replica path was not a copy of the row's path, and RWLEN carried a lighter load
   than WLEN. Fix: each replica line is now row 0's stage of the decoder (NOR3, driver 1, word-line
   driver) behind an RWLENB inverter scaled to its rows, and RWLEN carries the rest of the
   decoder's WLEN input as gate load; RWL now rises within ~20 ps of WL.
3. **Slow trip-to-isolation path.** The trip inverter first drove four gates and the ISOB
   buffer through a NOR; RBL's crossing to ISOB at half supply took ~270 ps at tt, ~1 V of
   differential at the bitline slope. Fix: the trip inverter drives the ISOB gate alone; the
   word-line ends and the reset delay hang on TRIP2, two small inverters on (~170 ps now).
4. **C_RBL 11% above C_BL.** A 2.0 um pfet in the trip inverter put ~3 fF on RBL (bench cratio,
   tt: ratio 1.114, against R3's 10%). Fix: 1.26 um pfet, ratio 1.085.
5. **Differential far above the plan at every code (R4 not met).** Even with items 1-3 the
   differential at sense-enable is 0.58 V (fs_hot, code 0) to 1.64 V (ff_hot, code 7) in the
   nominal sweep (`make trim-sweep`, bench read, all five corners, trim/sweep.md): the fixed
   delay from the replica trip to ISOB (~170 ps at tt) times the bitline slope (~4 mV/ps) is
   larger than the replica term, so a code moves the differential by only 1.4-38%. Open;
   signoff/pending r4-replica-term.
6. **Read energy 2.6x the limit.** 7.67 pJ at tt against 3.0 (.ci/run on a clean clone, signoff run, bench march). A
   split-supply scratch march of the first cut put it in the flip-flops' clocking (1.0 pJ),
   the control's drivers and delay chains (1.5), the replica trim's three fully loaded lines
   (1.0), the bitlines' ~1.6 V swing (1.2), the decoder (0.6) and the out latches and Q (0.7).
   Cause: the plan's budget assumed a 0.5 V bitline swing and one light replica path; both
   follow from items 1 and 5. Open, attempt 1 of 3; signoff/pending torsa:spec:read_energy.

## Sense amplifier and output latch (first cut)
7. The first output latch showed a 2.4 mV systematic offset: the SAE-bar device sat above the
   input pfet, so the node between them jumped by an amount set by the stored Q. Fix: the input
   pfet at VDD, SAE-bar below it.
8. The offset bench left the latch at its operating point, so it could start metastable. Fix:
   an .ic on the latch's internal nodes.
9. A shared SAE-bar header joined the two latch nodes when SO and SOB were both low; at fs_hot
   they reached 0.67 / 0.97 V, close to flipping. Fix: one SAE-bar pfet per side.
10. The first sense-amp sizing took 380 ps to resolve at ss_cold (target 200 ps). Fix: NMOS
   pair 3.0/0.25, PMOS pair 2.5/0.15 (180 ps at ss_cold).
11. A three-inverter delayed latch enable arrived more than 200 ps late at ss_cold and Q
    missed the capture. Rejected; the latch takes SAE directly.

## Flip-flop and row decoder (first cut)
12. The flip-flop's first cut (every pfet at L 0.25, Q from a separate inverter) ran 310 ps
    clock-to-Q at tt. Cause: long pfets chosen for leakage on the clock-to-Q path. Fix: the
    critical pfets at L 0.20 and wider (169 ps at tt, 261 ps at ss_cold; scratch bench).
13. Predecode settling read 282 ps on a two-row bench but 541 ps on all 16 rows, since a
    single-bit deselect is the slow edge. Fix: narrower row pfets and a 1.68/0.18 predecoder
    pfet (318 ps at ss_cold). Still open: the decoder's ss_cold targets (WLEN to word line
    276 ps against 250, its fall 236 ps against 200) are missed by 10-18%; no row depends on
    them directly, the access time is met with margin.
14. The control's first WLEN NOR2 (pfets 3.0 in series) rose in 369 ps into the decoder's
    28 fF WLENB input at ss_cold. Fix: pfets 8.0 in series, nfets 2.0, and the replica's
    RWLEN loaded the same.

## Issue 6: the read loop, the drawn column pair

15. **Unselected replica cells fought the selected ones.** With the first static selects (all 16
    replica cells on one replica word line, SEL low holding an unselected cell's Q high), every
    unselected cell's pass gate joined RBL to a high node. At code 7 (one cell, also every write)
    RBL stalled at 1.51 V at ff_hot and never tripped (scratch read slice, code 7, ff_hot).
    Fix: every replica cell is tied to discharge and the code gates word lines instead: four group
    lines (1, 1, 2 and 4 cells) driven from the replica's row copy; cells 8-15 have their word
    line at VSS.
16. **A word-line pulse that was the freeze.** The first new loop ended the word line at the
    freeze (the data word line a lead of six gates after the replica's, killed by the trip):
    nominally right at every corner (159-304 mV at codes 0-1), but the ~127 ps pulse was the
    difference of two ~0.5 ns paths and a runt through the decoder. Twenty seeds at ss_cold gave
    34-305 mV and three reads that never reached sense-enable (`signoff sim signoff/torsa.toml
    read --corner ss_cold --samples 20`); the loop's first review predicted it (design review
    L1.1). Cause: at ~3.6 mV/ps (tt) a 200 mV differential needs a ~60 ps window; no word line
    that short survives the decoder and its mismatch. Fix: the isolation freezes the
    differential two gates after the trip, and the word line starts one gate and a NAND2 after the
    replica's, so it is wide (~410 ps at tt) and only its start is timed.
17. **The post-access word line.** With a plain delayed ACCB as the lead, WLEN opened again after
    the reset once TRIP2 fell (NOR of two lows). Fix: the lead's last gate is NAND2(ACC, delayed
    ACC), so ACCBD rises at once with the reset.
18. **Lead chain of long-channel inverters tracked badly.** Inverters at L 0.19-0.3 as the lead
    gave 162-316 mV at code 1 over the corners and no word line at all at ss_cold, code 0-1. Fix:
    minimum-L gates loaded by a gate: 166-296 mV, then the shorter lead of item 16.
19. **Group word lines of unequal weight.** Group drivers scaled to their cells (1, 1, 2, 4) made
    the one-cell lines, whose drawn wire outweighs their two pass gates, count for less than a
    cell, and code 1 read less than code 0 at tt; with equal drivers the four-cell line was the
    slow one (ss_cold, code 3 to 4: -3.8%, `make trim-sweep`). Fix: equal drivers for RWL0-2 and
    1.5x for RWL4; code 3 to 4 is now +9.3% at ss_cold, the one step under 10% (trim/sweep.md).
20. **A slow sense amplifier lost a read.** With the sense pair cut to 2.0/0.2 um (offset sigma
    13.5 mV at tt) and the smaller differential behind the isolation, one of twenty seeds at
    ss_cold read row 1 wrong: both sense nodes fell to ~0.6-0.85 V and the latch took ~0.8 ns to
    resolve, past SAE's fall (read bench, ss_cold, twenty seeds, sample 4). Fix: pair 3.0/0.2 and
    foot 3.0 um; twenty of twenty seeds right at ss_cold, offset sigma 9.5 mV at ss_cold.
21. **The bench's first read met unrestored sense nodes.** The sense nodes started at the DC
    operating point with the isolation closed (WE's register came up high), and the first read's
    bitline lost 50 mV to them, so one code read less than the next (tt, code 2). Fix: the read
    bench starts the sense nodes at vdd (.ic), as after any earlier cycle.
22. **The extraction broke the replica's load match.** With column 0's write driver and out latch
    outside the drawn pair, the dummies on RBL brought their wiring into the extraction and BL did
    not: C_RBL / C_BL 1.45 (bench cratio, tt, extracted colpair). Fix: column 0's write driver
    and out latch are inside colpair, so both bitlines carry the same drawn periphery: 1.02
    (C_BL 45.2 fF, C_RBL 46.1 fF; bench cratio, tt, extracted colpair).
23. **Read energy still above 3.0 pJ (attempts 2 and 3).** Attempt 2, the loop of doc/read_loop.md
    (one replica row copy and four light group lines in place of three fully loaded replica word
    lines, the word line ending ~230 ps after the freeze instead of ~500), the 16 data registers
    clocked only on writes (icg) and a smaller out-latch enable: 6.92 pJ at tt (`signoff sim
    signoff/torsa.toml march --corner tt --samples 0`, the run .ci/run repeated on commit
    fbfb82f). Split by block supply (`python3 tools/energy.py` on that run): control 2.24,
    precharge 1.49, out latches 0.95, row decoder 0.70, replica trim 0.44, flip-flops 0.35, sense
    amplifiers 0.19, clock gate 0.02 pJ, and ~0.53 pJ in the drawn column pair, whose flat
    extraction the first cut of the tool left on the macro's supply (mended: the drawn pair is a
    block of its own). Attempt 3, a second trip inverter (KTRIP) that ends WLEN one stage after
    RBL's fall, so the word line falls ~125 ps after the freeze (tt) and the deeper bitline stops
    at 1.16 V instead of 0.85 V: 6.72 pJ at tt (.ci/run on a clean clone of 30a2f30; the split,
    `python3 tools/energy.py` on the same scratch march: control 2.25, precharge 1.30, out latches
    0.96, row decoder 0.70, drawn column pair 0.52, replica trim 0.44, flip-flops 0.35, sense
    amplifiers 0.19, clock gate 0.02 pJ, summing to the total). Cause:
    the control drives ~300 fF of global lines every read (PREB to 17 precharges of 3.4 um, ISOB
    to 34 isolation pfets of 2.0 um, SAE to 17 feet of 3.0 um, WLEN and RWLEN), every column's
    sense node falls to 0 and is restored through its bitline, and the checkerboard toggles all 16
    Q outputs; the word line still outlives the freeze by the decoder's four stages. What is left
    would take a different structure: the word line ended at the driver from the trip, sense
    nodes and isolation sized down with a lag that the loop absorbs, a pitch-matched periphery
    (shorter global lines). Open; signoff/pending torsa:spec:read_energy.
24. **Bitlines not restored by the next edge.** With the 1.0 um precharge, the sense node restored
    through the isolation at the cycle's end left the bitline 19 mV low at the next clock edge at
    ss_cold, and the next read's differential lost about as much (trim_step at ss_cold read 8.0%
    and 10.0%: read bench and trim_step bench, ss_cold, nominal). Fix: precharge 1.5 um (2 mV).
25. **The lead against the sense nodes' lag.** A longer lead (1.5-2.0 um of gate load) raised the
    code step at ss_cold to 10.6-11.1% but left the sense nodes 30-80 mV on some seeds: two of
    forty seeds at ss_cold and sf_hot read wrong (read bench, twenty seeds each), with the SAE edge
    lifting both sense nodes unequally before the latch fired. Fix: SAE's driver 20/8 um (edge
    ~60 ps at ss_cold), the lead back to 1.0 um of load, and the code step taken from the group
    drivers (RWL2 at 2x): 13.3-20.4% with 100 of 100 seeds right (.ci/run on 30a2f30).
26. **A weaker latch pfet pair.** Cutting the sense pfet pair to 1.5 um (for less sense-node load
    and lag), with or without 3.0 um isolation, lost one read of every pair on every seed at
    ss_cold and sf_hot (read bench, twenty seeds, scratch copies): the winner no longer reached
    the rail for the out latch. Rejected; the pair stays 2.5 um.
27. **Misreads at the sf, 1.62 V, -40 C crossing.** Twenty seeds of the read slice at seven
    crossings outside the locked corners (`signoff sim build/crossings/crossings.toml read
    --corner x_sf_162_m40_high,x_fs_162_m40_low,x_tt_162_m40_typ,x_ff_162_m40_low,x_tt_162_85_typ,
    x_ss_162_85_high,x_ff_162_85_low --samples 20 -j 2`, the configuration `make crossings` wrote on
    30a2f30, circuits of 055bcc1, code 1): 136 of 140 seeds read both data right; at sf, 1.62 V,
    -40 C four of twenty read the 0 as a 1. |BL - BLB| at the freeze was 208-282 mV there, but the
    sense nodes held only 33-67 mV of it: they follow the bitline through the isolation with a much
    longer lag at this crossing than at the locked corners (nominal run: 21% of |BL - BLB| reached
    SO - SOB at the freeze, against 46% at tt; in the first 50 ps of the fall BL dropped 92 mV and
    SO 31 mV; the cause inside the sense amplifier is not isolated yet) (waveform of the
    nominal run, wrdata of BL, BLB, SO, SOB, ISOB and WL1, not committed). At code 2 all twenty
    seeds read right (sense nodes 60-97 mV; the same command in a scratch copy with trim/codes.sp
    giving code 2 at corner_index 3). Mend: the tester's procedure (doc/datasheet.md, section 6)
    searches at 1.62 V at both temperature ends and keeps the larger code, since the bitline's
    differential is smallest hot but the sense nodes' is smallest cold; a trim at 85 C alone
    (design review R8's first procedure) would leave such dies at code 1. The circuit is not
    changed: a wider isolation loads the bitline and the sense node more (item 26's trade).
28. **The read slice's macro loads.** benches/read_slice.inc put "16 more" precharge blocks on
    PREB and sense amplifiers on ISOB beside colpair's two (data and replica column), 18 where
    the macro has 17, and left the 15 other out latches' SAE inverters off SAE (found while
    building the model's freeze block, which copied the slice's ISOB load). A heavier ISOB closes
    the isolation later and flatters the differential. Fix: the 15 other columns' loads (PREB
    51.3 um, ISOB 60 um of pfet gate; SAE 51.3 um of nfet and 12.6 um of pfet gate), and the
    model's freeze block at the macro's 68 um. The read bench's nominal differential fell by 2-5 mV
    (tt 255.3 to 251.3 mV; `signoff sim signoff/torsa.toml read model --corner
    tt,ss_cold,ff_hot,sf_hot,fs_hot --samples 0`); the model's error at tt stayed +19.0 mV.
29. **The model's differential at tt.** The read-failure model (model/) predicts |BL - BLB| at the
    freeze 19.0 mV above the read slice at tt, against the row's 15 mV (bench model, .ci/run on a
    clean clone of f92f790; +5.9 to +13.9 mV at the other corners, every error positive). Four
    recorded attempts (signoff/pending) brought it from +61.9 mV; fed the slice's own word-line,
    replica and ISOB waveforms, the equations still leave +7 to +12 mV, built up while ISOB rises.
    Cause not found; a lead: ISOB's rise lifts the high-side bitline up to ~100 mV above VDD at the
    freeze (1.90 V at tt, wrdata of the read deck), and the model has no coupling from ISOB into
    the bitlines. No fix yet; nothing is fitted to the slice.

## Issue 11: the read path on its budget

30. **The first read's differential collapsed on four ss_cold seeds (design review B3): the cause.**
    In the isolated loop, the dummy sense amplifier on RBL (XDSA, behind its own isolation pfets on
    ISOB) kept whatever its sense node RSO held while ISOB was high. In the read bench's first read
    the WE register came up holding 1, so ISOB stayed high from power-up until WEQ fell; RSO had come
    up at 0.36 V (seed 15 at ss_cold). When ISOB fell, 629 ps after the edge, RSO shared charge with
    RBL and was still being charged from it when the precharge turned off (PREB rose at 946 ps): RBL
    started the read low and the replica tripped early (RWL0's rise to RBL at half supply 76 ps
    against 128 ps in read 2), so the isolation closed ~40 ps early and the differential fell to
    125 mV (read 2 of the same seed: 218 mV). Seed 3's WE register came up 1 too, but its RSO came up
    high. Any read after a cycle that held ISOB high (a write) met the same node, restored only to
    where the last read left it. Found from that seed's waveforms (`signoff sim signoff/torsa.toml
    read --corner ss_cold --samples 20 -j 8` on c59d19b, the run folder's deck rerun with a wrdata of
    RSO, RBL, ISOB, PREB and WEQ and signoff's .spiceinit beside it, not committed). Fix: the new
    amplifier has no isolated node; RBL carries only the dummy amplifier's input gate, whose foot
    is off and whose inner nodes are reset to VDD between accesses. The read bench now reads row 0
    straight after a write and again straight after a read (row `read_after_write`, twenty seeds at
    every corner).

31. **The trip inverters doubled the replica bitline's load.** The first cut of the new control put
    two inverters on RBL (TRIPS for SAE and a second for KILL, 2.6 and 4.8 um of gate): C_RBL 14.1
    fF against C_BL 7.15 on the schematic (bench cratio, tt; without the control the ratio was
    1.00), and the replica tripped at half its intended rate. Fix: one trip inverter of 0.84/0.42
    um on RBL; KILL is taken from TRIPS through KTB (C_RBL 8.48 fF on the schematic; 19.0 against
    C_BL 17.5 fF on the extraction, ratio 1.085, `signoff sim signoff/torsa.toml cratio --corner tt
    --samples 0`).
32. **The gate-input amplifier's offset on floating bitlines.** With the offset bench driving the
    amplifier from precharged, floating bitlines (the latch's kick acting on the column's load),
    the first sizing (input pair 2.0 x 0.5 um, latch nfets 1.0 x 0.4, foot 1.5) gave a sigma of 27
    mV over twenty seeds at tt, against the row's 20 (`signoff sim signoff/torsa.toml offset
    --corner tt --samples 20 --schematic`). A 10 mV threshold shift on one device moved the offset
    by 10.5 mV (input nfet), 18 mV (latch nfet) and 0.5 mV (latch pfet) (scratch copies of the
    nominal run with a source in series with the gate); the latch nfets' sigma(Vt) is 7.4 mV at 1.0
    x 0.4 um against 4.5 at 2.0 x 0.5 (40 instances at tt, scratch deck). Held inputs (1 pF on each
    bitline) gave 31 mV: the floating bitlines' kick helps, it does not cause the offset. Fix:
    latch nfets 2.0 x 0.5 um and a 0.6 um foot, which keeps the input pair near its threshold
    while it integrates: 16.0 mV at tt, 13.6 (ss_cold), 18.4 (ff_hot), 16.8 (sf_hot), 15.3 (fs_hot)
    (same command at each corner). Cost: ~15 fJ more a decision and a slower decision (t_resolve
    115 to ~200 ps at tt).
33. **The read bench's load cells sat at their metastable point.** The 15 other cells of rows 0
    and 1 in benches/read_slice.inc were left to the operating point with both bitlines at vdd;
    some sat near their metastable point and loaded the word line differently from read to read:
    at ss_cold read 1 (row 0 straight after a write) gave 317.7 mV and read 3 (row 0 after a read)
    272.2 mV, a 45 mV step that looked like B3 (design review) come back. Found by setting those
    cells with .ic in a scratch copy (all three reads 272 mV). Fix: the bench sets their data, a
    checkerboard, with .ic.
34. **The trim's authority with the new loop.** The first lead (two minimum inverters, a NAND2 and
    the driver) left the differential mostly F, the part no code moves: from code 1 to 2 it moved
    6.9% at tt (bench trim_step on the schematic). Lengthening the lead with a 3 um gate load at
    minimum stages gave 11-14% but a spread of 55-192 mV over twenty seeds at fs_hot (the word line
    rose only 50-80 ps before SAE, with 5.6 ps of lead spread; scratch runs of the seeds' decks).
    Fix: the lead's stages at twice the width and an 8 um gate load: on the extraction, codes 0 to
    3 move the differential 15.6-16.9%, 11.4-14.3% and 14.9-16.4% a step over the five corners
    (nominal read runs at codes 0-3, scratch copies of `signoff sim signoff/torsa.toml read
    --corner C --samples 0`).
35. **The replica bitline still swings to ground.** RBL crosses half supply ~90 ps after RWL0 at
    tt (code 1, seven cells) and is at ground ~100 ps later, while the replica word lines fall
    ~330 ps after that crossing (KTB, KILL, the replica's copy of P10, RRB, the group driver);
    their fall couples RBL to -0.24 V. Ending the replica lines before RBL reaches ground would need
    the end within ~100 ps of the trip, shorter than the kill path's four stages; at code 7 (one
    cell, every write) RBL does stop above ground. Not changed; the swing is ~0.06 pJ of the
    replica trim's and precharge's shares.
36. **The drawn amplifier read 19 mV off.** On colpair's extraction the amplifier's offset was
    -19.25 mV (bench offset_drawn, tt) against -0.70 on the schematic: the out latch and write
    driver, drawn by the generic row pattern, gave SO ~0.16 fF more static load than SOB, and PREB's
    bus ran 1.3 um from BLB alone (BLB-PREB 1.28 fF against BL-PREB 0.33), so PREB's rise lifted
    BLB 37-56 mV more than BL (the read bench gave 292 mV on its 1-reads against 386 mV on its
    0-read). Fix: out latch and write driver drawn mirror-symmetric, VSS and PREB on mirrored m3
    bus pairs (reads 408/406/408 mV; offset -17.8 mV). The rest came from the amplifier's own
    cross-coupling: SO's line ran next to the p row and PREB, SOB's next to the n row (SO 0.11 fF
    more to VDD); the offset moves 90-180 mV per fF of SO/SOB imbalance. Fix: the lines cross on
    the middle and TAIL and the stack nodes hop the gap on m2, every SO/SOB coupling matched within
    0.017 fF: +1.37 mV (`signoff sim signoff/torsa.toml offset_drawn --corner tt --samples 0`).
37. **Input hold 290 ps at ss_cold (design review B8).** The data registers clock on DCLK, the clock
    gate's output, ~155 ps after CLK at ss_cold, on top of the register's own ~120 ps. Upsizing the
    clock gate's NAND and driver bought 14 ps. Fix: four inverters (dhold) ahead of each data
    register: input hold 68, 117, 45, 82 and 81 ps at tt, ss_cold, ff_hot, sf_hot and fs_hot, setup
    76-184 ps (`signoff sim signoff/torsa.toml dff_timing --corner C --samples 0`).
38. **Read energy still above 3.0 pJ (attempt 5).** The new read path (no isolation, the word lines
    ended from the trip in the predecoder, precharge 0.6 um, feet 0.6 um) reads at 4.47 pJ at tt
    (`make energy`: the march at tt on colpair's extraction, then tools/energy.py; the schematic
    gives 4.16, `make views`), against 6.72 for the isolated loop. Every block but the clock gate is
    over its budget in doc/read_loop.md: control 1.29 against 0.50 (PREB on 17 precharges and 16
    amplifiers' five reset pfets, ~60 um of gate; KILL on the four P10 gates; the lead's 14 um load;
    SAE; the slow D1 and D2 stages on every cycle), sense amplifiers 1.01 against 0.85 (the latch
    nfets at 2.0 x 0.5 um that the offset row asks for, item 32; XL, XR and TAIL to ground and back
    every read), out latches 0.48 against 0.38 (Q's 12 fF load on the eight toggling bits), row
    decoder 0.40 against 0.30, precharge 0.35 against 0.22 (the low bitline swings ~1.0 V at tt
    because the word line falls ~110 ps after SAE, three stages after KILL; and the amplifiers'
    kick pulls the high bitline ~0.4 V down, restored by the precharge), flip-flops 0.34 against
    0.10 (the six address-path registers' clock inverters every cycle), replica trim 0.33 against
    0.15 (the row copy's half-size load; RBL to ground, item 35), the drawn pair 0.23 against 0.15.
    What is left: the amplifier's kick and internal swing are the price of its offset at this input
    area; the word line's end needs a stage fewer after the trip (the P1 trade: KILL on the row
    drivers costs more than it saves at 16 rows); PREB's reset gates and the registers' clocks are
    the control's and flip-flops' largest lines. The row stands unmet with its best figure.
39. **The model against a schematic slice not converged in time.** On colpair's schematic (no wire,
    C_BL ~7 fF) the read bench's dv_sae_mv moved with the transient's step: 135.2 mV at tt with its
    20 ps cap against 121.6 at 10 ps and about the same at 5 ps, so the model (4 mV from the
    converged slice) read -17.8 mV against the bench (model.compare --schematic). On the extraction,
    which every committed run of the bench uses, 20, 10 and 5 ps agree within 0.7 mV at tt and
    fs_hot (scratch copies of the nominal runs' decks), so the bench keeps its 20 ps cap; the model's
    agreement on the extraction is -6.8 to +7.9 mV over the five corners (`signoff sim
    signoff/torsa.toml model --corner C --samples 0`).
40. **The model's timing block read 24 ps late.** Its loop-open stimulus brought the bench's RBL
    edge back up only 0.5 ns before the read's clock edge, so RSTB had not recovered and RWLEN came
    24 ps late (the prediction 21 mV low). Fix: the write cycle's edge at 2.0 ns, back up 1.2 ns
    later. And a read of colpair's cell left at its operating point moved the lead by 3.7 ps (~40
    mV on the schematic): the model's stimulus writes the row before reading it.
41. **The drawn-offset bench prints nothing at 1.62 V.** benches/offset_drawn.sp checks that SO and
    SOB end at least 0.8 VDD apart 1 ns after SAE at vd = +-150 mV before it bisects; at ss_cold,
    sf_hot and fs_hot that check fails on both ends (`.ci/run` on a clean clone of b685ca0), so the
    row drawn_offset, which ran at every corner, gave no value there. Not found: the schematic
    offset bench resolves at those corners in 234-339 ps. Fix so far: the row is held at tt, where
    design review B6 sets the figure; the bench's window at low supply stays to be looked at.
42. **The sense pair's planted fault errored instead of failing.** In `.ci/run` on a clean clone of
    bd72100, the planted fault (input pair at minimum length) gave 3 of its 100 offset runs an
    error at sf_hot: the offset bench first checks that +100 mV reads a 1 (for t_resolve_ps), and
    an amplifier more than 100 mV off read a 0 and the bench printed an error, so the row errored
    rather than failed and the fault counted as not caught (SIGNOFF FAIL on the faults check).
    Fix: a +100 mV input that reads a 0 is reported without an error and the bisection still gives
    the offset; t_resolve_ps and e_decision_fj are left out for that run.
43. **The model and trim benches timed out.** In `.ci/run` on a clean clone of 392b0b3 (the same
    netlists as bd72100), bench model had not finished at any of the five corners when its
    10-minute time-out ended it (at tt, 14 of its 20 seeded dies were simulated), nor had bench
    trim, which runs the model first: model_agreement, model_read_failure and trim_code gave no
    value, and the planted fault lead_load_wide, aimed at model_read_failure, could catch nothing
    (SIGNOFF FAIL). A seed's timing block took ~60 s with both benches' ten model runs and the
    other benches sharing the 8 cores, against 22 s for the nominal die at the start of the same
    run. Fix: both benches' time-out is 30 minutes, then 46 (three times the longest run, 902 s,
    in `.ci/run` on a clean clone of 9bb8f13); the simulations are unchanged.
