TORSA design review table
=========================

Every finding of the design reviews, with its failing case, severity (high: a binding row or
function fails; medium: margin or a requirement at risk; low: a note), the fix or the reason for
none, and the test or run that covers it. The reviews: the architecture's (R1-R10, read only),
the second review of the plan (S1, S2), the review of the landed design that opens issue 6
(I1-I8), and two reviews of the new read loop, each by a fresh reviewer given only the
specification and doc/read_loop.md as it then stood (L1: the first loop, which ended the word
line at the freeze; L2: the loop as built). The reviewers read; they ran no simulation.

Design review of the architecture (R1-R10)
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - SAE held to the next clock edge: the low sense node stays at 0 V through precharge and pulls the bitline that read 0 down by 0.1-0.6 V before the next read of the opposite datum
     - high
     - SAE falls with the reset while ISOB is still high; precharge turns on only after the isolation closed; ISOB falls only after RBL is restored, so the sense nodes are restored from precharged bitlines
     - bench read (row 0 then row 1 directly after), `bl_restore_mv`; project row `bl_restored` (at most 50 mV, every corner)
   * - R2
     - On a write SAE stays low, the isolation conducts and the out latch takes the written datum: Q changes on writes at ff_hot
     - high
     - ISOB = TRIP or WE; the out latch accepts SO/SOB only while SAE is high
     - bench march, `q_changes_on_writes`; project row `q_unchanged_on_writes` (0, every corner)
   * - R3
     - RBL carries cells, wire and precharge only, about half C_BL: the replica trips early and every code gives about half the planned differential
     - high
     - dummy sense amplifier, out latch and write driver on RBL, in the schematic and in the drawn column pair; the data column's own write driver and out latch are inside colpair, so the extraction sees both sides' periphery
     - bench cratio, `c_ratio` on the extracted colpair; project row `replica_load_match` (0.9 to 1.1, every corner)
   * - R4
     - The differential formula leaves out the trip-to-sense-enable delay (~200-300 ps), which dominates: the trim moves dV by little
     - high
     - the read loop of doc/read_loop.md: the data word line starts a lead after the replica word line, so the fixed delay cancels and dV ~ K / n + F with F small
     - `make trim-sweep` (trim/sweep.md); project row `trim_step` (at least 10% from the corner's code to the next slower one, every corner, bench trim_step)
   * - R5
     - Checkerboard row 15 equals inverse row 0: a march read that cannot change Q; the first read after power-up likewise
     - high
     - the inverse pass reads from row 15 down; the march opens with a read of a known word; only bits expected to change are timed, and each must change
     - tests/test_march.py (a synthetic read with no toggle, one with a missed toggle); project row `no_missed_toggles`
   * - R6
     - The word line falls only through latch reset, WLEN, NOR and driver: ~1 ns at ss_cold, ~0.8 pJ of bitline swing
     - medium
     - a second trip inverter (KTRIP) ends WLEN, TRIP2 ends RWLEN, each through one gate; the word line still stays up ~125 ps after the freeze (tt), the decoder's fall
     - bench march, `wl_pulse_ns` and `e_read_pj`; `make energy` (split by block); row `read_energy`
   * - R7
     - The trim's stopping rule does not protect the 100 mV row: a model macro that fails at random picks codes at random
     - medium
     - the model (model/) writes each code's table with R7's flag (worst-of-twenty dV below 115 mV or failure probability above 1e-9); the model macro of the controller's bench (rtl/tb/torsa_model.sv) fails every read at a flagged code, and otherwise draws one die from a fixed seed, so the search is the same from run to run; only the controller on the model writes trim/codes.sp (`make trim-codes`)
     - bench trim_rtl (cases 'codes 0-2 fail returns 4', 'none passes returns 7 and fail', 'only code 7 passes returns 7 and fail'), row `trim_bench`; bench trim (the search on the model at each corner), row `trim_code`
   * - R8
     - One code per die over supply and temperature: a die trimmed at one end loses 7-18% of dV at the other
     - medium
     - the tester trims at 1.62 V at both temperature ends and keeps the larger code (doc/datasheet.md, section 6): twenty seeds at the sf, 1.62 V, -40 C crossing misread four times at code 1, the code a trim at 85 C alone gives (doc/failures.md item 27); each process's code from 1.62 V and 85 C is run at the other supply and temperature ends
     - `make crossings` (tools/crossings.py), doc/crossings.md; twenty seeds at seven crossings (doc/failures.md item 27)
   * - R9
     - Simulation time: the whole-macro march is 15-30 min a corner; CI at 60-80 min against 30
     - medium
     - the power-up check opens the march; the read slice is pruned to the read path; the march's supply ramp and idle cycles are shortened
     - .ci/run prints its wall time; `make signoff` prints each configuration's and each bench's time (tools/bench_times.py). .ci/run on a clean clone of f92f790 (every part of the specification built, four planted faults): 24.0 min on 8 cores; CPU in the benches ~114 min (march 2841 s, read 1226 s, model 1048 s, trim 1030 s), and 543 s of wall time for the faults' reruns; on 30a2f30, before the model, the controller and its flow: 11.8 min
   * - R10
     - Leakage per bit ~7-10 nA at ff_hot against the 2 nA stretch row
     - low
     - cell L is the lever (pull-up L 0.30, pass gate L 0.50); no power gating; the stretch row stays printed with its figure
     - bench march standby tail, `i_leak_na_per_bit`, stretch row `leakage`

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - A model macro that fails reads below 115 mV stops at a higher code than a die, which fails only below its own offset; the die ships at a code no row ran
     - high
     - the replica is sized so that code 1 gives at least 115 mV on the worst of twenty seeds at every corner and crossing; trim/sweep.py judges a code whose nominal differential is below 200 mV on twenty seeds; the model macro fails a read when the sense nodes' differential, with its cell's spread, is below its column's drawn offset (rtl/tb/torsa_model.sv), as well as on R7's flag
     - row `bitline_differential` (twenty seeds at code 1, every corner); `make trim-sweep`; `make crossings`; bench trim_rtl (the marginal-die case), row `trim_bench`
   * - S2
     - Crossing runs keep each corner's own code, not the code a die keeps after the 1.62 V / 85 C trim
     - medium
     - for each process the code found at 1.62 V and 85 C is used in all its crossing runs, and at the locked corner
     - `make crossings`, doc/crossings.md

Issue 6: the review of the landed design
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - I1
     - The freeze was set by gates, not by the replica: a code moved dV by 1.4-2.7%, the trim had no authority
     - high
     - the new read loop (doc/read_loop.md)
     - row `trim_step` (every corner); trim/sweep.md
   * - I2
     - The word line stayed up 0.51 ns (tt), 0.72 ns (ss_cold): nearly a full bitline swing on 17 columns
     - medium
     - the word line starts a lead later and ends through KTRIP ~125 ps after the freeze (tt); the deeper bitline of a read ends at 1.16 V, not 0.15 V
     - bench read (scratch wrdata, doc/read_loop.md); `make energy`
   * - I3
     - Read energy 7.67 pJ against 3.0, mostly periphery
     - high
     - one replica row copy with four light group lines in place of three fully loaded lines; data registers clocked only on writes (icg); fewer delay stages (D1 2, D2 3); a smaller out-latch enable (attempt 2, 6.92 pJ); KTRIP ends the word line sooner (attempt 3, 6.72 pJ). The row stands unmet
     - `make energy`; row `read_energy` (tt); attempts in signoff/pending and doc/failures.md
   * - I4
     - The sense nodes lag the bitlines through the isolation: the latch resolves less than dv_sae_mv
     - medium
     - isolation pfets 2.0 um (from 1.0) shorten the lag; the figure is printed
     - bench read prints `dv_sa_mv` beside `dv_sae_mv`; row `read_slice_mismatch` judges the reads over twenty seeds
   * - I5
     - D2 held the cycle long: ISOB fell 3.83 ns after CLK at ss_cold
     - medium
     - D2 starts from SAE (a read) or WE.TRIP2 (a write) and has three stages
     - bench read `bl_restore_mv` at ss_cold; the march at 200 MHz at every corner
   * - I6
     - CI took 19-23 min with the march at 18-22 min a corner
     - medium
     - the march's supply ramp (1 us to 50 ns) and first clock moved up, KLU in the march and the read slice; each configuration and bench timed
     - .ci/run log (tools/bench_times.py)
   * - I7
     - The review table lacked severity and the specification's place
     - low
     - this file
     - this file
   * - I8
     - `make crossings` had no recipe
     - low
     - tools/crossings.py and its tests
     - `make crossings`, doc/crossings.md, tests/test_crossings.py

First review of the new loop (word line ended at the freeze; not built as reviewed)
-----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - L1.1
     - The word-line pulse (~127 ps) was the difference of two long unmatched paths; mismatch of ~11 ps sigma estimated; WLEN a runt at ss_cold
     - high
     - confirmed by run: twenty seeds at ss_cold gave 34-305 mV with three reads that never reached sense-enable; that loop was dropped for the one in doc/read_loop.md, where the word line is wide and the isolation freezes the differential (doc/failures.md)
     - bench read, twenty seeds at ss_cold (`signoff sim signoff/torsa.toml read --corner ss_cold --samples 20`): now 212-314 mV
   * - L1.2
     - The page's fit K / n + F did not match its own table (errors to 51 mV)
     - medium
     - refitted by least squares on codes 0-3 at every corner, residuals under 5 mV, in doc/read_loop.md
     - doc/read_loop.md; the model (model/) computes the differential from block simulations, row `model_agreement`
   * - L1.3
     - Several code steps below 10% on the page's numbers
     - medium
     - the final loop's step from code 1 to 2 is 13-15% at every corner
     - row `trim_step`
   * - L1.4
     - The search on an at-speed march passes code 0 at every corner and always returns code 1
     - low
     - none: the search rule is the specification's; on the model the controller returns code 1 at every locked corner (code 0 passes)
     - bench trim, row `trim_code`
   * - L1.5
     - WE appeared to act unregistered: a write launched 0.3 ns after a read's edge would kill the read
     - none
     - no fault: the control's CS and WE are the registers' outputs, captured on CLK; the page now says so
     - the march toggles WE between accesses at every corner
   * - L1.6
     - About 1 ns of the 5 ns cycle left at ss_cold after a code-7 write
     - medium
     - none needed if the march passes: covered by the march
     - bench march at ss_cold (checkerboard and inverse at 200 MHz)
   * - L1.7
     - Two of the page's numbers disagreed (swing against dV; fs_hot code 7)
     - low
     - page rewritten from the final loop's runs
     - doc/read_loop.md
   * - L1.8
     - ACC set at power-up with RBL high runs one cycle regardless of CS; with WE up, a write to a random row
     - low
     - none: the array's contents are undefined at power-up and the macro's first access writes or reads a known word; the loop clears ACC in one cycle
     - bench march power-up reads (`power_up_bits_correct`)

Second review of the new loop (the loop as built)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - L2.1
     - dv_sae_mv is taken on the bitlines; the latch sees SO - SOB, 110-190 mV less; estimated ~95 mV on the worst seed at ss_cold
     - high
     - dv_sa_mv printed; reads judged over twenty seeds at every corner with the offset; lag levers (wider isolation, smaller sense nodes) recorded
     - bench read `dv_sa_mv`; row `read_slice_mismatch`
   * - L2.2
     - The replica cell (input tied) does not track the data cell's read disturb at fs: K is 25% lower at fs_hot
     - medium
     - none in the loop; the fs crossings are run
     - `make crossings` (fs at -40 C and 1.98 V)
   * - L2.3
     - Q settles ~200 ps before SAE falls; on a worst seed the out latch may miss
     - high
     - confirmed by run: one of twenty seeds at ss_cold read row 1 wrong, the sense amplifier (pair then 2.0/0.2 um) taking ~0.8 ns to resolve, past SAE's fall (doc/failures.md item 20); fix: pair 3.0/0.2 um, foot 3.0 um: twenty of twenty right at ss_cold
     - row `read_slice_mismatch` (twenty seeds, every corner)
   * - L2.4
     - The far end of the word line (column 15) is not simulated: a later word line there loses S times the delay
     - medium
     - simulated: a data column at the far end of a metal1 strap of 15 drawn columns' pitch sees its word line 0.6-1.4 ps after column 0 (a few mV of differential at most); no change needed
     - bench read_far, `wl_far_delay_ps`; project row `far_column_differential`
   * - L2.5
     - A read directly after a code-7 write at ss_cold: TRIP must fall before the next ACC; margin ~0.9 ns estimated
     - medium
     - none: covered by the march
     - bench march at ss_cold
   * - L2.6
     - The word line overruns the freeze by ~235 ps (tt): bitline energy ~3x what dV needs (~125 ps with KTRIP, attempt 3)
     - low
     - attempt 3 of the energy row: KTRIP ends WLEN one stage after the trip; the word line now falls ~125 ps after the freeze
     - `make energy`; row `read_energy`
   * - L2.7
     - Code step from 0 to 1 at fs_hot could fall under 10% on a seed
     - low
     - the rule is judged at the corner's code (1 to 2), nominal
     - row `trim_step`
   * - L2.8
     - Offset sigma known at tt only
     - low
     - run at every corner: 12.8-14.1 mV
     - row `sense_offset_sigma` (twenty seeds, every corner)

Third review of a read loop (issue 11: the gate-input latch)
------------------------------------------------------------

A fresh reviewer, given only the specification and doc/read_loop.md as first written for issue 11
(the prototype's netlists, not read by the reviewer), broke the plan with its own scratch ngspice
decks on the kit (about 14 minutes of runs, assumed cell and trip-inverter sizes where the page gave
none) and arithmetic on the page's figures; its report says which finding rests on which.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - L3.1
     - Offset sigma 22-29 mV at the page's sizes (own decks, inputs held at ~VDD): at the bitlines' near-VDD level the input pair is in triode and the latch nfets' mismatch reaches the input at a gain of ~2
     - high
     - confirmed: on the offset bench, which now drives the amplifier from precharged, floating bitlines near VDD, the first sizing (latch nfets 1.0 x 0.4 um) gave 27 mV at tt, a latch nfet's threshold reaching the input at a gain of ~1.8. Latch nfets 2.0 x 0.5 um and a 0.6 um foot: 13.6-18.4 mV over the five corners (doc/failures.md item 32)
     - row `sense_offset_sigma` (twenty seeds, every corner, bench offset)
   * - L3.2
     - The page's budget sits below its own C x V x swing lines in seven of ten blocks; the floors sum past 3 pJ
     - high
     - the budget is rebuilt bottom-up from the measured split and each net's line, driver self-load included (doc/read_loop.md); where the floor stays above the row, the row stands unmet with its best figure and the block that misses named
     - `make energy` against the budget; row `read_energy`
   * - L3.3
     - The prototype's precharge energy is half its own line: the schematic bitlines lacked the drawn wire
     - medium
     - the data columns' wire estimate (spice/gen_parents.py, 10 fF a bitline) is set from the drawn pair's extraction (C_BL 17.5 fF against 7.2 on the schematic); column 0 and the replica are simulated from the extraction in every committed bench that holds colpair
     - bench cratio (C_BL on the extraction); `make energy`; bench read_far (near against far column)
   * - L3.4
     - K = (C_RBL / C_BL) dV_trip cannot give the page's K / 7 of 162-210 mV: a model on that equation misses the 15 mV row
     - high
     - the page's prototype figures had C_RBL / C_BL near 2 (the schematic column without its wire); the model takes every term from block simulations at the corner (the replica's discharge to the trip inverter's switching point, the word line's and replica lines' edges, the trip and lead delays), never fitted to the slice
     - row `model_agreement` (every corner); `make trim-sweep` (codes 0-7, every corner)
   * - L3.5
     - At SAE's half-supply crossing the kick has not yet acted: at the decision (|SO - SOB| = VDD/5) the input is 11-17% smaller
     - medium
     - not confirmed as a loss: on the read slice the bitlines' differential when |SO - SOB| first reaches VDD/5 was larger than at SAE's half-supply crossing (485 against 321 mV at tt, schematic), the latch's regeneration coupling back into the floating bitlines, so that instant flatters the margin. The margin figure dv_sa_mv is |BL - BLB| at the input devices when SAE crosses half supply, signed, as issue 11 defines it; the latch's kick into its inputs is held to the offset by the offset bench's floating bitlines; t_decide_ps (SAE to VDD/5 apart) is printed
     - bench read `dv_sa_mv`, `t_decide_ps`; rows `sense_input_margin` and `sense_input_margin_sf_cold`; row `sense_offset_sigma`
   * - L3.6
     - fs_hot at code 1: worst seed ~105-115 mV at decision (the page's 162 mV nominal and own spreads)
     - medium
     - the lead follows the trip path's gate types at their fanouts; twenty seeds at every corner judge it
     - row `sense_input_margin` (twenty seeds, fs_hot among the corners)
   * - L3.7
     - The step from code 0 to 1 can fall under 10% where F is large (ss_cold) or where part of dV does not scale with 1/n
     - medium
     - F is held small by the lead; every step from `make trim-sweep` is recorded, and a step under 10% stays listed with its analysis (design review B7)
     - row `trim_step`; `make trim-sweep` (trim/sweep.md)
   * - L3.8
     - The search always returns code 1; a first pass at code 7 must not wrap to 0
     - medium / low
     - the search rule is the specification's; the model macro fails reads on the margin flag (R7), and the controller returns code 7 with fail when only code 7 or no code passes (no wrap)
     - bench trim_rtl (cases 'only code 7 passes returns 7 and fail', 'none passes returns 7 and fail'), row `trim_bench`; bench trim, row `trim_code`
   * - L3.9
     - If the write driver follows the registered WE alone, it fights the precharge into the next cycle
     - medium
     - no fault: WEN = AND(ACC, WE), so the driver lets go at the reset
     - bench read (a read straight after a write, `dv_write_read_mv`, `bl_restore_mv`); row `read_after_write`; bench march at every corner
   * - L3.10
     - The winning output dips to ~0.9-1.05 V on a small input, near the NAND latch's threshold: Q may glitch
     - low
     - checked on the worst seed's waveform; the latch's input threshold held below the winner's dip
     - bench read, twenty seeds at every corner (Q checked after each read, `reads_correct`)
   * - L3.11
     - PREB fell before SAE, so SAE's fall kicked the precharged bitlines ~0.2 V above VDD
     - low
     - PREB = OR(ACC, SAE): the precharge and the amplifiers' reset come on only after SAE has fallen (the reset also moved from SAE to PREB, so SAE carries only the feet)
     - bench read (waveform of BL, BLB, SAE and PREB, doc/read_loop.md events)
   * - L3.12
     - In this kit "sf" behaves as a fast nfet and slow pfet; the sf, 1.62 V, -40 C crossing's race between the word line's fall and SAE is not run
     - low / medium
     - the corners keep the specification's labels; the crossing gets its own rows over twenty seeds
     - rows `sense_input_margin_sf_cold` and `read_slice_mismatch_sf_cold`
   * - L3.13
     - An unequal load on BL and BLB turns ~7 mV of kick per fF into offset; the write driver's data-dependent node is one
     - low / medium
     - the write driver's enable device sits next to the bitline, so the data device's node is cut off whatever D holds
     - bench offset (both data states of the write driver)
   * - L3.14
     - Code 7 as a read code costs ~1 pJ of bitline swing and is spread by a single cell
     - low
     - none for function; the datasheet states that the energy row holds at the corners' code, not at codes 6-7
     - doc/datasheet.md

Review of the built macro (B1-B10) and of the revised plan (P1-P4)
------------------------------------------------------------------

The findings of the review that opened issue 11 (the specification's design review of the built
macro and of the revised plan, B1-B10 and P1-P4), with what issue 11 built for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B1
     - The isolated latch resolved 115-126 mV of the bitlines' 251-269 mV at tt, 54 of 250 mV at sf, 1.62 V, -40 C, where four of twenty seeds misread at code 1
     - high
     - a gate-input latch (StrongARM type) decides on the bitlines themselves: nothing is isolated and no sense node lags; a project row on the amplifier's input at the instant it decides (|BL - BLB| at its input devices when SAE crosses half supply), at every locked corner and at sf, 1.62 V, -40 C at sf_hot's code
     - rows `sense_input_margin` and `sense_input_margin_sf_cold` (twenty seeds), `read_slice_mismatch_sf_cold`
   * - B2
     - Read energy 6.72 pJ, ~2 pJ of it fixed by the isolated latch
     - high
     - the isolation, ISOB and the out latches' SAE inverters are gone; the word line and the replica word lines end from the trip; the enable sits in the predecoder (P1); precharge 0.6 um, SAE's feet 0.6 um; a budget a block in doc/read_loop.md. The row is still missed: the amplifiers (~1.2 pJ, their latch sized for the offset row) and the control (~1.1 pJ) are over their budget (doc/failures.md, attempt 5)
     - `make energy` against the budget; row `read_energy` (open in signoff/pending with its split)
   * - B3
     - The first read's differential collapsed on four ss_cold seeds
     - high
     - cause found: the isolated dummy amplifier's sense node on RBL kept whatever it held while ISOB was high (doc/failures.md item 30); the new amplifier has no isolated node. A second cause of a read-to-read step, found on the new loop, was the bench's own load cells at their metastable point (item 33), now set with .ic
     - row `read_after_write` (read straight after a write less straight after a read, twenty seeds, every corner); rows `bitline_differential` and `sense_input_margin` (the smallest of the three reads)
   * - B4
     - The model was 19 mV off at tt: no coupling from ISOB into the bitlines
     - medium
     - the model's equations follow the new sense path (no isolation), each term from a block simulation in the same run, never fitted to the slice
     - row `model_agreement` (every corner)
   * - B5
     - The read bench ran only on the extraction (`.ic` on a net only the extraction has)
     - medium
     - benches name only nets that both views hold (colpair's ports; the load cells outside colpair); `make views` runs each bench that holds colpair on both views and writes doc/views.md
     - `make views` (recorded, not CI); doc/datasheet.md, both views side by side
   * - B6
     - No offset figure for the drawn amplifier
     - medium
     - bench offset_drawn: the amplifier inside colpair's extraction, forced bitline differential, bisection; the drawn amplifier, out latch and write driver are mirror-symmetric, every SO/SOB coupling matched within 0.017 fF (doc/failures.md item 36): +1.37 mV at tt against -0.65 on the schematic
     - row `drawn_offset` (bench offset_drawn, tt, extraction)
   * - B7
     - Trim step from code 3 to 4 was 3.3% at ss_cold
     - medium
     - the lead's load sets F against the replica's K / n (doc/failures.md item 34): on the extraction every step from code 0 to 3 moves the differential 15.4-25.3% and from 4 to 7 26-83% at the five corners; the step from code 3 to 4 (the 4-cell group line swapped for the 1- and 2-cell lines) moves it only 1.5-9.1%, open in signoff/pending (r4-replica-term) with its analysis; no corner's code sits there
     - row `trim_step` (every corner, the corner's code to the next); `make trim-sweep` (trim/sweep.md)
   * - B8
     - Input hold 290 ps at ss_cold against 200 ps
     - low
     - four inverters (dhold) ahead of each data register, which clocks behind the clock gate (doc/failures.md item 37); the project row tightened to 200 ps
     - row `input_hold` (bench dff_timing, every corner)
   * - B9
     - The README opened without the block diagram
     - low
     - the README opens with what TORSA is, its block diagram, then the results table
     - README.md
   * - B10
     - The model's worst of twenty was ~20 mV optimistic at every corner and blind to the ss_cold group
     - high
     - the model's spread comes from twenty seeded mismatch runs of the same block simulations (the cells, the replica cells, the control's and the replica path's gates); a recorded comparison against the read bench's worst seed
     - `make model-spread` (doc/model_spread.md, in the datasheet)
   * - P1
     - The word line's end and the enable in the predecoder are two savings that cannot both be had
     - medium
     - chosen: the enable (ACCD) and the trip's end (KILL) in the predecoder, so one line of four swings an access; the word line falls three stages after KILL, ~110 ps after SAE at tt, and the bitline swing follows from it (doc/read_loop.md)
     - bench read (events, doc/read_loop.md); `make energy`
   * - P2
     - The budget from the kept blocks sums past 3 pJ
     - high
     - every block a read clocks has its line in the budget of doc/read_loop.md; the measured split is held to it by `make energy`, and each block over it is named in doc/failures.md
     - `make energy`
   * - P3
     - A negative bitline at 1.98 V would put devices past the kit's model range
     - medium
     - no write assist is built in issue 11 (signoff/pending, write-replica); the finding stands for that work
     - signoff/pending (write-replica)
   * - P4
     - The work orders together break the 30-minute CI aim
     - medium
     - twenty seeds only on the rows that need them; the faults aim at nominal rows at one corner where they can (the sense pair's fault reruns the offset row, a short bench); the schematic comparison (`make views`), the model's spread (`make model-spread`) and the trim sweep are recorded make targets
     - .ci/run's timing (tools/bench_times.py)
