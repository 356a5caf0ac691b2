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
   differential at sense-enable is ~0.8-1.3 V at every corner at code 4 (read slice, all five
   corners): the fixed delay from the replica trip to ISOB (~170 ps) times the bitline slope
   (~4 mV/ps at tt) is larger than the replica term, so the trim moves the differential
   little. Open; recorded in trim/sweep.md and signoff/pending.

## Sense amplifier and output latch (first cut)
6. The first output latch showed a 2.4 mV systematic offset: the SAE-bar device sat above the
   input pfet, so the node between them jumped by an amount set by the stored Q. Fix: the input
   pfet at VDD, SAE-bar below it.
7. The offset bench left the latch at its operating point, so it could start metastable. Fix:
   an .ic on the latch's internal nodes.
8. A shared SAE-bar header joined the two latch nodes when SO and SOB were both low; at fs_hot
   they reached 0.67 / 0.97 V, close to flipping. Fix: one SAE-bar pfet per side.
9. The first sense-amp sizing took 380 ps to resolve at ss_cold (target 200 ps). Fix: NMOS
   pair 3.0/0.25, PMOS pair 2.5/0.15 (180 ps at ss_cold).
10. A three-inverter delayed latch enable arrived more than 200 ps late at ss_cold and Q
    missed the capture. Rejected; the latch takes SAE directly.
