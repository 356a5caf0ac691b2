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
