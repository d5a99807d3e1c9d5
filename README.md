# afcml_synth

An open current-mode (single-ended ECL) cell library for IHP SG13G2, generated from hand-written
CDL: `CDL -> plan (Python) -> layout (KLayout Ruby on the kit's SG13_dev PCells) -> kit DRC/LVS ->
klayout-pex extraction -> ngspice at two corners -> sign-off records`.

## Set-up and use (a fresh machine of this kind)

```
make          # builds and verifies every cell, ends with the table of cells x gates and the unmet list
make test     # the test command (CI runs it): the whole flow, then pytest, then the unmet list
```

`make unmet` prints the unmet list again from the records in `build/` (see [The unmet list](#the-unmet-list)).

`make` creates `.venv` (requirements.txt) and `build/venv-pex` (klayout-pex on Python 3.12, pinned in
`mk/pex_requirements.txt`) itself;
the EDA tools and the kit come from the machine (`PDK_ROOT=/opt/pdk`, kit `ihp-sg13g2`).
Everything generated goes under `build/` (git-ignored). ngspice runs with `OMP_WAIT_POLICY=passive`
and one OpenMP thread (`afcml/sim.py`, `mk/tools.mk`): the kit's OSDI models (psp103, r3_cmc) are
evaluated in an OpenMP loop whose idle threads otherwise spin; measured on afcml_or2d_1 at typ,
56 s of CPU against 4.2 s, same iterations and results. The flow is deterministic on a host, so the
committed Liberty files are compared byte for byte: kpex numbered internal nets and devices
differently from run to run on one GDS, and a reordered netlist moved pA sleep currents in their
4th digit, so `afcml/pex.py` writes each extracted netlist in a canonical form (nets named by colour
refinement of the circuit graph, pins, devices and capacitors sorted); every Python of the flow runs
with `PYTHONHASHSEED=0`. `make help` lists the stage targets
(`rules cells drc lvs pex sim records`). The kit DRC runs once over a sheet of every cell between
its taps, 2 x LU_a apart (`afcml/sheet.py`; the kit's run starts up in about 40 s, which 26 runs
paid each), and each marker is given to the cell it lies on (`build/reports/drc/CELL.json`).

## The unmet list

What the specification asks for and the build does not yet show is in one list, and nowhere else.
`tech/spec.yaml` holds it as data: one row per item (every ring cell at its two tails, the
bias cell, the sleep drivers, taps, CML-to-CMOS; each acceptance sentence of use cases 1-5; the four
planted faults; each clause and damage kind of "CI must run this check"; the views and datasheet
columns; the demonstrator and its full-density DRC target; the next release; README and shared/
items; the project's own working rules). Each row names the check that shows it met (`afcml/unmet.py`,
`CHECKS`): a check reads the records the flow wrote (`build/reports/*.json`,
`build/power/power.json`, `build/sleep/*.json`, `build/datasheet/figures.json`, pytest's report
`build/reports/pytest.xml`, the committed tree). A record that is missing, failed or past its limit
makes its row unmet; a row with check `none` (nothing shows it yet: its `why` says what is known)
is unmet by definition.

`make` and `make test` (so `.ci/run`) end by printing the list, headed with its row count:

```
==== The unmet list: N of M rows of tech/spec.yaml not met (README: 'The unmet list') ====
uc3.e_on  [spec uc3] E_ON against equation (9)
    - E_ON 16 x afcml_bufd_1 / afcml_sleep_1, slow: +5.9 % > 5 % (...)
```

Each entry is the row's id, where it is asked (`spec ucN`: the specification's use case N; `project`: the working rules), what it asks, and under it each problem with
its figure and limit. `.ci/run` records its start and core count in `build/reports/ci_run.json`
for the rows `ci.rebuild` (every cell drawn in this run) and `ci.minutes` (the 60-minute limit):
after a plain `make` those two are in the list. Every row's verdict (met rows with their figure) is in `build/reports/unmet.json`.
CI passes with rows in the list (a library cell failing a gate of the table still fails it); the
list is empty only when every row of the table is met, and `make release` (a tarball of the views,
`build/release/afcml-VERSION.tar.gz`) refuses, printing the list, while it holds a row. Nothing
else may hide an unmet figure: no `|| true` whose record nobody reads, no skip, skipif or xfail (a
test that cannot run fails, `tests/cases/need.py`, and a session with a skipped or xfailed test
fails, `tests/cases/noskip.py`). A table row that names an unknown check or argument, a test that
does not exist, or malformed YAML stops `afcml.unmet` with the file and line.

Extraction is klayout-pex, not the Magic 8.3 the specification names: Magic 8.3 with the kit's tech leaves
npn13G2's emitter floating and swaps le/we (IHP-Open-PDK issue 994), so the row `uc1.magic` stays in
the list, and the swing and truth-table rows read the klayout-pex netlists.

## Layout of the repository

| path | what |
|---|---|
| `kit/rules.py`, `kit/rule_keys.txt` | the one rule table, generated from the kit's `sg13g2_tech_default.json` (and two npn spacings the kit states only in `sg13g2_maximal.drc`) into `build/kit/rules.json` |
| `tech/template.yaml` | the cell template: height, grids, rails, Metal3 bias/sleep tracks, wells, tap policy |
| `tech/supply.yaml` | VDD, swing, reference, tail currents, corners, headroom budget per series level |
| `tech/spec.yaml`, `afcml/unmet.py` | the specification as data and the unmet list (`make unmet`, `make release`) |
| `cells/<cell>/` | the hand-written CDL and `cell.yaml` (kind, tap policy, pins) |
| `afcml/` | CDL reader, planner/router, tap sandwich, kit DRC/LVS/PEX wrappers, ngspice bench, records |
| `klayout/` | Ruby macros: PCell probe, cell drawing, row abutment, PNG render |
| `views/` | generated, committed views: `afcml.v` (Verilog models with sleep behaviour), `afcml_typ.lib` and `afcml_slow.lib` (Liberty, NLDM from ngspice on the extracted netlists); `make` checks that each equals, byte for byte, the file written from its own characterisation and never rewrites them (`make libs` does; `make views` the Verilog) |
| `reports/` | short snapshots of the last full run: `table.txt` (cells x gates), `headroom.md` |
| `tests/cases/` | pytest: CDL/plan errors, sim checks, and a mutation test for every checker |

## Cells (this stage)

Library (every gate: kit DRC, kit LVS against the hand-written CDL, template QA, LEF, originality,
klayout-pex extraction, ngspice on the extracted netlist at the typical and slow corners):
`afcml_tap` (ptap1 + ntap1), `afcml_bias` (replica bias: VBP, VBN, VREF) and, each at a unit (`_1`)
and a 4x (`_4`) tail current:

- one output (the cells synthesis maps onto; named as the kit names its cells): `afcml_buf`,
  `afcml_inv`, `afcml_and2`, `afcml_nand2`, `afcml_or2`, `afcml_nor2`, `afcml_xor2`, `afcml_xnor2`.
  Each is its two-output twin with one output removed: the collectors that drove the other output
  go straight to VDD and its load is gone (no Miller load on those bases). Each one's datasheet page
  sets it beside its twin: area, and the slowest bench arc into the output of the same function.
  Measured so far: the same area or less, except afcml_or2_4 (+7 %: its ties pack worse); the same
  speed or faster, except afcml_nand2 (about 2 ps slower into Y than the twin into YB);
- two outputs, Y and its complement YB (for hand instantiation; the Liberty marks them `dont_use`,
  since ABC cannot map a cell with two outputs): `afcml_bufd` (buffer/inverter), `afcml_or2d`,
  `afcml_or3` (OR/NOR), `afcml_and2d`, `afcml_and3` (AND/NAND), `afcml_xor2d` (XOR/XNOR),
  `afcml_mux2` and `afcml_fa` (full adder, sum and carry).

Tie cells `afcml_tiehi` (Y = VDD: a gate's load with no current; carries its own taps) and
`afcml_tielo` (Y = VDD - dV: a gate's load on a unit tail, so the level tracks a gate's low output
over corners), each through the same gates; their bench (`afcml/sim.py`, kind `tie`) has the tie
driving four buffer inputs: its level within the swing tolerance, the buffers reading it, its
supply current.

Sequential (same gates; bench `afcml/seqsim.py`: static phases, both outputs, clock-to-Q, and the
divide-by-2's maximum toggle rate swept in one ngspice run): `afcml_latch` (D-latch, transparent at
CK = 1), `afcml_dff` (master-slave, rising edge), `afcml_div2` (divide-by-2), at `_1` and `_4`; each
has an output stage behind its storage core (the clock edges disturbed a bare single-ended core's
held output by more than the transient swing tolerance).

Sleep drivers `afcml_sleep_1` / `afcml_sleep_4` (layout gates; bench `afcml/sleepsim.py`, run by the
tests): asleep they hold a block's VBP at VDD and VBN at VSS, SLEEPD stages the wake-up (loads first,
then a slow VBN ramp). An abrupt wake does not come back (the bias cell locks with VREF near 1 V)
and drives the block's HBTs above the kit's 1.6 V Vce limit (ngspice warns up to 2.2 V at slow): use
the staged one, which has no SOA warning at either corner (a staged-mode warning fails the bench). Figures: `reports/sleep.md`. Package model `tech/package.yaml`. The driver's
VBP/VBN tracks are the block's: do not abut it to the bias cell (route VBP_I/VBN_I).

Supply 3.3 V, swing dV = 0.35 V (VREF = VDD - dV/2), tail 0.25 mA (`_1`) or 1 mA (`_4`, npn13G2
Nx=4 in the 4x trees); the headroom budget per series level is stated in `tech/supply.yaml` and
measured per cell and corner into `build/reports/headroom.md` (a snapshot: `reports/headroom.md`).

Cells are 11.34 um tall (three kit rows, own site `EclSite3`). Tapless cells are verified between
two tap cells, as a row places them; cells wider than the latch-up reach carry their own ties.
Every cell also sits in the abutment array (rows N/FS/N, mirrored in x). The table `make` prints
is generated from `build/reports/<cell>.json`.

Views. Verilog: one model per cell from `cell.yaml`, in two views as the field writes them. Without
`USE_POWER_PINS` a model has its logic ports only and is purely functional (what a synthesised
netlist, which never connects pg_pins, simulates and is proven against); with `USE_POWER_PINS` it
also has the bias pins the cell has, which carry "awake" (VBP = 0, VBN = 1, VREF = 1, as the bias
cell's model drives them); in sleep (VBP = 1, VBN = 0) outputs are z. The tie cells are constants.
`make` runs iverilog (with `USE_POWER_PINS`) over every input vector of every logic cell and compares
with the ngspice truth table of the extracted netlist at both corners (a tie cell: with its level). Liberty: delays where input and output cross VREF (given as
per cent of VDD), transitions 20-80 % of the swing, input slews 10/40/120 ps x loads 2/10/40 fF, every
setting of the other inputs that sensitises an arc simulated and the slowest one's table written
(a comment names it: afcml_fa_1 B->COB rise at 40 ps and 10 fF, typ, is 60.8 ps with A=1 CI=0, 27.5 ps in the other
setting), input capacitance from the charge over the swing, `cell_leakage_power` = the static (tail)
power; `make` re-simulates one arc per cell off the grid (25 ps, 20 fF), in the setting its table
came from, against the interpolated table (10 %). How a block flow reads the Liberty files (supplies
and bias pins as pg_pins, limits, operating conditions, power, the clock's pulse widths, synthesis):
[The Liberty in a block flow](#the-liberty-in-a-block-flow-make-libuse).

## Datasheet

`make datasheet` (part of `make`) writes `build/datasheet/`: an index and one page per cell family
with, per cell and corner, area (LEF SIZE), swing (worst eye), supply current, delays per arc and
worst (bench), max Vce and headroom, the divider's toggle rate, the sleep current when
`build/sleep/leak.json` exists ("not measured" otherwise), a layout image (8 px/um), and, where the kit
has a cell of the same function (`tech/kit_equiv.yaml`), its area, delay and power from the kit's
LEF and Liberty at a stated slew, load and frequency beside ours. Missing or contradicting records
stop it with the file named. `make datasheet-docs` refreshes the committed snapshot `docs/datasheet/`.

## Routed block (`make block`, part of `make`)

`flow/afcml_block.v` is a hand-written demonstrator that uses every row cell once: a divider
chain (div2_4 -> div2_1 -> dff_4 as a toggle: f/2, f/4, f/8), a 2-bit adder of latched and
buffered operands with a carry-lookahead replica of its carry (CHK = 0 in a working block), parity
and selection into a registered output, and a 2-bit magnitude comparator of the same operands (GT,
NE, GE) built of the one-output cells, its cascade inputs tied by afcml_tiehi / afcml_tielo; the
bias cell feeds `afcml_sleep_4`, which drives the block's VBP/VBN. OpenROAD-flow-scripts
(ihp-sg13g2 platform, `flow/config.mk`: ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS, no
synthesis) places and routes it on EclSite3 rows: the bias cell alone in the top row, power
channels at both core ends (`flow/place.tcl`). Taps are a flow step, not part of the netlist: the
placer keeps room beside every tapless cell (cell.yaml `tapless: true`; `flow/pads.tcl`), and after
detailed placement `flow/taps.tcl` puts an afcml_tap against each side of each one and fixes the
group (the longest tapless run between two taps comes from LU_a / LU_b of the rule table and the
tap's plan, `afcml/block.py tap_rule`; a wider tapless master is refused); `OpenROAD tapcell` was
not used: its fixed pitch per row leaves gaps narrower than most of the library's cells. The report
measures every tapless instance's farthest site from a tie on the routed DEF (row
`ring.placeable`). Before sign-off one NWell band per row is added on the template's well heights
(`afcml.block wellfill`, `flow/wellfill.rb`): where the gaps between cells of two facing rows were
offset, the merged NWell narrowed to a corner and the kit's derived buried layer split into two
pieces closer than NBL.b (2 errors); every NWell of the block is at VDD; VBN, VBP, VREF are special POWER nets laid as Metal3 stripes on the
cells' own tracks and joined on Metal4 in the channels, VBP/VBN over the block rows only
(`flow/pdn.tcl`); the cells' LEF writes the pins on those nets USE POWER (cell.yaml `use: bias`)
and the bias voltages routed as ordinary nets, the bias cell's VBP/VBN into the sleep driver's
VBP_I/VBN_I, USE SIGNAL (`use: bias_signal`), so OpenROAD's global connections and pdngen take
them as read; SLEEP is an ordinary signal (the logic cells' SLEEP track is a pass-through).
Nothing is resized, buffered or clock-tree-synthesised (dont_touch). The merged GDS goes through
the kit DRC (`--no_density`) and the kit LVS (flat; the NWells are one net by their VNW labels;
ports checked by label) against a CDL made by `afcml/vlog2cdl.py` from the same Verilog, the taps
the flow added (`--final`: the final netlist must keep every hand-written instance, cell and net,
and add taps only) and the cells' hand-written CDL. `build/reports/block.json` holds cells, size, route violations,
check_power_grid per supply, the DRC count and the LVS verdict; `flow/rules.json` pins them.
The router reads routing abstracts of the cells' LEF (`afcml/block.py abstract`); logic and
sequential cells link through `views/afcml_typ.lib`, the bias cell, sleep driver and taps through a
pins-only Liberty written under `build/` (they have no timing arcs). Picture: `reports/block.png`.

### Liberty of the sequential cells, sleep leakage

`afcml/seqchar.py` (target `build/lib/<cell>_<corner>.json`, fragment `mk/seqlib.mk`) characterises
the latch, flip-flop and divider on their extracted netlists in one ngspice process per cell and
corner: clock-to-Q/QB NLDM tables over clock transition x load (the latch also D-to-Q while
transparent), input capacitance, static power, and setup / hold tables of both data edges over data
x clock transition (10 / 120 ps). Setup and hold are found by bisection, all searches of a cell side
by side in one transient (the deck moves every data edge with `alter`); the criterion, stated in the
code and in the Liberty header: the output crosses VREF once towards the captured value with at most
10 % pushout over the delay at the largest offset (the latch's hold: the held output stays on its
side of VREF); 1 ps resolution. The minimum clock pulse widths (record key `pulse`: the shortest
high phase, and for the flip-flop and divider the shortest low one, at clock transitions 10 / 120
ps; a pulse narrower than its ramp is drawn as a triangle) are bisected the same way in a third
circuit of the same process (`PULSE_CRITERION`: Q crosses VREF once the expected way, within 1.1 x
its delay at a 260 ps pulse, and ends dV/4 beyond VREF; 1 ps); `seqchar.pulse_check` re-simulates
given widths. The Liberty files carry `ff` / `latch` groups (div2: `next_state :
"IQN"`), and for every cell a `leakage_power` per power mode (`mode_definition afcml_sleep`): awake
(the static power) and asleep (the bias pins as a sleep driver holds them, VBP = VDD, VBN = VSS)
from `afcml.sleepsim leak` (`SLEEP_LEAK`: the run on the extracted netlists,
`build/sleep/leak.json`). `make` re-simulates clock-to-Q and a setup value per sequential cell off
the grid.

### The Liberty in a block flow (`make libuse`)

What OpenSTA, OpenROAD and yosys need of the files, written by `afcml.liberty write` and checked by
`afcml/libuse.py` (records `build/reports/libuse_*.json`, rows `uc4.liberty_synth` and
`uc4.synth_logic` of the unmet list):

- Supplies: VDD (`primary_power`), VSS (`primary_ground`) and the bias tracks are `pg_pin`s with a
  `voltage_map` (the bias voltages are afcml_bias's operating point at the corner): VBP and VREF
  `internal_power`, VBN `internal_ground` (a sleep driver switches VBP to VDD and VBN to VSS as a
  header / footer switch does an internal rail). No timing arc and no `when` names a bias pin; the
  LEF writes the same pins USE POWER.
- Limits: every output's `max_capacitance` is the largest characterised load (40 fF), every
  input's `max_transition` the largest characterised transition (120 ps); past them a timer
  would extrapolate the tables.
- `operating_conditions` per corner (process 1, VDD, the corner's temperature), the default.
- Power: current-mode cells draw their tail current whatever their outputs do, so the cell's power
  is `cell_leakage_power`; each output carries `internal_power` of -0.5 C VDD^2 per transition,
  which cancels the switching power a timer adds. `make` checks it in ngspice: afcml_bufd_1
  toggling at 1 GHz on 40 fF draws its static power (`liberty verify --power-cell`, within 2 %),
  and OpenSTA's `report_power` of the block's netlist equals the sum of its cells' static power
  from the characterisation (within 1 %).
- Sleep: `mode_definition (afcml_sleep)` with `leakage_power` per mode, the awake group last
  (OpenSTA 3.1 ignores `mode` and takes the last group).
- Clock pins of the latch, flip-flop and divider: `min_pulse_width` tables over the clock
  transition (rise_constraint: the shortest high pulse, fall_constraint: the shortest low pulse;
  the latch has only the high one) measured by bisection in `afcml/seqchar.py`, and `min_period`
  (flip-flop and divider): twice the longer pulse (a 50 % duty clock) at the worse clock
  transition, for the divider not above its measured toggle rate either. OpenSTA checks pulse
  widths only on clock pins with timing checks (not on the divider, which has no data pin: its
  `min_period` carries them), and `min_period` on all. `make` re-simulates afcml_dff_1's written
  widths 10 % wider (every capture passes) and 20 % narrower (one fails) (`--pulse-cell`).
- Synthesis: the one-output cells and the tie cells are what yosys maps onto; the two-output cells
  carry `dont_use` (abc cannot map a cell with two outputs; with them offered, abc crashed). On the
  designs of `tests/cases/synth` (`counter4.v`, an 8-bit ripple adder `adder8.v`, a 16-bit parity
  tree `parity16.v`) the plain `synth; dfflibmap -liberty; abc -liberty` runs unchanged and maps
  onto afcml cells only, and each mapped netlist is proven equivalent to its RTL on the functional
  models of `views/afcml.v` (yosys `equiv_make` / `equiv_simple` / `equiv_induct`, after
  `clk2fflogic` on both sides so a flop on the wrong edge is caught too); a design with constants
  takes `hilomap -hicell afcml_tiehi Y -locell afcml_tielo Y` (an ECL 0 is VDD - dV: no rail stands
  for it). `make libuse` writes `build/reports/libuse_synth.json` (cells, area, verdict per design;
  row `uc4.synth_logic`); the tests plant a wrong cell function and see the proof fail.

## Power model and sleep benches on extracted netlists (`make power`, part of `records`)

`mk/power.mk`. The sleep drivers are extracted with the other cells (`make pex`). `make sleep`:
`afcml.sleepsim leak` (every logic and sequential cell and afcml_sleep_1, `--netlist-dir build/pex`) and `wake`
(16 x afcml_bufd_4 behind afcml_sleep_4; the afcml_bufd_1 block is not in the flow) on the extracted
netlists at typ and slow -> `build/sleep/{leak,wake}.json` and `reports/sleep.md`.
`make power`: seed 000's equations 4-13 on our cells -> `build/power/power.json`,
`reports/power.md`, `reports/power_{cells,gating,crossover}.png`:
`afcml.gating` (one schedule period, alpha = 0.6, of a gated block: energies of every source, the
charge model of every moving net from the extracted C and the model's terminal capacitances, the
short-circuit current), `afcml.cmospower` (the kit's sg13g2_stdcell cells of our functions, and a
full adder of kit cells in the deck, power against frequency), `afcml.power` (the identities,
checked within 5 %, tech/power.yaml) and `afcml.powerreport`. The paper's 130 nm figures are drawn
beside ours, never used as pass marks.
