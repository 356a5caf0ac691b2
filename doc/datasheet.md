# TORSA datasheet

TORSA is a 16-word x 16-bit single-port synchronous SRAM hard macro on SKY130 for the
load/store unit of a small processor core. One supply, 1.62 to 1.98 V; -40 to 85 C. It is
transistor-level SPICE on the kit's nfet_01v8 and pfet_01v8 (subcircuit `torsa`,
spice/torsa.spice), with the critical column pair drawn (layout/colpair.py). The read is timed
by a replica bitline whose speed is set by a 3-bit trim code; a test engineer finds the code on
the tester with the trim-search controller (rtl/trim_search.sv) and the die keeps it.

Where a figure comes from: **extracted colpair** means a transistor bench that simulates the
drawn column pair's C-only extraction with every other block as schematic; **schematic** a
transistor bench of a leaf block; **model** the Python model (model/) fitted on block
simulations at the corner; **flow** the OpenROAD run of the controller. Every figure names its
bench and run.

## 1. Block diagram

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

| block | file | what it does |
|---|---|---|
| bitcell | spice/bitcell.spice | 6T cell, pull-ups L 0.30, long pass gate (slow read, the replica term dominates the differential) |
| replica_cell | spice/replica_cell.spice | the bit cell's six devices with the left inverter's input on SEL: tied to discharge RBL as a cell reading 0 |
| precharge | spice/precharge.spice | PMOS precharge and equaliser, on while PREB is low |
| sense_amp | spice/sense_amp.spice | gate-input latch (StrongARM type): input pair on BL and BLB, NMOS foot on SAE, reset on PREB; no offset trim |
| write_driver | spice/write_driver.spice | cross-coupled driver, every path off while WEN is low (WEN's device next to the bitline) |
| out_latch | spice/out_latch.spice | NAND2 set-reset latch on SO and SOB (both high between reads), then the Q driver; holds Q through writes and deselected cycles |
| dff, icg, dhold | spice/dff.spice, spice/icg.spice, spice/dhold.spice | input registers; the 16 data registers are clocked only on writes, each behind a hold delay |
| row_decoder | spice/row_decoder.spice (generated) | 4 address bits to 16 word lines: X10B = NAND3(A1, A0, ACCD), P10 = NOR2(X10B, KILL), P32 = AND(A3, A2), ROWB = NAND2(P10, P32), word-line driver |
| replica_trim | spice/replica_trim.spice | a copy of a selected row's path and four group word lines RWL0, RWL1, RWL2, RWL4 (1, 1, 2, 4 replica cells) |
| control | spice/control.spice | the self-timed loop: access latch, lead (ACCD), trip (TRIPS), sense-enable, kill (KILL), reset, precharge (PREB = ACC or SAE) |
| colpair | layout/colpair.py (drawn), spice/colpair.spice (generated schematic) | data column 0 with its periphery and the replica column with a dummy periphery |

## 2. Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock; every access starts on its rising edge; 200 MHz (5.0 ns cycle) at every corner |
| CS | in | chip select, registered on CLK's rising edge; 0: the cycle does nothing and Q holds |
| WE | in | write enable, registered; 1: write D to word A; 0: read word A |
| A3..A0 | in | word address, registered on every edge |
| D15..D0 | in | write data, registered only on write cycles (CS and WE high) |
| Q15..Q0 | out | read data: valid t_access after the read's rising edge and held until the next read changes it; writes and deselected cycles leave it unchanged |
| TRIM2..TRIM0 | in | replica trim code, static; code 0 the fastest (8 replica cells), code 7 the slowest (1 cell); a write uses code 7 whatever TRIM holds |
| VDD, VSS | supply | 1.62 to 1.98 V |

Loads as simulated: Q drives 12 fF (bench read) or 10 fF (bench march); every input is driven
by a CMOS inverter on its own supply with 100 ps edges (CLK: ~100 ps with the 22 registers and
the control, ~60 fF).

## 3. Timing

```
 cycle             read of word A                 write of word B            deselected
               :                            :                          :
 CLK     ______/~~~~~~~~~~~~\_______________/~~~~~~~~~~~\______________/~~~~~~~~~~\_____
 CS       ==X=========1================X==========1==============X=========0=========
 WE       ==X=========0================X==========1==============X===================
 A        ==X=========A================X==========B==============X===================
 D        =============================X==========DB=============X===================
 Q        ==== previous ====X===== word A ==================================== word A ==
               |<- t_access ->|
               :  <= 4.0 ns   :
  inside  PREB  ~~\__/~~~~~~~~\____        (precharge off during the access, on again inside the cycle)
          RWL   ___/~~~~\_______           (replica word lines first)
          WL    _____/~~~~\_____           (data word line a lead later, ended by the trip)
          SAE   _________/~~~~~~\____     (sense-enable at the replica's trip: the amplifier decides)
```

- Inputs: setup and hold in section 5, Inputs (the table, and the sentence under it on CS and
  WE); the data inputs pass a hold delay (dhold) ahead of their registers, which are clocked
  through the clock gate. The march changes the inputs 2.5 ns from the edge.
- A read: CLK's edge starts the access latch; the precharge turns off, the replica word lines
  rise, the data word line follows a fixed lead later; the replica's trip fires sense-enable, and
  the sense amplifiers, whose inputs are gates on the bitlines, decide on the bitlines' own
  differential; the out latch takes the datum; the trip ends the word lines in the predecoder,
  and after SAE falls the precharge restores the bitlines and resets the amplifiers before the
  next edge. Events at tt and ss_cold, in ps after CLK: doc/read_loop.md.
- A write: the same access latch, the write driver on WEN, the word line pulse at code 7 (the
  longest, whatever TRIM holds); Q does not change (row q_unchanged_on_writes).
- Cycle: 5.0 ns (200 MHz). Every corner writes and reads the checkerboard and its inverse over all
  16 rows at 200 MHz (row checkerboard_200mhz, section 5), and the bitlines are back within 2 mV
  of VDD at the next edge (row bl_restored). A shorter cycle is not characterised.
- Power-up: the supply ramps from 0 with CLK low; the first cycle after the ramp may be a write
  or a read (row power_up: two words written and read back in the first four cycles).

## 4. The self-timed read and the trim

The read is timed by the replica column (doc/read_loop.md has every event and the equation).
The replica word lines rise first and the data word line a fixed lead later; n = 8 - code
replica cells discharge the replica bitline RBL; its trip (TRIPS = INV(RBL)) fires sense-enable
two gates later, and the sense amplifiers decide on |BL - BLB| at that instant; the same trip ends
the word lines through KILL in the predecoder. The lead stands for the fixed delay from the trip
to SAE, so the differential at SAE is about

    dV_BL = (C_RBL / C_BL) . dV_trip / n + S . (t_TS - t_lead) = K / n + F

where S is the data bitline's slope (the cell's read current over C_BL), t_TS the gates from the
trip to SAE and t_lead the data word line's delay behind the replica's. Fewer cells (a higher
code) give a larger differential and a later, slower read; each code step moves the differential
by 15-25% from code 0 to 3 and 26-83% from 4 to 7, but only 1.5-9.1% from 3 to 4 (extracted
colpair, nominal runs, `make trim-sweep`, trim/sweep.md; row trim_step at the corners' code).
The trim picks the fastest code that reads without error, plus one code of guard. Nothing is
isolated: the amplifier's input is the bitlines themselves, with its own kick into them, and the
offset bench holds that kick to the offset (section 5).

The model (model/) predicts the differential and a read-failure probability for each code from
block simulations at the corner (section 7); the controller's bench uses those predictions in
place of the macro, and the code it picks at each corner is the code every transistor bench runs
(trim/codes.sp).

## 5. Characteristics

Run: `.ci/run` on a clean clone of commit bd72100 with the specification's lock beside it
(`signoff run signoff/torsa.toml`, every bench at the five locked corners, trim code 1 at each
from trim/codes.sp), unless a line names another; the figures were first read from the same
benches in `.ci/run` on a clean clone of b685ca0 (the same netlists). Corners: tt 1.80 V 27 C;
ss_cold 1.62 V -40 C; ff_hot 1.98 V 85 C; sf_hot and fs_hot 1.62 V 85 C. Source: **xc** extracted
colpair, **sch** schematic, **mod** model.

### Read path

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot | limit | bench, source |
|---|---|---|---|---|---|---|---|
| access time, CLK to Q (ns), slowest bit of the march | 1.96 | 2.98 | 1.48 | 2.48 | 2.44 | <= 4.0 | march, xc |
| cycle: checkerboard and inverse at 200 MHz (bits right of 512) | 512 | 512 | 512 | 512 | 512 | 512 | march, xc |
| power-up: words written and read in the first four cycles (bits of 32) | 32 | 32 | 32 | 32 | 32 | 32 | march, xc |
| bitline differential at SAE, nominal, data column 0 of the read slice (mV) | 288 | 347 | 247 | 289 | 209 | | read, xc |
| bitline differential at SAE, worst of twenty seeds, data column 0 of the read slice (mV): the amplifier's input when it decides | 259 | 297 | 225 | 259 | 188 | >= 100 | read, xc |
| the same at sf, 1.62 V, -40 C, at sf_hot's code, worst of twenty seeds (mV) | | | | 367 | | >= 100 | read, xc |
| read straight after a write less straight after a read, worst of twenty seeds (mV) | 0.3 | -0.5 | 0.5 | -0.3 | 0.1 | -15 to 15 | read, xc |
| reads right, twenty seeds x 3 reads, data column 0 of the read slice | 60 | 60 | 60 | 60 | 60 | 60 | read, xc |
| SAE at half supply to SO and SOB VDD/5 apart, nominal (ps) | 229 | 279 | 192 | 283 | 355 | | read, xc |
| sense amplifier offset sigma, twenty seeds, floating bitlines (mV) | 15.8 | 13.3 | 18.3 | 16.6 | 14.9 | <= 20 | offset, sch |
| sense amplifier offset inside the drawn pair, nominal (mV); schematic -0.65 | 1.37 | | | | | -5 to 5 | offset_drawn, xc |
| amplifier: SAE to SOB at half supply at 100 mV, twenty seeds (ps) | 186-213 | 234-278 | 153-173 | 215-247 | 287-339 | | offset, sch |
| amplifier: energy of a decision and its reset (fJ) | 90 | 67 | 115 | 69 | 74 | | offset, sch |
| bitlines below VDD at the next edge (mV) | 0.0 | 0.1 | 0.0 | 0.0 | 0.0 | <= 50 | read, xc |
| C_RBL / C_BL (C_BL fF) | 1.085 (17.7) | 1.076 (18.1) | 1.098 (17.3) | 1.081 (17.4) | 1.091 (18.5) | 0.9-1.1 | cratio, xc |
| differential's change, code 1 to 2 (%) | 18.4 | 15.7 | 19.7 | 16.9 | 18.9 | >= 10 | trim_step, xc |
| far column's differential (mV); word line 0.6-1.4 ps later there | 217 | 250 | 186 | 217 | 166 | >= 100 | read_far, sch column on a metal1 strap |
| model: predicted differential (mV) | 281 | 355 | 242 | 287 | 204 | | model, mod |
| model minus transistors (mV) | -6.8 | +7.9 | -5.4 | -1.5 | -5.1 | -15 to 15 | model, mod against xc |
| model: worst of twenty dies against the read bench's worst seed (mV) | +8.8 | +7.7 | +3.3 | +6.1 | +2.0 | | `make model-spread`, doc/model_spread.md |
| model: read-failure probability at code 1 | 2e-49 | 6e-37 | 5e-34 | 1e-45 | 6e-34 | <= 1e-9 | model, mod |

The offset_drawn bench prints no figure at the three 1.62 V corners (its check of a full swing 1
ns after SAE fails at +-150 mV there; doc/failures.md item 41), so its row is held at tt, where
design review B6 sets it.

Both views side by side at tt (`make views`, doc/views.md; the extraction less the schematic):
the read slice's differential 287.6 against 135.2 mV on the schematic, which has no bitline wire
(C_BL 7.2 fF against 17.7, so the replica trips early against the lead); access 1.96 against
1.79 ns; read energy 4.47 against 4.16 pJ.

### Cell, energy, leakage

| figure | tt | ss_cold | ff_hot | sf_hot | fs_hot | limit | bench, source |
|---|---|---|---|---|---|---|---|
| read static noise margin (mV) | 498 | 461 | 501 | 409 | 485 | >= 150 | snm, sch |
| read energy per access, march average, D held during reads, 10 fF on each Q (pJ) | 4.47 | 3.52 | 5.63 | 3.56 | 3.69 | <= 3.0 at tt | march, xc |
| standby leakage per bit, clock stopped, deselected (nA) | 0.16 | 0.11 | 6.07 | 0.38 | 1.81 | <= 2 at ff_hot (stretch) | march, xc |

D changing during a read adds its hold delays' switching to the read.

Read energy misses its row: 4.47 pJ at tt against 3.0, after five recorded attempts (7.67, 6.92,
6.72 and 6.72 pJ with the isolated latch; 4.47 with this read path, doc/failures.md items 23 and
38). The split by block against its budget is in section 8 and doc/read_loop.md. Leakage misses
the stretch row at ff_hot (6.07 nA a bit, from 15.35 before the new periphery), which gates
nothing.

### Inputs

| figure (ps; counted from the bench drivers' inputs; at the pins setup is longer and hold shorter) | tt | ss_cold | ff_hot | sf_hot | fs_hot | bench, source |
|---|---|---|---|---|---|---|
| setup, A | 22 | 72 | 7 | 19 | 57 | dff_timing, sch |
| hold, A, CS, WE | 68 | 117 | 45 | 82 | 81 | dff_timing, sch |
| setup, D (behind its hold delay) | 76 | 184 | 36 | 71 | 128 | dff_timing, sch |
| hold, D (its registers are clocked through the clock gate) | 27 | 88 | 20 | 60 | 27 | dff_timing, sch |
| clock to Q of an input register | 185 | 288 | 136 | 233 | 234 | dff_timing, sch |

CS and WE also enable the data registers' clock gate and need a longer setup than this table
gives; a write whose inputs settle within it can store the previous write's data.

Rows input_setup (at most 500 ps, the budget that the controller's flow leaves the macro,
flow/constraint.sdc) and input_hold (at most 200 ps, design review B8). Setup: the latest change
for which Q takes the datum no more than 10% later than with the input settled 1 ns early; hold:
the earliest change after the edge for which it still does.

### Trim-search controller

| figure | value | limit | bench, source |
|---|---|---|---|
| code on the model, every locked corner | 1 (trim/codes.sp: 1) | difference 0 | trim, mod + Icarus |
| self-checking bench: failed checks of 74 | 0 | 0 | trim_rtl, Icarus |
| reset test: outputs x or z | 0 | 0 | trim_rtl, Icarus |
| setup slack, routed, slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C), 5% derate (ns) | 0.178 | >= 0 | trim_flow, OpenROAD |
| hold slack, likewise (ns) | 0.100 | >= 0 | trim_flow, OpenROAD |
| detailed-route violations and unrouted nets | 0 | 0 | trim_flow, OpenROAD |
| standard cells and their area, sky130hd (the flow's stdcell count and area) | 340, 3323 um2 | | trim_flow, its 6_report.json |

## 6. The tester's trim procedure

The code is found on the tester with the trim-search controller, `trim_search`
(rtl/trim_search.sv, synthesisable SystemVerilog; sky130hd through the stock OpenROAD flow,
`make flow`), placed in the SoC beside the macro behind a test multiplexer on the macro's inputs.

### Controller ports

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock, 200 MHz during the search |
| rst_n | in | active low; takes effect at once, released on clk through a two-flip-flop synchroniser |
| start | in | a level or a pulse of at least one clk cycle, with no timing to clk (two-flip-flop synchroniser); a search begins on its first rising edge; start while busy, or held high after done, starts nothing more |
| clk_en | out | high during a search: the enable of the SoC's clock gate in front of the macro's CLK (a free-running CLK also serves: the macro does nothing on cycles with CS low) |
| cs, we, a[3:0], d[15:0], trim[2:0] | out | to the macro's CS, WE, A3..A0, D15..D0 and TRIM2..TRIM0, each straight from a flip-flop |
| q[15:0] | in | the macro's Q15..Q0, taken straight into flip-flops and compared in the next cycle |
| code[2:0] | out | the result: changes only when done rises, held until the next result |
| done | out | high from the end of a search until the next start or reset |
| fail | out | 1 when no code passes, or only code 7 passes (no code of guard is left); code is then 7 |

After reset: clk_en, cs, we, a, d, done and fail 0; code and trim 7 (the slowest, safest code).
After done, trim equals code. The controller's outputs to the macro leave it 0.5 ns of setup
and 0.3 ns of hold at 200 MHz (flow/constraint.sdc); the macro's own input timing is in section
5, Inputs. q is registered at the next edge, so the search does not screen access time;
flow/constraint.sdc budgets Q at 4.0 ns for the controller's own timing.

### The search

At each code from 0 (the fastest) upward, an at-speed march of 68 cycles at 200 MHz: write the
checkerboard to words 0-15 (0xAAAA on even words, 0x5555 on odd), read it back, write the
inverse, read it back (64 accesses), three cycles for the last read's compare, one to decide.
Every read is compared with what was written. The first code with no error, plus one code of
guard, is the result; if no code passes, or only code 7 does, the result is code 7 with fail.
A search takes 2 + 68 x (codes tried) cycles from the edge that takes start: 3.6 us at most.

### The procedure

1. Power the die at VDD = 1.62 V and bring it to 85 C. Run CLK at 200 MHz (5.0 ns).
2. Hold rst_n low for at least two CLK cycles, then release it. Check done = 0, fail = 0,
   code = 7.
3. Raise start (keep it high, or pulse it for one cycle or more). Wait for done: at most 730
   cycles (3.6 us); a done that never comes is a failed die.
4. Read code[2:0] and fail. fail = 1: no code reads the march without error with one code of
   guard left; reject the die (or bin it to a slower grade tested at code 7).
5. Blow the code into the SoC's fuses, or write it to the register that drives TRIM2..TRIM0
   from power-up; the macro reads TRIM statically, and a die keeps one code over supply and
   temperature.
6. Run the production march at the kept code at both temperature ends and at 1.98 V.

Why one temperature: the bitlines' differential at a code is smallest hot at 1.62 V (design
review R8), and with the sense amplifier deciding on the bitlines themselves nothing shrinks
further when cold. The isolated latch of earlier releases lost its sense nodes' share cold, so
the procedure trimmed at both ends and kept the larger code (doc/failures.md item 27); at sf,
1.62 V, -40 C the new read path keeps at least 367 mV over twenty seeds at sf_hot's code (row
sense_input_margin_sf_cold, section 5), so that step is gone.

## 7. The read-failure model

model/ predicts, at each corner and trim code, the bitline differential at sense-enable, the
worst of twenty mismatch dies and a read's failure probability. It reads like its equations
(model/read.py): from the bitlines' level before the word line rises to SAE's half-supply
crossing, the read bitline falls under the cell's current through the word line's edge and the
other follows its coupling, each less the charge the amplifier's input pair draws as SAE rises,

    C_b dV_b/dt - C_bb dV_r/dt = -I_cell(V_b, t) - I_kick,b        dV_BL = V_r(t_SAE) - V_b(t_SAE)

with t_SAE = t_RWL + t_RBL(n) + t_TS and the word line's rise t_WL = t_RWL + t_lead; the replica's
n = 8 - code cells set t_RBL(n). A read fails when the differential is below the amplifier's
offset:

    p_fail = Phi(-dV_BL / sqrt(sigma_dV^2 + sigma_os^2))

Every term comes from its own block simulation at the same corner in the same run
(model/blocks.py): C_BL, C_BLB, C_RBL and the bitlines' coupling (the column pair, extracted);
the cell's and the replica cell's DC current tables and TRIPS's switching point; the timing of
the replica and data word lines with the loop held open (the read slice's periphery under the
model's own stimulus); the replica bitline under each code; the control fired by each code's
replica bitline; the word line's edge and the amplifier's kick into held bitlines; the offset
(twelve seeded amplifiers, bisected on floating bitlines). sigma_dV comes from twenty seeded
dies of the timing, replica, fire and edge blocks with the kit's mismatch (the cells, the replica
cells and the control's and replica path's gates). No parameter is taken from the read slice that
the model is compared with; bench `model` then simulates that slice at the corner's code and
prints dv_error_mv, the predicted minus the simulated |BL - BLB| at SAE (row model_agreement,
within 15 mV). `make model-spread` compares the model's worst of twenty dies with the read bench's
worst of its twenty seeds at every corner (doc/model_spread.md, design review B10).

`python3 -m model --predict-only --table FILE` writes each code's table for the controller's
bench (rtl/tb/torsa_model.sv): a read there fails when the code fails design review R7's rule
(worst-of-twenty differential below 115 mV or failure probability above 1e-9) or when the
differential, with that cell's drawn spread, is below its column's drawn offset; one die is drawn
from a fixed seed.

Per code at each corner (bench model of the run in section 5): the predicted differential
against the transistors' sweep is in section 8 (dv_code.png); the read-failure probability per
code in p_fail.png. Code 0 passes the search at every locked corner, so the controller returns
code 1 (trim/codes.sp, `make trim-codes`). Away from the corner's code the prediction departs further from the
transistors' sweep (up to ~60 mV at ss_cold, code 0, dv_code.png): the model's twenty dies are
simulated at the corner's code and their deviations carried to the other codes.

## 8. Plots

Made by doc/plots.py (`make plots`) from the run named in section 5, trim/sweep.md and
doc/energy_split.csv; the layout plot by layout/plot_colpair.py.

![differential against code](dv_code.png)

|BL - BLB| at sense-enable against the trim code at each corner: transistors (solid; `make
trim-sweep`, read slice, nominal runs, trim/sweep.md) and the model (dashed; bench model of the
run in section 5).

![failure probability per code](p_fail.png)

The model's read-failure probability of one read at each code and corner (bench model).

![read energy split](energy_split.png)

Read energy per block at tt (`make energy`: the march at tt, split by block supply).

![column pair layout](colpair.png)

The drawn column pair (layout/colpair.py): data column 0 and the replica column with their
periphery.
