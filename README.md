# TORSA

TORSA is a 16-word x 16-bit single-port synchronous SRAM hard macro on SKY130 for the
load/store unit of a small processor core. It is hand-written transistor SPICE on the kit's
nfet_01v8 and pfet_01v8, one supply (1.62-1.98 V), -40 to 85 C. Its read path is self-timed
by a replica bitline with a 3-bit production trim: a column of replica cells, n = 8 - code of
them firing, discharges a replica bitline whose trip closes the sense amplifiers' isolation,
fires sense-enable and ends the word line. The specification's main figure is read access:
at most 4.0 ns from the clock edge to latched data at the worst corner after trim.

Users: an SoC integrator (ports, timing, views, datasheet) and a test engineer (the trim
procedure). The ports, the loop and the budgets are in the architecture; the macro's subcircuit
is `torsa` in spice/torsa.spice.

## Block diagram

```
          CLK  CS  WE  A3..A0        D15..D0                 TRIM2..0
           |    |   |     |             |                        |
           |  +-v---v-----v-------------v--+                     |
           +->|  22 dff (inputs on CLK ^)  |                     |
           |  +--+---+-----+-----------+---+                     |
           |  CSQ|WEQ|  AQ |        DQ |                          |
           v     v   v     v           |                          v
     +-----------------+  +-----------------+          +------------------+
     | control         |  | row_decoder     |  WLEN    | replica_trim     |
     | edge pulse ->   |->| NAND2 predecode |<---------| 4 replica word   |
     | access latch    |  | NOR3 + drivers  |          | lines, n = 8-code|
     | trip -> ISOB,   |  +--------+--------+   RWLEN  +--------+---------+
     | SAE, end WLEN   |-----------|------------------------->  | RWL0,1,2,4
     +---+--+--+--+--+-+           | WL0..WL15                  |
   PREB  |  |  |  |  ^ RBL         v                            v
   ISOB  |  |  |  |  |   +---------------------------------------------+
   SAE   |  |  |  |  +---| array: colpair (data column 0 + replica      |
   WEN   v  v  v  v      |   column, dummy periphery on RBL) and        |
   ----------------------|   columns 1-15: 16 bitcells, precharge,      |
                         |   sense_amp, write_driver, out_latch each    |
                         +----------------------+-----------------------+
                                                | Q15..Q0
```

## Results

Every row of the locked limits (signoff/torsa.limits.toml) and the project's own rows
(signoff/torsa.toml), each corner's figure, on the schematic netlist (no block is drawn yet).
The figures below come from the whole sign-off, `signoff run signoff/torsa.toml`, as `make test`
ran it inside `.ci/run` on a clean clone of commit 70b627d (every bench at the five locked
corners: tt 1.80 V 27 C, ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C, sf_hot and fs_hot 1.62 V
85 C, all at trim code 1 from trim/codes.sp); later commits change comments and documents
only. The table was typed out by `python3 doc/results_table.py build/signoff/torsa/spec/values.csv
signoff/torsa.toml`. A mismatch row shows the worst of its twenty seeds at each corner (the
sigma, for sense_offset_sigma). Benches: march (whole macro) for function_typical,
checkerboard_200mhz, power_up, read_access, read_energy, leakage, q_unchanged_on_writes and
no_missed_toggles; read (read slice) for bitline_differential, read_slice_function and
bl_restored; offset for sense_offset_sigma; snm for read_snm; cratio for replica_load_match.
That run ended SIGNOFF OPEN; .ci/run took 23 minutes on 8 cores (the march, ~22 minutes a
corner, runs its five corners in parallel), and its one planted fault was caught.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_hot | state |
|---|---|---|---|---|---|---|---|
| function_typical | = 512 bits | 512 |  |  |  |  | met (schematic) |
| checkerboard_200mhz | = 512 bits | 512 | 512 | 512 | 512 | 512 | met (schematic) |
| power_up | = 32 bits | 32 | 32 | 32 | 32 | 32 | met (schematic) |
| read_access | <= 4 ns | 1.661 | 2.433 | 1.306 | 2.103 | 2.052 | met (schematic) |
| bitline_differential | >= 100 mV | 817 | 945.7 | 809.1 | 752.5 | 536.1 | met (schematic) |
| sense_offset_sigma | <= 20 mV | 7.87 | 7.419 | 8.125 | 7.846 | 8.053 | met (schematic) |
| read_snm | >= 150 mV | 497.9 | 460.7 | 500.8 | 408.7 | 484.6 | met (schematic) |
| read_energy | <= 3 pJ | 7.67 |  |  |  |  | missed (schematic) |
| leakage | <= 2 nA |  |  | 11.63 |  |  | missed (stretch) (schematic) |
| model_agreement | -15 to 15 mV |  |  |  |  |  | not measured |
| trim_code | <= 0 codes |  |  |  |  |  | not measured |
| trim_bench | <= 0  |  |  |  |  |  | not measured |
| trim_reset | <= 0  |  |  |  |  |  | not measured |
| trim_setup_slack | >= 0 ns |  |  |  |  |  | not measured |
| trim_hold_slack | >= 0 ns |  |  |  |  |  | not measured |
| trim_routed | <= 0 violations |  |  |  |  |  | not measured |
| read_slice_function | = 2 reads | 2 | 2 | 2 | 2 | 2 | met (schematic) |
| bl_restored | <= 50 mV | 0.159 | 5.573 | 0.124 | 0.305 | 0.353 | met (schematic) |
| q_unchanged_on_writes | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met (schematic) |
| no_missed_toggles | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met (schematic) |
| replica_load_match | 0.9 to 1.1 ratio | 1.07 | 1.066 | 1.08 | 1.065 | 1.073 | met (schematic) |

Where a row is missed or not measured it stands in signoff/pending with its reason and best
figure; the run prints that list. The stretch row (leakage) gates nothing. read_energy is
missed by 2.6x: the per-block breakdown and the levers are in signoff/pending and
doc/failures.md. The differential at sense-enable is far above the 100 mV row at every code
(trim/sweep.md, `make trim-sweep`): the trim moves it by only 1.4-38% a code, short of design
review R4's target (pending, r4-replica-term).

Other figures (printed, no row), from the same `signoff run` made in the work tree on commit
4786de8, the same circuits with the parents' netlist lines in another order: word-line pulse of the first read of word 5
(`wl_pulse_ns`, bench march) 0.77 ns at tt, 1.05 ns at ss_cold, 0.61 ns at ff_hot, 0.94 ns at
sf_hot and fs_hot; no Q bit moved on a write or deselected cycle at any corner.

## Sign-off: `signoff`

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`); the project writes no runner, parser or judge of its own for what it checks.
Only a last line of **SIGNOFF PASS** is signed off. Today's last line is SIGNOFF OPEN: every
failing item is on the pending list, and that is not a sign-off (SIGNOFF FAIL, which CI stops on,
would mean a failing item that is not listed).

## Two commands on a fresh machine

    make          # the whole-macro march at typical, printing its figures (~20 min)
    make test     # Python tests, then `signoff run` on every configuration in signoff/, then signoff/pending

`.ci/run` installs what these use (make and python3-venv from Debian where missing; numpy,
scipy, matplotlib and pytest from PyPI into build/venv) and calls `make test`. ngspice 45 and
`signoff` come with this kind of machine; CI fails if either is missing. Longer runs, not in CI:
`make trim-sweep` (the differential against every trim code at every corner, trim/sweep.md).

## What is where

| path | what |
|---|---|
| spice/ | one block a file, hand-written: bitcell, replica_cell, precharge, sense_amp, write_driver, out_latch, dff, control, replica_trim; generated with their generators beside them: row_decoder (gen_row_decoder.py), colpair, column, array, torsa (gen_parents.py) |
| benches/ | plain ngspice decks: march (whole macro), read (read slice), offset, snm, cratio; gen_march.py writes the march's stimulus and schedule |
| measure/ | the Python measurements the benches run after ngspice (march figures, SNM); product code with tests |
| trim/ | codes.sp, the trim code of each corner (generated by sweep.py), and sweep.md, its table |
| signoff/ | torsa.toml (cells, benches, project rows, faults), torsa.limits.toml (the locked limits, an equal copy), pending |
| tests/ | pytest tests of measure/ and gen_march; tests/cases/ holds inputs the project wrote; tests/faults/ the planted-fault patches |
| doc/ | review.md (design-review findings and their tests), failures.md (design failures, cause and fix), results_table.py |
| tools/ | bench_times.py: each bench's run times from a signoff run's folders (R9), printed by `make test` |
