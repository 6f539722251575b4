# medtrimfilter

medtrimfilter is a hard analog macro for IHP SG13G2: a current-mode second-order band-pass filter at
50 kHz with a Q of 2 and unity passband gain, trimmed in production, for the bioimpedance channel of a
body-worn monitor. Two second-generation current-controlled conveyors (CCCII, a mixed translinear loop
with complementary mirrors to Z) form a gm-C two-integrator loop on cap_cmim. Conveyor B's Z output is copied
twice into the band-pass node, so its Z ratio is 2. A cascoded bias distributor, a 6-bit Rx trim DAC, a 6-bit
sign-and-magnitude offset DAC and a 4-bit gain-trim mirror complete it. It runs from 3.0 to 3.6 V and -20 to
70 C on sg13_hv MOS, cap_cmim, rppd and rhigh.

Each trim code steers one figure through one dominant device: the Rx code sets the loop bias of both
conveyors (f0), the gain code sets the ratio of the output copy of conveyor A's X current, and the offset
code adds a DC current at the output.

```
 iin ──┬────────────── N ──────────────┬── C1 36.6 pF ── vss
       │                               │
       │        ┌────────┐  X          │  2 Z ┌────────┐
       │  vagq ─┤Y  A   X├─────────────┤  ┌───┤Z  B   Y├── M ── 20k ── C2 18.3 pF ── vss
       │        │      Z ├── M         └──┘   │      X ├── vag
       │        └───┬────┘                    └────────┘
       │      mp,mn │
       │      ┌─────┴──────┐        ┌─────────┐
       │      │gain_mirror ├─┬──────┤ ofs_dac │
       │      └────────────┘ │      └─────────┘
 bias_dist + rx_dac ──> Ib to A and B, vag, vagq, DAC references     iout ──> next stage
```

## Results

The core (conveyors A and B, B's second Z copy and the gain mirror) is drawn in `layout/core.tcl` and signed
off on its own by `signoff/core.toml`: KLayout DRC clean, LVS matched, C-only extraction, the project's LU.b
and wide-metal checks at zero, Rx of A within 0.42% of Rx of B at every corner, and the gain copy and the
second Z copy within 0.013 um of the centroids of the mirrors that they copy. It measures 202.0 by 71.8 um
(14,499 um², 2.82 to 1), and that configuration ends in SIGNOFF PASS with nothing pending (signoff run of
commit 67a75e6, 2026-12-25).

The filter's table comes from `signoff run signoff/medtrimfilter.toml` on commit 7cf8618 (2026-12-25), which
ended in SIGNOFF PASS with every row met, the stretch rows printed and both planted faults caught. Its
whole-filter benches (trim, function, thd, noise, supply, stability, source, startup, operating, model)
simulate the core as Magic extracts it from the layout, with its parallel fingers merged into devices with m
(`make extracted`, `layout/merge.py`), and the bias distributor, both DACs, C1, C2 and the lead resistor
from their schematics. The block benches (cccii, gain_mirror, rx_dac, ofs_dac, bias_dist, vag_step)
simulate schematics. A deck of a whole-filter bench names the source of its core in its second line
(`* core from cells.spice: core, extracted by the project`). The model (`model/`, `doc/model.rst`) takes
its terms from block runs at the same corner and is compared with one whole-filter AC of the extracted core.

| Row | Limit | Range over the corners | Worst at |
|---|---|---|---|
| f0 after trim | 48.5 to 51.5 kHz | 49.76 to 50.02 kHz | fast_cold |
| Q | 1.7 to 2.3 | 1.84 to 2.17 | fast_hot |
| passband gain after trim | -0.5 to 0.5 dB | -0.087 to +0.099 dB | slow_cold |
| output offset after trim, 30 samples | 3 nA at most | 1.00 nA | tt sample 8 |
| output offset before trim (reported) | none | mean -2.25 nA, sigma 9.99 nA, 21.1 nA at most | tt, 30 samples |
| f0, Q and gain after trim, 30 samples | as above | 49.66 to 50.38 kHz, 1.96 to 2.03, -0.107 to +0.109 dB | tt |
| THD, 0.5 uA peak at 50 kHz | -40 dB at most | -49.1 dB | tt |
| THD at the codes found at each corner (thd_corners) | -40 dB at most | -53.8 to -40.02 dB | fast_cold |
| output noise, 1 Hz to 200 kHz (holds the 1 to 200 kHz band) | 2 nA rms at most | 0.66 to 1.15 nA | slow_hot |
| supply current | 40 uA at most | 6.81 uA | tt |
| selectivity (function_tt, function) | 15 dB at least | 18.98 to 20.40 dB | slow_cold |
| ringing decay after a step | 20 dB at least | 59.7 to 67.9 dB | fast_hot |
| start-up to vag within 1% and iout within 3 nA | 1000 us at most | 183 to 238 us | slow_cold |
| vag in the whole filter, Rx codes 0 and 63 | 0.42 to 0.45 vdd | 0.435 to 0.443 vdd | slow_cold |
| Y room of conveyor B below and above vag, Rx codes 0 and 63 | 200 mV at least | 212 mV and 205 mV at least | slow_cold, slow_hot |
| class-AB share left at 0.5 uA peak and the trimmed Ib (bench cccii, schematic) | 0.25 at least | 0.260 to 0.541 | fast_cold |
| model f0 against the extracted core | 3% at most | 0.068 to 0.090% | fast_hot |
| model f0 drift, -20 to 70 C, codes trimmed at 27 C (stretch) | 15% at most | 6.95 to 7.06% | fast_cold |
| model trim yield, 2000 draws (stretch) | 99% at least | 100% | every corner |

The gain codes found are 3 to 10 of 0 to 15 over the corners and 6 to 7 over the 30 samples, which leaves
at least three codes on each side. THD at fast_cold, -40.02 dB, has 0.02 dB of margin: the N-P balance of the
translinear loop drifts by 1.6% from -20 to 70 C, and the loop width that meets the symmetry row at fast_hot
leaves fast_cold at this figure (`doc/failures.rst`). The mean, sigma and maximum of the untrimmed offset
are read from the 30 trim runs of that signoff run at offset code 0.

### Budgets of the revision

| Budget | Limit | Figure | Run |
|---|---|---|---|
| supply current at tt, iref not counted | 8 uA at most | 6.81 uA | signoff run of 7cf8618, extracted core |
| C1 + C2 | 55 pF at most | 54.87 pF, nine units of 6.097 pF at tt | bench cccii (unit), signoff run of 7cf8618 |
| THD at tt | -45 dB (aim) | -49.1 dB | signoff run of 7cf8618, extracted core |
| THD at slow_cold, slow_hot, fast_cold, fast_hot | -40 dB at most | -53.8, -46.7, -40.02, -44.6 dB | signoff run of 7cf8618, extracted core |
| untrimmed offset sigma, 30 samples | 12 nA at most | 9.99 nA | signoff run of 7cf8618, extracted core |
| core area and aspect | 15,000 um², 3 to 1 | 14,499 um², 2.82 to 1 | signoff run of signoff/core.toml, 67a75e6 |
| whole macro | 65,000 um² | 53,032 um² estimated | make area, 7cf8618 |

### Supply current by branch

`make branches` (`bench/branches.py`) runs the trimmed filter at tt with each block on a supply source of its
own and reads the idle current after 1 ms. The DACs' reference and output currents, which the bias
distributor's mirrors deliver, are counted in the DAC that sinks them. Run on commit 67a75e6 (2026-12-25),
schematic cells, codes r22 g9 s+1, against the revision's budget of 8 uA:

| Branch | Current (uA) |
|---|---|
| conveyor A | 1.423 |
| conveyor B | 1.408 |
| second Z copy of B | 0.351 |
| gain copy | 0.385 |
| vag driver | 1.379 |
| bias distributor (references, divider, Ib copies) | 1.174 |
| Rx DAC | 0.479 |
| offset DAC | 0.129 |
| total from vdd, iref not counted | 6.728 |

The supply row of the sign-off, on the extracted core with its own trim at tt, reads 6.81 uA.

### Area

`make area` (`bench/area.py`) adds the drawn core from the sign-off's report, C1, C2 and the lead resistor
from the top-level netlist, and the undrawn blocks from their gate, resistor and MIM areas times a layout
factor: 3.0 for MOS (the drawn core's box over its gate area), 1.3 for the MOS capacitor of the quiet tap,
2.0 for resistors and 1.05 for MIM (a 63.7 um unit on a 65.1 um pitch). Run on commit 7cf8618 (2026-12-25):

| Block | Gate (um²) | MOS capacitor (um²) | Resistor (um²) | MIM (um²) | Area (um²) | Source |
|---|---|---|---|---|---|---|
| bias distributor and vag driver | 713 | 2,000 | 2,300 | 36 | 9,378 | estimated |
| Rx DAC | 1,356 | | | | 4,066 | estimated |
| offset DAC | 1,495 | | | | 4,484 | estimated |
| core | | | | | 14,499 | drawn, signoff/core.toml |
| C1 and C2 | | | | 36,519 | 38,345 | estimated |
| lead resistor | | | 75 | | 150 | estimated |
| blocks side by side | | | | | 70,923 | |
| whole macro, bias distributor and DACs under the MIM array | | | | | 53,032 | budget 65,000 |

Side by side the blocks take 70,900 um², over the budget of 0.065 mm². The bias distributor and both DACs
are static and can be wired on Metal1 to Metal4, so the floorplan puts them under the MIM array, whose
Metal5 plates sit on vss and shield them. The compensation MIM of the vag driver stays beside the array, and
the core, which uses Metal5 for its vdd return, sits beside it. The macro is then estimated at 53,000 um².
The blocks outside the core are not drawn yet, so this figure is an estimate until they are.

## Use

```
make          # netlists the xschem cells into build/
make trim     # the tester's procedure at tt: codes and the trimmed table
make layout   # build/core.gds from layout/core.tcl, and the core's LVS netlist
make extracted  # build/core_merged.spice, the extracted core that the whole-filter benches simulate
make test     # pytest, then signoff run on each configuration in signoff/
make plots    # the datasheet's curves, the layout picture and the two schematic pictures
make crossings  # trim, THD and block benches at the crossings of the ranges, outside CI
make branches   # supply current by block at tt, outside CI
make area       # area by block and for the whole macro, from the core's sign-off report
make model    # the model bench at the five corners: tests/cases/model_*.json, doc/model.rst and the logs
```

`.ci/run` installs the Python packages it needs and calls `make test`.

### Trim on the tester

The same procedure that the benches use runs on a tester's log. The log is a CSV file with the header
`rx,gain,offset,f0_khz,q,gain_db,iout_na`, one reading a line: an AC reading fills `f0_khz`, `q` and
`gain_db`, a DC reading fills `iout_na` (the output current, positive out of iout). Lines starting with
`#` are comments. Each call reads the whole log and prints one decision:

```
python3 -m trim --log part.csv --store codes.csv
next rx=22 gain=8 offset=0 measure=ac     # apply these codes, take this reading, append it, call again
store rx=25 gain=6 offset=1               # the codes to store; written to codes.csv
reject: q 2.41 outside 1.7 to 2.3         # the part trims but misses a row at its codes (exit 2)
```

A missing, garbled or implausible reading, a code outside its range, a reading that the procedure never
asked for, or a part whose target lies outside the trim range stops with a message on stderr and exit 1,
and nothing is stored. The limits for the reject come from `signoff/medtrimfilter.limits.toml`. Example
logs written by the model are in `tests/cases/logs/` (`tests/cases/make_logs.py`).

## Tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), and xschem for the leaf cells.
- Magic for the layout, with the kit's own device procs; KLayout's Python module (klayout) for the
  project's own rule checks and the layout picture.
- Python 3.11 with numpy, pytest and matplotlib.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, each typed out by the Python file of the same name |
| `netlist/` | `core.spice` (conveyors A and B, B's second Z copy and the gain mirror) and `medtrimfilter.spice` (top level) |
| `layout/` | `core.tcl`, the Magic script of the core, `rules.py`, the own LU.b and wide-metal checks, `centroid.py`, the gate centroids and aspect of the core, and `merge.py` |
| `bench/` | block decks and the whole-filter command benches |
| `trim/` | the tester's trim procedure, its ngspice tester, the tester-log mode and the bench environment |
| `model/` | the filter's error and noise model, whose terms come from block runs (`bench/model.py`) |
| `tests/` | pytest, with its own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations (filter and drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, crossings, plots and their generators |
