# TORSA review table

One line for each finding of "TORSA design review of the architecture" (findings R1-R10), with
the test or run in this project that answers it, or the part of the specification that will
bring it; then the cases of the second review of the plan (issue 4). Figures are in the README's
results table and in the logs of the runs named.

## Design review of the architecture

| id | finding | answered here by | state |
|---|---|---|---|
| R1 | sense amp not restored inside the cycle | bench read: a read of row 0 (stores 1) then row 1 (stores 0) directly after; prints `bl_restore_mv`, the deepest bitline's distance below vdd at each next clock edge; project row `bl_restored` (at most 50 mV, every corner). control: SAE falls when the reset clears ACC, ISOB falls only after the replica bitline is restored | run, gated |
| R2 | a write reaches Q through the open isolation | bench march: `measure.march` counts Q bits that cross half supply in write and deselected cycles (`q_changes_on_writes`); project row `q_unchanged_on_writes` (0, every corner). control: ISOB = TRIP or WE; out_latch accepts SO/SOB only while SAE is high | run, gated |
| R3 | replica bitline lacks the data bitline's load | colpair carries a dummy sense amplifier, out latch and write driver on RBL; bench cratio prints `c_ratio` = C_RBL / C_BL; project row `replica_load_match` (0.9 to 1.1, every corner) | run, gated |
| R4 | the differential formula leaves out the fixed delay | `make trim-sweep` (trim/sweep.py): dv_sae_mv against code 0-7 at every corner, table in trim/sweep.md, failures kept. The replica term is not yet half of the differential (a code moves dV by 1.4-38%): docs/failures.md item 5, signoff/pending `r4-replica-term` | run, recorded, not met |
| R5 | a march read that cannot change Q | benches/gen_march.py reads the inverse from row 15 down and opens with a read of a known word; measure.march times only bits expected to change and counts a missed toggle (`missed_toggles`, project row 0); tests/test_march.py has a synthetic read with no toggle and one with a missed toggle | test and run, gated |
| R6 | word line stays up long after the trip | control: TRIP2 ends WLEN and RWLEN through one gate; bench march prints `wl_pulse_ns` (word line 5, first read) and `e_read_pj` | run, printed |
| R7 | the trim's stopping rule does not protect the 100 mV row | comes with the trim-search controller and the model (signoff/pending `trim-controller`, `model`): controller bench cases "codes 0-2 fail the margin returns 4" and "no code passes returns 7 and fail". trim/sweep.py already uses the rule's margin (115 mV) and one code of guard | not built yet |
| R8 | one code per die over supply and temperature | comes with the corner closing and the crossing runs (signoff/pending `crossings`) | not built yet |
| R9 | simulation-time budget | .ci/run prints its set-up and wall time; `make signoff` prints each configuration's time and, through tools/bench_times.py, each bench's runs, their sum and the longest (CI log); the power-up check opens the march (one whole-macro run a corner). Last .ci/run: 23 min on 8 cores, march ~22 min a corner in parallel, read 105 runs 1200 s, offset 100 runs 126 s | run |
| R10 | leakage per bit | bench march: standby tail, `i_leak_na_per_bit`, stretch row `leakage` at ff_hot; cell L is the lever (pull-up L 0.30, pass gate L 0.50) | run, printed |

## Second review of the plan (issue 4)

The two cases were read against the plan and the design as it stands; both concern parts not
built yet (the model, the trim-search controller and the crossing runs), so their rules are
entered here and in the pending list, and each comes with its part.

| case | what it says, in short | rule entered for the part | state |
|---|---|---|---|
| 1 | A model macro that fails reads below 115 mV stops the search at a higher code than a die, which fails only below its own offset; the die ships at a code no row ran, below 100 mV | The replica is sized so that code 1, the lowest the search can return, gives at least 115 mV on the worst of twenty seeds at every corner and crossing; the model macro also fails a read on the sense-amp offset, as silicon does, so both decide on the same physics. Run: code 1 is today's code at every corner, and its worst of twenty seeds is 536 mV (fs_hot) in the bitline_differential row of the signoff run that .ci/run made (bench read, README); every code gives at least 0.58 V nominal (trim/sweep.md). So the first half holds at the locked corners; the crossings are not run yet, and the offset-failing model comes with the model | not built yet (signoff/pending `review2-case1`) |
| 2 | Crossing runs keep each corner's own code, not the code a production die keeps after the 1.62 V / 85 C trim | For each process the search runs at 1.62 V and 85 C and that code is used in all its crossing runs, including one at the locked corner's own supply and temperature; the locked rows are left as they are | not built yet (signoff/pending `review2-case2`) |
