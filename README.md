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
commit bd72100 with the specification's lock beside it (every bench at the five locked corners:
tt 1.80 V 27 C, ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C, sf_hot and fs_hot 1.62 V 85 C, all at
trim code 1 from trim/codes.sp, which the controller's search on the model wrote; the rows
marked -40 C run sf_hot at -40 C). The table was typed out by `python3 doc/results_table.py
build/signoff/torsa/spec/values.csv signoff/torsa.toml`. A mismatch row shows the worst of its
twenty seeds at each corner (the sigma, for sense_offset_sigma). doc/datasheet.md, section 5,
has the same run's other figures.

Which netlist: "extracted colpair" marks the rows whose bench holds the column pair (march, read,
read_far, trim_step, cratio, offset_drawn): they simulate colpair's C-only extraction from the
drawn layout (layout/colpair.py, Magic, netgen-matched) with every other block as schematic;
read_far's far column is the schematic column. "schematic" marks the benches of leaf blocks alone
(offset: sense amplifier and out latch on a schematic column; snm: bit cell; dff_timing: input
registers, hold delay and clock gate; it counts its times from its drivers' inputs, so at the
pins setup is longer and hold shorter, and CS and WE, which also enable the data registers' clock
gate, need a longer setup than it gives). "model" rows come from the Python model (model/), whose
block simulations use the extracted colpair; "logic" from Icarus; "flow" from the OpenROAD run of
the controller. signoff/colpair.toml, in the same run: Magic DRC and KLayout DRC clean, LVS
match, extraction, planted layout fault caught; its locked row stays open on a 'tool:' reason
(below).

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_hot | state |
|---|---|---|---|---|---|---|---|
| function_typical | = 512 bits | 512 |  |  |  |  | met (extracted colpair) |
| checkerboard_200mhz | = 512 bits | 512 | 512 | 512 | 512 | 512 | met (extracted colpair) |
| power_up | = 32 bits | 32 | 32 | 32 | 32 | 32 | met (extracted colpair) |
| read_access | <= 4 ns | 1.957 | 2.977 | 1.479 | 2.484 | 2.437 | met (extracted colpair) |
| bitline_differential | >= 100 mV | 258.5 | 296.8 | 224.9 | 258.5 | 188.3 | met (extracted colpair) |
| sense_offset_sigma | <= 20 mV | 15.8 | 13.32 | 18.26 | 16.58 | 14.94 | met (schematic) |
| read_snm | >= 150 mV | 497.9 | 460.7 | 500.8 | 408.7 | 484.6 | met (schematic) |
| read_energy | <= 3 pJ | 4.473 |  |  |  |  | missed (extracted colpair) |
| leakage | <= 2 nA |  |  | 6.066 |  |  | missed (stretch) (extracted colpair) |
| model_agreement | -15 to 15 mV | -6.818 | 7.927 | -5.411 | -1.489 | -5.126 | met (model, block simulations on extracted colpair) |
| trim_code | <= 0 codes | 0 | 0 | 0 | 0 | 0 | met (model) |
| trim_bench | <= 0  | 0 |  |  |  |  | met (logic, Icarus) |
| trim_reset | <= 0  | 0 |  |  |  |  | met (logic, Icarus) |
| trim_setup_slack | >= 0 ns | 0.1783 |  |  |  |  | met (flow, OpenROAD sky130hd) |
| trim_hold_slack | >= 0 ns | 0.0998 |  |  |  |  | met (flow, OpenROAD sky130hd) |
| trim_routed | <= 0 violations | 0 |  |  |  |  | met (flow, OpenROAD sky130hd) |
| read_slice_function | = 3 reads | 3 | 3 | 3 | 3 | 3 | met (extracted colpair) |
| bl_restored | <= 50 mV | 2.22e-13 | 0.117 | 0.003 | 0.002 | 0.009 | met (extracted colpair) |
| q_unchanged_on_writes | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met (extracted colpair) |
| no_missed_toggles | <= 0 bits | 0 | 0 | 0 | 0 | 0 | met (extracted colpair) |
| replica_load_match | 0.9 to 1.1 ratio | 1.085 | 1.076 | 1.098 | 1.081 | 1.091 | met (extracted colpair) |
| trim_step | >= 10 % | 18.41 | 15.69 | 19.73 | 16.85 | 18.86 | met (extracted colpair) |
| read_slice_mismatch | = 3 reads | 3 | 3 | 3 | 3 | 3 | met (extracted colpair) |
| sense_input_margin | >= 100 mV | 258.5 | 296.8 | 224.9 | 258.5 | 188.3 | met (extracted colpair) |
| sense_input_margin_sf_cold | >= 100 mV |  |  |  | 366.6 (-40 C) |  | met (extracted colpair) |
| read_slice_mismatch_sf_cold | = 3 reads |  |  |  | 3 (-40 C) |  | met (extracted colpair) |
| read_after_write | -15 to 15 mV | 0.3183 | -0.4674 | 0.4863 | -0.268 | 0.1035 | met (extracted colpair) |
| drawn_offset | -5 to 5 mV | 1.367 |  |  |  |  | met (extracted colpair) |
| far_column_differential | >= 100 mV | 217.5 | 250.3 | 186.5 | 217.1 | 166 | met (extracted colpair) |
| model_read_failure | <= 1e-09 probability | 2.303e-49 | 5.623e-37 | 4.955e-34 | 1e-45 | 5.832e-34 | met (model, block simulations on extracted colpair) |
| input_setup | <= 500 ps | 76.42 | 184.1 | 36.13 | 71.29 | 127.7 | met (schematic) |
| input_hold | <= 200 ps | 67.63 | 117.4 | 44.92 | 82.28 | 80.81 | met (schematic) |

That run ended SIGNOFF FAIL for torsa.toml on its faults check alone: with the sense pair's
planted fault (tests/faults/sa_pair_short.patch) 3 of the offset bench's 100 runs printed an error
instead of an offset, so sense_offset_sigma did not go from pass to fail (fixed since,
doc/failures.md item 42). The last full run, `.ci/run` on a clean clone of 3268267 (the same
netlists; issue 21's corrections to the documents and a 46-minute time-out for benches model and
trim, doc/failures.md item 43), gave the same figure in every cell of this table and ended SIGNOFF
OPEN for both configurations, every failing item on the pending list, exit 0. It took 59.6 min on
8 cores (set-up 26 s, colpair.toml 41 s, torsa.toml 3507 s: its rows 2309 s, its planted faults
1197 s), about twice the 30 minutes that design review P4 aims at: the model's twenty dies run
twice at each corner (benches model and trim, up to 845 s a run) and again under the planted fault
aimed at the model, and the planted faults rerun their rows at every corner (design review G6).

Where a row is missed it stands in signoff/pending with its reason and best figure; the run
prints that list. read_energy is missed after five recorded attempts (7.67, 6.92, 6.72 and 6.72 pJ
with the isolated latch; 4.47 pJ with the gate-input read path of issue 11): the split by block
against its budget (`make energy`) is in doc/read_loop.md, doc/energy_split.png and
doc/failures.md item 38. The stretch row (leakage) gates nothing. `make trim-sweep` gives every
code's transistor figure (trim/sweep.md; the step from code 3 to 4 stays under 10%, open in
signoff/pending), `make crossings` the shortest benches at the crossings of supply, temperature,
process and passives (doc/crossings.md, none outside a limit), `make views` the drawn pair's
benches on both views (doc/views.md) and `make model-spread` the model's worst of twenty against
the read bench's worst seed (doc/model_spread.md, within 2.0-8.8 mV at every corner).

## Sign-off: `signoff`

The project needs `signoff`, the sign-off command installed on this kind of machine
(`signoff help`); the project writes no runner, parser or judge of its own for what it checks.
Only a last line of **SIGNOFF PASS** is signed off. The last full run (`.ci/run` on a clean
clone of 3268267) ended SIGNOFF OPEN for colpair.toml and for torsa.toml (Results, above); OPEN
means every failing item is on the pending list, and that is not a sign-off.

Two configurations: signoff/torsa.toml (kind models: every locked row and the project's rows,
colpair simulated from its C-only extraction through its layout key) and signoff/colpair.toml
(kind analog: Magic and KLayout DRC, netgen LVS and extraction of the drawn column pair, its
locked row, and the planted layout fault). The locked row of colpair.toml stays open with a
'tool:' reason in signoff/pending: the analog kind judges it only when every block of its bench
is drawn, while the specification simulates the drawn pair with the rest as schematic; the
locked bitline_differential row of torsa.toml, on the same extraction, stands in.

## Two commands on a fresh machine

    make          # the whole-macro march at typical, printing its figures (~10 min; make exits 2: signoff sim exits 1, as read_energy misses its row)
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
