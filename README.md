# medtrimfilter

medtrimfilter is a hard analog macro for IHP SG13G2: a current-mode second-order band-pass filter at
50 kHz with a Q of 2 and unity passband gain, trimmed in production, for the bioimpedance channel of a
body-worn monitor. Two second-generation current-controlled conveyors (CCCII, a mixed translinear loop
with complementary mirrors to Z) form a gm-C two-integrator loop on cap_cmim. A cascoded bias distributor,
a 6-bit Rx trim DAC, a 6-bit sign-and-magnitude offset DAC and a 4-bit gain-trim mirror complete it. It
runs from 3.0 to 3.6 V and -20 to 70 C on sg13_hv MOS, cap_cmim and rppd.

Each trim code steers one figure through one dominant device: the Rx code sets the loop bias of both
conveyors (f0), the gain code sets the ratio of the output copy of conveyor A's X current, and the offset
code adds a DC current at the output.

```
 iin ──┬────────────── N ──────────────┬── C1 60 pF ── vss
       │                               │
       │        ┌────────┐  X          │   Z  ┌────────┐
       │  vagq ─┤Y  A   X├─────────────┤  ┌───┤Z  B   Y├── M ── 23k ── C2 15 pF ── vss
       │        │      Z ├── M         └──┘   │      X ├── vag
       │        └───┬────┘                    └────────┘
       │      mp,mn │
       │      ┌─────┴──────┐        ┌─────────┐
       │      │gain_mirror ├─┬──────┤ ofs_dac │
       │      └────────────┘ │      └─────────┘
 bias_dist + rx_dac ──> Ib to A and B, vag, vagq, DAC references     iout ──> next stage
```

## Results

The core (conveyors A and B and the gain mirror) is drawn in `layout/core.tcl` and signed off on its own by
`signoff/core.toml`: KLayout DRC clean, LVS matched, C-only extraction, the project's LU.b and wide-metal
checks at zero, and Rx of A within 0.16% of Rx of B at every corner (SIGNOFF PASS, 2026-12-24).

The table comes from `signoff run signoff/medtrimfilter.toml` in `.ci/run` on a clean clone of commit
11a3db6 (2026-12-24, 11 minutes on 8 cores), which ended in SIGNOFF PASS for both configurations with
every row met, the two stretch rows printed and the three planted faults caught, and nothing pending.
Its whole-filter benches (trim, function, thd, noise, supply, stability, source, startup, operating, model)
simulate the core as Magic extracts it from the layout, with its parallel fingers merged into devices with m
(`make extracted`, `layout/merge.py`), and the bias distributor, both DACs, C1, C2 and the lead resistor
from their schematics. The block benches (cccii, gain_mirror, rx_dac, ofs_dac, bias_dist, vag_step)
simulate schematics. A deck of a whole-filter bench names the source of its core in its second line
(`* core from cells.spice: core, extracted by the project`). The model (`model/`, `doc/model.rst`) takes
its terms from block runs at the same corner and is compared with one whole-filter AC of the extracted core.

| Row | Limit | Range over the corners | Worst at |
|---|---|---|---|
| f0 after trim | 48.5 to 51.5 kHz | 50.02 to 50.38 kHz | fast_cold |
| Q | 1.7 to 2.3 | 1.85 to 2.12 | slow_cold |
| passband gain after trim | -0.5 to 0.5 dB | -0.101 to +0.083 dB | slow_hot |
| output offset after trim, 30 samples | 3 nA at most | 0.99 nA | tt sample 21 |
| output offset before trim (reported) | none | mean -3.0 nA, sigma 9.5 nA, 32.1 nA at most | tt, 30 samples |
| f0, Q and gain after trim, 30 samples | as above | 49.68 to 50.30 kHz, 1.95 to 2.02, -0.098 to +0.102 dB | tt |
| THD, 0.5 uA peak at 50 kHz | -40 dB at most | -53.3 dB | tt |
| output noise, 1 Hz to 200 kHz (holds the 1 to 200 kHz band) | 2 nA rms at most | 0.64 to 0.93 nA | slow_hot |
| supply current | 40 uA at most | 14.0 uA | tt |
| selectivity (function_tt, function) | 15 dB at least | 19.1 to 20.2 dB | slow_hot |
| ringing decay after a step | 20 dB at least | 61.4 to 69.7 dB | fast_hot |
| start-up to vag within 1% and iout within 3 nA | 1000 us at most | 453 to 541 us | slow_hot |
| vag in the whole filter, Rx codes 0 and 63 | 0.42 to 0.45 vdd | 0.434 to 0.443 vdd | slow_cold |
| Y room of conveyor B below and above vag | 200 mV at least | 237 mV and 233 mV at least | fast_cold, slow_cold |
| model f0 against the extracted core | 3% at most | 0.07 to 0.12% | fast_hot |
| model f0 drift, -20 to 70 C, codes trimmed at 27 C (stretch) | 15% at most | 8.2 to 8.5% | fast_cold |
| model trim yield, 2000 draws (stretch) | 99% at least | 100% | every corner |

The gain codes found are 3 to 9 of 0 to 15 over the corners and 5 to 7 over the 30 samples, which leaves
at least three codes on each side.

The datasheet is `doc/datasheet.rst`. The crossings of the specification's ranges are in
`doc/crossings.rst`, the review of the design in `doc/design_review.rst`, and the design failures met on
the way in `doc/failures.rst`.

## Use

```
make          # netlists the xschem cells into build/
make trim     # the tester's procedure at tt on the schematic core (r23 g8 s+1): codes and the trimmed table
make layout   # build/core.gds from layout/core.tcl, and the core's LVS netlist
make extracted  # build/core_merged.spice, the extracted core that the whole-filter benches simulate
make test     # pytest, then signoff run on each configuration in signoff/
make plots    # the datasheet's curves, the layout picture and the two schematic pictures
make crossings  # trim and block benches at the crossings of the ranges, outside CI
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
| `netlist/` | `core.spice` (conveyors A and B and the gain mirror) and `medtrimfilter.spice` (top level) |
| `layout/` | `core.tcl`, the Magic script of the core, `rules.py`, the own LU.b and wide-metal checks, and `merge.py` |
| `bench/` | block decks and the whole-filter command benches |
| `trim/` | the tester's trim procedure, its ngspice tester, the tester-log mode and the bench environment |
| `model/` | the filter's error and noise model, whose terms come from block runs (`bench/model.py`) |
| `tests/` | pytest, with its own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations (filter and drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, crossings, plots and their generators |
