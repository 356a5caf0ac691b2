# TORSA

TORSA is a 16-word x 16-bit single-port synchronous SRAM hard macro on SKY130 for the
load/store unit of a small processor core. It is hand-written transistor SPICE on the kit's
nfet_01v8 and pfet_01v8, one supply (1.62-1.98 V), -40 to 85 C. Its read path is self-timed
by a replica bitline with a 3-bit production trim: the replica word lines rise first and the
data word line a fixed lead later; n = 8 - code replica cells discharge the replica bitline,
whose trip fires sense-enable and ends the word lines. The sense amplifiers are latches whose
inputs are gates on the bitlines, so they decide on the bitlines' own differential, which is the
replica's discharge set by the code (doc/read_loop.md). The specification's main figure is read
access: at most 4.0 ns from the clock edge to latched data at the worst corner after trim.

```
       CLK   CS  WE  A3..A0            D15..D0                  TRIM2..0
        |    |   |     |                  |                        |
        |  +-v---v-----v--+     +---------v----------+             |
        +->| 6 dff on CLK |     | 16 dhold, 16 dff   |             |
        |  | (A, CS, WE)  |     | on DCLK (icg)      |             |
        |  +--+---+----+--+     +---------+----------+             |
        |  CSQ|WEQ|  AQ|                DQ|                        v
   +----v-----v---v+   |  +---------------+---+      +-------------------+
   | control       |   +->| row_decoder       |      | replica_trim      |
   | D1, access    | ACCD | X10B = NAND3 with |      | copy of a row's   |
   | latch, lead   |----->| ACCD, P10 = NOR2  |      | path; group word  |
   | -> ACCD; RBL  | KILL | with KILL, row    |      | lines of 1, 1, 2  |
   | trip -> SAE,  |----->| drivers           |      | and 4 cells       |
   | KILL, RWLEN   |      +---------+---------+      +---------+---------+
   +-+---+---+---^-+  RWLEN, KILL to replica_trim              |
 PREB|SAE|WEN|   |RBL             | WL0..WL15                  | RWL0,1,2,4
     v   v   v   |                v                            v
   +-----------------------------------------------------------------------+
   | array: colpair (drawn: data column 0 with its periphery; the replica  |
   | column with dummy periphery on RBL) and columns 1-15, each 16 bit     |
   | cells, precharge, sense_amp (a gate-input latch on BL and BLB),       |
   | write_driver and out_latch                                            |
   +-----------------------------------+-----------------------------------+
                                       | Q15..Q0
```

Users: an SoC integrator and a test engineer. **doc/datasheet.md** is the datasheet: block
diagram, ports, read and write timing, the self-timed loop and the trim, characteristics per
corner, the tester's trim procedure with the trim-search controller's ports, the read-failure
model, and plots. The macro's subcircuit is `torsa` in spice/torsa.spice; the critical column
pair is drawn by layout/colpair.py (doc/colpair.png); the trim-search controller is
rtl/trim_search.sv, taken through the stock OpenROAD flow by flow/run.sh; the read-failure model
is model/.

## Results

Every row of the locked limits (signoff/torsa.limits.toml) and the project's own rows
(signoff/torsa.toml), each corner's figure. The figures come from the whole sign-off,
`signoff run signoff/torsa.toml`, as `make test` ran it inside `.ci/run` on a clean clone of
commit f92f790 with the specification's lock beside it (every bench at the five locked corners:
tt 1.80 V 27 C, ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C, sf_hot and fs_hot 1.62 V 85 C, all at
trim code 1 from trim/codes.sp, which the controller's search on the model wrote). The table
was typed out by `python3 doc/results_table.py build/signoff/torsa/spec/values.csv
signoff/torsa.toml`. A mismatch row shows the worst of its twenty seeds at each corner (the
sigma, for sense_offset_sigma). doc/datasheet.md, section 5, has the same run's other figures.
.ci/run on a clean clone of 03752ca (documents only changed) gave the same values.csv in 24.4 min.

Which netlist: "extracted colpair" marks the rows whose bench holds the column pair (march, read,
read_far, trim_step, cratio): they simulate colpair's C-only extraction from the drawn layout
(layout/colpair.py, Magic, netgen-matched) with every other block as schematic; read_far's far
column is the schematic column. "schematic" marks the benches of leaf blocks alone (offset:
sense amplifier and out latch; snm: bit cell; dff_timing: input registers and clock gate).
"model" rows come from the Python model (model/), whose block simulations use the extracted
colpair; "logic" from Icarus; "flow" from the OpenROAD run of the controller.
signoff/colpair.toml, in the same run: Magic DRC and KLayout DRC clean, LVS match, extraction,
planted layout fault caught; its locked row stays open on a 'tool:' reason (below).

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_hot | state |
|---|---|---|---|---|---|---|---|
| function_typical | = 512 bits | 512 |  |  |  |  | met (extracted colpair) |
| checkerboard_200mhz | = 512 bits | 512 | 512 | 512 | 512 | 512 | met (extracted colpair) |
| power_up | = 32 bits | 32 | 32 | 32 | 32 | 32 | met (extracted colpair) |
| read_access | <= 4 ns | 2.08 | 3.155 | 1.601 | 2.582 | 2.568 | met (extracted colpair) |
| bitline_differential | >= 100 mV | 237.9 | 124.6 | 247.2 | 202.6 | 189.1 | met (extracted colpair) |
| sense_offset_sigma | <= 20 mV | 10.14 | 9.524 | 10.62 | 10 | 10.29 | met (schematic) |
| read_snm | >= 150 mV | 497.9 | 460.7 | 500.8 | 408.7 | 484.6 | met (schematic) |
| read_energy | <= 3 pJ | 6.718 |  |  |  |  | missed (extracted colpair) |
| leakage | <= 2 nA |  |  | 15.35 |  |  | missed (stretch) (extracted colpair) |
| model_agreement | -15 to 15 mV | 18.97 | 5.935 | 13.92 | 13.19 | 10.39 | missed (model, block simulations on extracted colpair) |
| trim_code | <= 0 codes | 0 | 0 | 0 | 0 | 0 | met (model) |
| trim_bench | <= 0  | 0 |  |  |  |  | met (logic, Icarus) |
| trim_reset | <= 0  | 0 |  |  |  |  | met (logic, Icarus) |
| trim_setup_slack | >= 0 ns | 0.1783 |  |  |  |  | met (flow, OpenROAD sky130hd) |
| trim_hold_slack | >= 0 ns | 0.0998 |  |  |  |  | met (flow, OpenROAD sky130hd) |
| trim_routed | <= 0 violations | 0 |  |  |  |  | met (flow, OpenROAD sky130hd) |
| read_slice_function | = 2 reads | 2 | 2 | 2 | 2 | 2 | met (extracted colpair) |
| bl_restored | <= 50 mV | 0.224 | 1.952 | 0.147 | 0.392 | 0.48 | met (extracted colpair) |
| q_unchanged_on_writes | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met (extracted colpair) |
| no_missed_toggles | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met (extracted colpair) |
| replica_load_match | 0.9 to 1.1 ratio | 1.058 | 1.054 | 1.069 | 1.057 | 1.065 | met (extracted colpair) |
| trim_step | >= 10 % | 20.8 | 13.5 | 16.58 | 18.99 | 14.58 | met (extracted colpair) |
| read_slice_mismatch | = 2 reads | 2 | 2 | 2 | 2 | 2 | met (extracted colpair) |
| far_column_differential | >= 100 mV | 386.5 | 393.2 | 420 | 343.4 | 342.2 | met (extracted colpair) |
| model_read_failure | <= 1e-09 probability | 4.349e-44 | 8.666e-29 | 4.104e-55 | 1.285e-31 | 1.55e-48 | met (model, block simulations on extracted colpair) |
| input_setup | <= 500 ps | 39.06 | 101.3 | 18.55 | 37.6 | 78.61 | met (schematic) |
| input_hold | <= 300 ps | 176.8 | 289.6 | 127.7 | 221.4 | 213.4 | met (schematic) |

That run ended SIGNOFF OPEN for both configurations; .ci/run took 24.0 min on 8 cores (set-up
15 s, colpair.toml 16 s, torsa.toml 1407 s, of which the planted faults 543 s). Benches' CPU
time: march 2841 s (five corners in parallel, ~10 min each), read 1226 s (105 runs), model
1048 s and trim 1030 s (five corners, ~3.5 min each), dff_timing 174 s, trim_step 132 s, offset
106 s (100 runs), trim_flow 106 s, read_far 85 s, colpair's read 60 s, cratio and snm 13 s. All
four planted faults were caught: sa_pair_short (sense_offset_sigma), lead_load_wide
(model_read_failure), trim_no_guard (trim_bench) and, in colpair.toml, colpair_bitline_via (LVS).

Where a row is missed it stands in signoff/pending with its reason and best figure; the run
prints that list. read_energy is missed after three recorded attempts (7.67, 6.92 and 6.72 pJ;
the split by block, `make energy`, in doc/failures.md item 23 and doc/energy_split.png).
model_agreement is missed at tt only (+19.0 mV against 15) after four recorded attempts; the
model overpredicts at every corner (signoff/pending). The stretch row (leakage) gates nothing.
`make trim-sweep` gives every code's transistor figure (trim/sweep.md), and `make crossings`
the shortest benches at the crossings of supply, temperature, process and passives
(doc/crossings.md); twenty seeds at seven crossings found misreads at sf, 1.62 V, -40 C at
code 1, mended in the tester's procedure (doc/failures.md item 27).

## Sign-off: `signoff`

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`); the project writes no runner, parser or judge of its own for what it checks.
Only a last line of **SIGNOFF PASS** is signed off. Today's last line is SIGNOFF OPEN for both
configurations: every failing item is on the pending list, and that is not a sign-off (SIGNOFF
FAIL, which CI stops on, would mean a failing item that is not listed).

Two configurations: signoff/torsa.toml (kind models: every locked row and the project's rows,
colpair simulated from its C-only extraction through its layout key) and signoff/colpair.toml
(kind analog: Magic and KLayout DRC, netgen LVS and extraction of the drawn column pair, its
locked row, and the planted layout fault). The locked row of colpair.toml stays open with a
'tool:' reason in signoff/pending: the analog kind judges it only when every block of its bench
is drawn, while the specification simulates the drawn pair with the rest as schematic; the
locked bitline_differential row of torsa.toml, on the same extraction, stands in.

## Two commands on a fresh machine

    make          # the whole-macro march at typical, printing its figures (~10 min; exits 1, as read_energy misses its row)
    make test     # Python tests, the column pair's GDS, `signoff run` on every configuration in signoff/, then signoff/pending

`.ci/run` installs what these use (make and python3-venv from Debian where missing; numpy,
scipy, matplotlib, pytest and klayout from PyPI into build/venv) and calls `make test`. ngspice
45, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in
$FLOW_HOME, and `signoff` come with this kind of machine; CI fails if one is missing.
Longer runs, recorded, not in CI: `make trim-sweep` (the differential against every trim code
at every corner, trim/sweep.md), `make crossings` (each block's shortest bench at the
crossings of the ranges, doc/crossings.md), `make energy` (read energy per block at tt,
doc/energy_split.csv), `make trim-codes` (trim/codes.sp from the controller on the model),
`make flow` (the controller's OpenROAD run alone), `make plots` (the datasheet's PNGs), `make
views` (the drawn pair's benches on its extraction and its schematic at tt, doc/views.md) and
`make model-spread` (the model's worst of twenty against the read bench's worst seed at every
corner, doc/model_spread.md).

## What is where

| path | what |
|---|---|
| spice/ | one block a file, hand-written: bitcell, replica_cell, precharge, sense_amp, write_driver, out_latch, dff, dhold, icg, control, replica_trim; generated with their generators beside them: row_decoder (gen_row_decoder.py), colpair, column, array, torsa (gen_parents.py) |
| layout/ | colpair.py draws the column pair with klayout.db (`make gds`, build/gds/colpair.gds, never committed); plot_colpair.py makes doc/colpair.png |
| benches/ | plain ngspice decks: march (whole macro), read, read_far and trim_step (the read slice, read_slice.inc), offset, offset_drawn (the amplifier inside the drawn pair), snm, cratio, dff_timing; gen_march.py writes the march's stimulus and schedule |
| measure/ | the Python measurements the benches run after ngspice (march figures, SNM); product code with tests |
| model/ | the read-failure model: block simulations at the corner, the equations, the prediction per code; the command bench `model`; compare.py, its spread against the read bench's (`make model-spread`) |
| rtl/ | trim_search.sv, the trim-search controller; tb/ its model macro, self-checking bench and reset test; run_trim_rtl.py and trim_bench.py, the command benches trim_rtl and trim |
| flow/ | run.sh, the stock OpenROAD flow on the controller (sky130hd, slow and fast corners, 5% derate), its config, SDC and timing script; the command bench trim_flow |
| trim/ | codes.sp, the trim code of each corner, generated by from_controller.py (`make trim-codes`: the controller's search on the model); sweep.py and sweep.md, the transistor sweep of every code (`make trim-sweep`) |
| signoff/ | torsa.toml and colpair.toml (cells, benches, project rows, faults), their locked limits (equal copies), pending |
| tests/ | pytest tests of measure/, model/, the trim scripts, gen_march and the tools; tests/cases/ holds inputs the project wrote; tests/faults/ the planted-fault patches |
| doc/ | datasheet.md; read_loop.md (the loop, its events and the differential's equation), design_review.rst (every review finding with its test or run), failures.md (design failures, cause and fix), crossings.md (generated by tools/crossings.py), plots.py (`make plots`: dv_code.png, p_fail.png, energy_split.png), energy_split.csv (generated by `make energy`), views.md (generated by `make views`), model_spread.md (generated by `make model-spread`), colpair.png, results_table.py |
| tools/ | bench_times.py (each bench's run times, printed by `make test`), crossings.py (`make crossings`), energy.py (`make energy`), views.py (`make views`) |
