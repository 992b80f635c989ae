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
by the noise gain), nor the charge that the auto-zero switch injects when it opens. At the end of
each window the op-amp stays on until it has brought out back to vcm, so it always goes off, and
wakes, in the same working state. A StrongARM comparator gives a production tester one bit per read
against a threshold that the tester supplies.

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

## Pins

| pin | kind | use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 10 MHz read clock, 50% duty; high is the read window |
| x0 to x15 | in | row inputs, stable from 2 ns before clk rises until 5 ns after it falls |
| wl0 to wl15 | in | word lines; a pulse writes only inside the internal write window, which opens once the plates are down after the decision hold and closes when clk rises |
| d | in | write data, stable through the word-line pulse |
| tm | in | test mode, sampled on clk's rising edge |
| vcm | analog in | reset and virtual-ground reference, 0.75 vdd, source impedance up to 1 kOhm |
| vth | analog in | tester threshold, decoupled on chip |
| vout | analog out | output, valid from 40 ns after clk rises until clk falls, load up to 0.5 pF |
| above | out | 1 when vout was above vth at the last test-mode decision |

## Read cycle

The phase generator launches each edge from the one before it. Times are from the phases bench at
tt on the schematic (``signoff sim signoff/olivecolumn.toml phases --corner tt --schematic``).

| event | tt |
|---|---|
| clk rises; the write window closes, then rst opens | 0 ns |
| en rises; the op-amp wakes in unity gain through az | about 1 ns |
| az opens 8 ns after en (rppd and cap_cmim delay, 6.4 to 10.3 ns over the corners); xen rises and the plates step | 9 to 10 ns |
| vout is valid, 40 ns after en | 41 ns |
| clk falls; cclk rises in test mode | 50 ns |
| xen falls at the end of the decision hold, 7.1 ns after cclk (5.6 ns at ff_hot); the op-amp takes the charge back and out returns to vcm; the write window opens | 57 ns |
| az closes after the return delay | about 64 ns |
| en falls after the unity-gain settling, then rst closes | about 68 ns |

The bias is thus on for about 67 ns of each 100 ns cycle at tt (63 ns at ff_hot, 71 ns at
ss_cold), not the 50% duty at which the specification states the supply current; the supply row is
met at this longer duty. A plate drops when its row input falls or when the hold ends, whichever
comes first, so row inputs must be held until 5 ns after clk falls, which keeps vout still for at
least 4 ns after cclk rises.

## Results

The schematic figures are from ``signoff sim signoff/olivecolumn.toml BENCH --corner tt
--schematic``, with junction areas and estimated wire loads. The extracted figures are from the
same benches with the drawn op-amp's extracted netlist in place of its schematic (every other block
is still its schematic), in ``signoff run signoff/olivecolumn.toml``; the worst corner of the five
is given where a row holds at every corner.

| figure | schematic, tt | extracted, tt | extracted, worst corner | limit | bench |
|---|---|---|---|---|---|
| wrong reads (pattern readback, mixed reads, counts 0 to 16, test-mode bits) | 0 | 0 | 0 (see pending) | 0 | column |
| output step | 29.98 mV | 29.98 mV | | 28.5 to 31.5 mV at tt | column |
| deviation from the best-fit line | 0.013 count | 0.012 count | 0.019 count, ff_hot | 0.3 count | column |
| the same, worst of 10 mismatch samples | | 0.020 count | | 0.3 count | column |
| output offset at count 0, 30 mismatch samples, mean and 3 sigma | -10.7 to 5.8 mV | -8.8 to 7.9 mV | | within 18 mV | offset |
| distance from the final value 40 ns after en | 0.004 count | 0.004 count | 0.066 count, ss_cold | 0.25 count | settle |
| change of the count-0 output after a count-16 read | 0.0001 count | 0.004 count | 0.027 count, ss_cold | 0.1 count | settle |
| vout's excursion during the wake, after a count-16 read | 15.4 mV | 31.7 mV | 75.6 mV, ff_hot (missed) | 50 mV | settle |
| wake, en to the op-amp's supply within 10% | 0.26 ns | 0.27 ns | 1.94 ns, ff_hot | 5 ns | settle |
| loop phase margin, amplify | 81.4 deg | 80.5 deg | 79.4 deg, fs_hot | 55 deg | loop |
| loop gain margin, amplify | 10.4 dB | 11.1 dB | 9.6 dB, ff_hot | 6 dB | loop |
| loop phase margin, unity-gain auto-zero | 71.5 deg | 70.1 deg | 67.2 deg, fs_hot | 45 deg | loop |
| loop gain margin, unity-gain auto-zero | 8.7 dB | 9.2 dB | 7.2 dB, ff_hot | 6 dB | loop |
| average supply current at 10 MHz | 376 uA | 376 uA | | 400 uA at tt | power |
| op-amp current between windows (stretch) | 4.0 uA at ff_hot | | 4.6 uA, ff_hot (missed) | 2 uA at ff_hot | offcur |
| bias start-up on a 10 us supply ramp | 7.80 us | | 8.20 us, fs_hot | 12 us | biasstart |
| smallest gap between dependent phase edges | 1.12 ns | | 0.84 ns, ff_hot | 0.5 ns | phases |
| auto-zero interval | 7.99 ns | | 6.42 to 10.30 ns | 6 to 11 ns | phases |
| time left to the comparator before vout moves | 7.08 ns | | 5.62 ns, ff_hot | 4 ns | phases |
| comparator wrong decisions at 5 mV, 0.35 to 0.8 vdd | 0 | | 0 | 0 | strongarm |
| comparator resolve time at 5 mV | 1.01 ns | | 1.43 ns, ss_cold | 4 ns | strongarm |
| LU.b and wide-metal spacing violations in the drawn op-amp | | 0 and 0 | | 0 | layout_rules |

The drawn op-amp passes its own sign-off, ``signoff run signoff/opamp.toml`` (kind analog): zero
DRC errors, an LVS match, and its unity-gain loop at tt, ss_cold and ff_hot on the extracted netlist
(70.1, 69.4 and 70.9 deg, 9.2, 11.7 and 7.2 dB; doc/notes/opamp-layout-margin.rst). The layout is
drawn by layout/opamp.py (``make gds``) from the kit's PCells; doc/opamp_layout.png shows it.

Each block's shortest bench also ran once at seven crossings of process, supply, temperature and
passives outside the five corners (``make crossings``, doc/crossings.rst). Rows not met yet, and
the parts not built yet, are listed with their reasons in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice
45, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with numpy, pytest and
the klayout module. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the
pending list.

On a fresh machine, the main job simulates the whole column at tt and prints its levels and errors:

    make column

and the tests (pytest, the op-amp's layout, then `signoff run` on every configuration in `signoff/`)
run with:

    make test

`.ci/run` installs what the tests use and calls `make test`. Runs too long for CI are make targets
whose results are recorded: `make crossings` (doc/crossings.rst) and `make biasstart-slow` (the
200 us supply ramp, doc/notes/biasgen-startup.rst).

In the last CI run, on a clean clone with an empty HOME on an 8-core machine, `.ci/run` took
28 min 48 s (220 CPU minutes), within the 30 minutes that CI aims at but close to them (an earlier
run took 30 min 50 s); the column bench at tt, with the extracted op-amp, took 11 min 27 s of one
core. The column bench is most of the
time: 15 runs (five corners and ten mismatch samples) with reltol at 1e-4, which nearly doubles
its run time against ngspice's default and gave the same figures in a run at tt.

## Layout of the project

| folder | contents |
|---|---|
| spice/ | one block a file; chargeamp.spice and olivecolumn.spice are typed out by scripts/netlists.py |
| tb/ | ngspice benches; column, offset, settle, power and offcur are typed out by scripts/benches.py |
| scripts/ | netlist and bench generators, the column bench's figures (column_post.py) and the layout rule check (layout_rules.py) |
| layout/ | opamp.py, the op-amp's layout drawn from the kit's PCells |
| signoff/ | the sign-off configurations (the column, kind models, and the drawn op-amp, kind analog), the locked limits and the pending list; signoff/long/ holds the configurations run outside CI |
| tests/ | pytest tests of the scripts, and planted faults under tests/faults/ |
| doc/ | the design review table, the crossing record, the layout picture and one note for each design failure met |
