# olivecolumn

olivecolumn is one column of a charge-domain compute-in-memory array, at transistor level on IHP
SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). Sixteen 6T latches each hold one weight
bit. In every 100 ns read cycle a cell whose weight and row input are both 1 drives the bottom
plate of its unit MIM capacitor to vdd, and a switched-capacitor charge amplifier with a feedback
capacitor of forty units turns the summed charge into an output step of vdd/40 per count (30 mV at
1.2 V). The amplifier's three-stage nested-Miller op-amp runs on dynamic switching bias: its current
paths are cut between read windows, and its bias lines hold their voltage on their own capacitance.
Each window starts with an auto-zero phase in unity gain, which empties Cf and sets col and out to
vcm plus the op-amp's offset, so nothing of the previous read or of the reset switch's charge
carries over. It does not cancel the op-amp's own offset, which reaches vout once (not multiplied
by the noise gain), nor the charge that the auto-zero switch injects when it opens. The bias window
lasts under 50 ns of each 100 ns cycle. It opens a fixed delay after clk rises and ends shortly
after clk falls, once the comparator has decided and the op-amp has brought out back to vcm in
unity gain, so the op-amp always goes off, and wakes, in the same state. A StrongARM comparator
gives a production tester one bit per read against a threshold that the tester supplies.

The op-amp and the array are drawn. The array (layout/cim_array.py) holds the sixteen cells, each
a 4.8 by 4.2 um tile drawn under the kit's ordinary rules (layout/cim_cell.py), the forty units of
Cf at the cells' pitch among dummy units, and the reset and auto-zero switches, with col routed
between them and shielded from the row lines. The column's benches simulate the extracted op-amp
and the extracted array.

```
 x[15:0] ──► row NAND2 ──xb[i]──┐                  vcm ──┐
 wl[15:0] ─► AND wen ────wl[i]──┤                        │ rst
 d ───────► write driver bl/blb─┤                  ┌─────┴─────┐  Cf = 40 Cu
                    ┌───────────┴────┐             │           ├──||──┬──────┐
                    │ 16 x cim_cell  ├────col──────┤ az        │      │      │
                    │ 6T + NOR2 + Cu │             └───────────┘      │      │
                    └────────────────┘      col ─► inn ┌────────┐     │      │
 clk ─► phases ─ rst az en xen wen cclk     vcm ─► inp │ opamp  ├─────┴─ vout ──► (0.5 pF)
 tm ──┘                                                │ + DSB  │            │
        biasgen (constant-gm) ── iref leg ────────────►│ en     │            ▼
                                                       └────────┘     strongarm ◄── vth
                                                                           └──► above
```

The tile, olivetile, is four such columns side by side on one periphery. Each column is a slice
(spice/column_slice.spice): its array, op-amp, comparator and write driver, and its own vcm and vth
nodes, each a series rppd from the shared pin into the slice's own decoupling, so that a
comparator's kick stays common mode with its own vout. The row drivers and word gates, the phase
generator and the bias core are shared, and the core feeds each slice over its own leg (bias_leg),
which sits at the core and sends its current to the slice's iref. scripts/netlists.py types the
column (spice/olivecolumn.spice) as the tile of one, with the same shared cells, so that the column
that the locked rows judge is the tile's slice.

```
            x[15:0], wl[15:0] ─► row NAND2 and word AND ──xb[i], word[i]──┬──────────┬──────────┬──────────┐
            clk, tm ─────────► phases ──── rst az en xen wen cclk ────────┤          │          │          │
                               biasgen core ─ bias_leg x4 ── iref0..3 ───►│          │          │          │
            vcm, vth ──────────────────────── rppd into each slice ──────►│          │          │          │
                                                                    ┌─────┴──┐ ┌─────┴──┐ ┌─────┴──┐ ┌─────┴──┐
            d[3:0] ────────────────────────────────────────────────►│slice 0 │ │slice 1 │ │slice 2 │ │slice 3 │
                                                                    └──┬───┬─┘ └──┬───┬─┘ └──┬───┬─┘ └──┬───┬─┘
                                                                  vout0 above0  vout1 above1  vout2 above2  vout3 above3
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the read cycle, the test
mode and its sequencer, the production test procedure, every figure with its corner and source,
the real-number model, the noise estimate and the main curves.

## Results

In the CI runs at commits 52333fe and 7d4a27d, which give the same figures, every row of `signoff run signoff/olivecolumn.toml` is met except those
listed in `signoff/pending` with their reasons; the figures, corners and sources are in the
datasheet's characteristics table. The column benches simulate the extracted netlists of the
drawn op-amp and the drawn array, with the schematics of every other block.

| row | limit | status |
|---|---|---|
| wrong reads (pattern and complement reads, counts 0 to 16, test-mode bits) | 0 | met at every corner |
| output step | 28.5 to 31.5 mV at tt | met: 29.96 mV on the extracted array; 29.98 mV with the array's schematic and its col estimate (column bench at tt, outside CI) |
| deviation from the best-fit line | 0.3 count | met at every corner and in 10 mismatch samples |
| output offset at count 0, mean and three sigma | within 18 mV | met, 30 mismatch samples |
| distance from the final value 40 ns after en | 0.25 count | met at every corner with tm low; missed in test mode, listed |
| amplify-phase phase margin (and own rows on gain margin and auto-zero) | 55 deg | met at every corner |
| average supply current at 10 MHz | 400 uA at tt | met |
| model against transistors | 0.2 count at tt | met |
| bias start-up | 12 us | met at every corner |
| sequencer bench, reset test, routing, setup and hold slack | 0, 0, 0, 0 ns, 0 ns | met |
| bias window, en high (own row) | 50 ns | met at every corner |
| output still holding the count 40 ns after en (own row) | 40 ns | met at every corner |
| supply current against the same column with the bias held on (own row) | 0.6 at tt | met |
| op-amp current between windows (stretch) | 2 uA at ff_hot | missed, listed |
| vout's excursion during the wake (own row) | 50 mV | missed at ff_hot, listed |
| count-0 shift and wake after a 1 MHz off phase (own rows) | 0.1 count, 50 mV | met at tt, ss_cold and sf_cold; missed at ff_hot (both) and fs_hot (wake), listed |
| test window: column level error and comparator offset change (own rows) | 0.14 count, 9.5 mV | met for the comparator alone; in place the change fails 9.5 mV at ff_hot |
| test-mode run of the sequencer's RTL on the transistor column (own row) | 0 wrong bits at tt | met |
| row lines' coupling into a count-0 read, all weights 0 (own row) | 0.1 count | met at every corner |
| LU.b and wide-metal spacing in the drawn op-amp, cell and array (own rows) | 0 | met |
| tile: wrong reads and test-mode bits in any column, a victim column at counts 0 and 16 (own row) | 0 | met at tt, ss_cold and ff_hot |
| tile: move of the victim's count-0 and count-16 levels when the others read 16 instead of 0 (own row) | 0.1 count | met, 0.045 count at most |
| tile: phase gaps, pair skew, auto-zero interval, edge order and bias window with four columns' loads (own rows) | as the column's | met at tt, ss_cold and ff_hot |
| tile: supply current a column, and the far column's wake (own rows) | 400 uA at tt, 5 ns | met: 295 uA, 2.0 ns |
| bias legs: current 2 ns after en and when az opens, spread of four legs, with mismatch (own rows) | 2%, 2%, 5% | az and spread met; 2 ns after en missed (10.8% at ss_cold over ten samples), listed |

Each drawn block has a sign-off of its own, of kind analog: zero DRC errors in the kit's deck, an
LVS match, extraction, and rows on that block alone. The layouts are drawn by scripts under
layout/ (``make gds``) from the kit's PCells.

| configuration | block | rows on the extracted block | picture |
|---|---|---|---|
| signoff/opamp.toml | op-amp with its switching bias | unity-gain loop at tt, ss_cold and ff_hot (doc/notes/opamp-layout-margin.rst) | doc/opamp_layout.png |
| signoff/cim_cell.toml | one cell | write and read of two cells at the five corners | doc/cim_cell_layout.png |
| signoff/cim_array.toml | the array | the step that it gives with an ideal op-amp and its row-line coupling at tt, ss_cold and ff_hot; col's wiring by what it reaches | doc/cim_array_layout.png |

In the array's extraction (CI run at commit 7a576f4, scripts/array_wiring.py) col carries 56.2 fF
of wiring: 13.92 fF to out besides the forty units, 5.52 fF to the cells' plates besides their
units, none to the row lines, and the rest to the supplies and vcm. With the kit's typical unit of 10.556 fF these imply
a step of 29.99 mV at 1.2 V; the array's own bench gives 29.995 mV at tt, and the whole column
29.96 mV with the op-amp's finite gain (doc/notes/array-layout.rst).

Planted faults are patches under tests/faults/, each applied by signoff to a copy and caught by
one row:

| fault | kind | caught by |
|---|---|---|
| strongarm_pmos_pair_swapped | circuit: the comparator's PMOS pair on the opposite inputs | comparator |
| cim_cell_unit_length_typo | circuit: the cells' unit capacitor drawn 2.9 um long, which moves the model's step | model_step |
| opamp_layout_well_tie_on_ground | layout: an n-well tie of the drawn op-amp on vss | LVS of signoff/opamp.toml |
| cim_cell_layout_access_gate_unstrapped | layout: one access gate of the cell left off the word line | LVS of signoff/cim_cell.toml |
| sequencer_thermometer_extra_row | logic: the sequencer writes one row too many for every count | sequencer_bench |
| bias_leg_clamp_gate_on_vdd | circuit: the gate of the bias leg's clamp tied to vdd instead of vp, so the clamp takes part of the leg in the window | bias_leg |

Each block's shortest bench also ran once at seven crossings of process, supply, temperature and
passives outside the five corners (``make crossings``, doc/crossings.rst). Rows not met yet, and
the parts not built yet, are listed with their reasons in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice
45, KLayout, Magic and netgen, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and the
klayout module (matplotlib too for the datasheet's plots). Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the
pending list.

On a fresh machine, the main job simulates the whole column at tt and prints its levels and errors:

    make column

Each target that simulates the column draws the op-amp, the cell and the array first.

and the tests (pytest, the layouts, then `signoff run` on every configuration in `signoff/`)
run with:

    make test

`.ci/run` installs what the tests use and calls `make test`. The other targets:

| target | what it runs |
|---|---|
| `make tile` | the tile bench at tt: four columns with a victim at counts 0 and 16, its crosstalk, the phases at the far column, the supply current a column and the wake |
| `make model` | the model bench at tt: block runs, the model in Icarus and the transistor column driven by the sequencer's RTL |
| `make model-corners` | the same at the four other corners, recorded in the datasheet |
| `make model-records` | every weight pattern, 100000 random pairs and the supply sweep on the model of the last `make model`, which runs first if there is none |
| `make sequencer` | the sequencer's Icarus bench and reset test |
| `make seqflow` | the sequencer through the stock OpenROAD flow (build/seqflow) |
| `make datasheet` | `make model`, the loop, power and noise benches at tt, and the datasheet's plots |
| `make crossings` | each block's shortest bench at seven crossings (doc/crossings.rst) |
| `make biasstart-slow` | the 200 us supply ramp (doc/notes/biasgen-startup.rst) |
| `make slowrate-sweep` | the slow-rate read after off phases of 150, 250, 450 and 950 ns at every corner (doc/notes/held-lines.rst) |
| `python3 scripts/drift_table.py` | the held lines' drift over a 1.1 us off phase at tt and ff_hot (doc/notes/held-lines.rst) |
| `make generate` | types out the parent netlists and the generated benches again |

In the last CI run, at commit 7d4a27d, on a clean clone with an empty HOME on an 8-core machine,
`.ci/run` took 32 min 36 s and 220.5 CPU minutes (user and system time of the whole run under
`/usr/bin/time`), over the 170 CPU minutes that leave a fifth of spread under the 200 that a
2-core machine can give within CI's two hours. Its netlists and decks are those of commit 52333fe,
whose run took 166.4 CPU minutes and 25 min 19 s, and of commit 19f4017, whose run took
180.8 CPU minutes and 26 min 48 s; in this run every bench took about a third longer than at
52333fe. The budget is not held with the spread that the same decks show, which stays listed
(ci_bench_table). Each bench's share in the last run, as the summed times of its run folders
(`python3 scripts/ci_time.py build/signoff`, which gives about the CPU time of each run, since
each ngspice run is one thread; the model bench runs two or three at once, so its CPU time is
higher than its folders' time):

| configuration and bench | runs | minutes |
|---|---|---|
| olivecolumn column | 15 | 82.6 |
| olivecolumn tile | 3 | 24.2 |
| olivecolumn offset | 30 | 21.2 |
| olivecolumn model | 1 | 14.0 |
| olivecolumn slowrate | 5 | 13.3 |
| olivecolumn settle | 5 | 12.6 |
| olivecolumn phases | 5 | 9.4 |
| olivecolumn coupling | 5 | 8.8 |
| olivecolumn power | 1 | 8.4 |
| olivecolumn legs | 20 | 7.3 |
| olivecolumn strongarm_offset | 30 | 4.8 |
| olivecolumn biasstart and biasstart_1us | 10 | 3.9 |
| olivecolumn seqflow | 1 | 3.5 |
| olivecolumn offcur | 1 | 1.7 |
| olivecolumn loop | 5 | 1.0 |
| faults of every configuration | 6 | 1.8 |
| opamp opamp_loop | 3 | 0.8 |
| cim_cell cell | 5 | 0.6 |
| cim_array cim_array | 3 | 0.5 |
| the rest (strongarm, layout rules, model_step, seqbench, array_wiring) | 25 | 0.8 |
| all | 179 | 221.0 |

The column bench reads its written pattern in two reads, the pattern and its complement as row
inputs, and runs at reltol 5e-4 with 50 fF on its inputs; the offset bench reads after one warm-up
cycle (doc/notes/ci-time.rst). The table sums to more than the 140 minutes that the plan gives each
piece of work's table, and the whole run is over its 170 CPU minutes; both stay listed
(ci_bench_table).

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file; cim_array.spice, reset_switch.spice, autozero_switch.spice, column_slice.spice, olivecolumn.spice (the tile of one) and olivetile.spice (the tile of four) are typed out by scripts/netlists.py |
| tb/ | ngspice benches and the Icarus benches of the sequencer and the model; column, offset, settle, power, offcur, slowrate, drift, coupling, phases, tile, the sweep's decks in tb/sweep/ and the model bench's two column halves are typed out by scripts/benches.py, with the phase generator's figures from scripts/phase_figures.py; tb/legs.sp is the bias legs' bench; tb/model/ holds the model bench's decks. The three supply-ramp benches share tb/biasstart.sp, whose parameter ramp is 10 us unless a row sets it with `at = {ramp = ...}`, since a `[[bench]]` entry takes no parameters |
| rtl/ | sequencer.sv, the synthesisable test sequencer |
| model/ | the real-number model: olivecolumn.sv and its synthesisable weight latches, olivecolumn_cells.sv |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| scripts/ | netlist and bench generators, the column bench's figures (column_post.py), the model bench (model_bench.py), the sequencer's bench and flow scripts, the layout rule check (layout_rules.py), col's wiring in the extracted array (array_wiring.py), each bench's time in a sign-off run (ci_time.py) and the datasheet's plots |
| layout/ | opamp.py, cim_cell.py and cim_array.py, the drawn blocks from the kit's PCells |
| signoff/ | the sign-off configurations (the column, kind models, and the drawn op-amp, cell and array, kind analog), the locked limits and the pending list; signoff/long/ holds the configurations run outside CI |
| tests/ | pytest tests of the scripts, and planted faults under tests/faults/ |
| doc/ | the datasheet and its plots, the design review table, the crossing record, the layout pictures and one note for each design failure met |
