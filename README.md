# medtrimfilter

medtrimfilter is a hard analog macro for IHP SG13G2: a current-mode second-order band-pass filter at
50 kHz with a Q of 2 and unity passband gain, trimmed in production, for the bioimpedance channel of a
body-worn monitor. Two second-generation current-controlled conveyors (CCCII, a mixed translinear loop
with complementary mirrors to Z) form a gm-C two-integrator loop on cap_cmim. A cascoded bias distributor,
a 6-bit Rx trim DAC, a 6-bit sign-and-magnitude offset DAC and a 4-bit gain-trim mirror complete it. It
runs from 3.0 to 3.6 V and -20 to 70 C on sg13_hv MOS, cap_cmim and rppd.

Each trim code steers one figure through one dominant device: the Rx code sets the loop bias of both
conveyors (f0), the gain code sets the ratio of the output copy of conveyor A's X current, and the offset
code adds a DC current at the output. In the signoff run of commit 2e40677, one gain step at tt moves f0 by 0.002% and one Rx step moves the
gain by 0.024 dB.

```
 iin ──┬────────────── N ──────────────┬── C1 60 pF ── vss
       │                               │
       │        ┌────────┐  X          │   Z  ┌────────┐
       │  vagq ─┤Y  A   X├─────────────┤  ┌───┤Z  B   Y├── M ── 25k ── C2 15 pF ── vss
       │        │      Z ├── M         └──┘   │      X ├── vag
       │        └───┬────┘                    └────────┘
       │      mp,mn │
       │      ┌─────┴──────┐        ┌─────────┐
       │      │gain_mirror ├─┬──────┤ ofs_dac │
       │      └────────────┘ │      └─────────┘
 bias_dist + rx_dac ──> Ib to A and B, vag, vagq, DAC references     iout ──> next stage
```

## Results

Figures from `signoff run signoff/medtrimfilter.toml` on commit 2e40677 (2026-12-24), on the schematic
netlists, with the codes found by the tester's procedure at each corner. The whole run took 5 min 8 s of
wall time on 8 cores (35 min of CPU). Its verdict is SIGNOFF OPEN: every row below is met, and the model
row and the parts in `signoff/pending` are not built yet.

| Row | Limit | Range over the corners | Worst at |
|---|---|---|---|
| f0 after trim | 48.5 to 51.5 kHz | 49.67 to 50.37 kHz | fast_cold |
| Q | 1.7 to 2.3 | 1.86 to 2.18 | fast_cold |
| passband gain after trim | -0.5 to 0.5 dB | -0.055 to +0.022 dB | fast_hot |
| output offset after trim, 30 samples | 3 nA at most | 0.95 nA | tt sample 27 |
| output offset before trim (reported) | none | mean -9.2 nA, sigma 9.3 nA, 23.4 nA at most | tt, 30 samples |
| THD, 0.5 uA peak at 50 kHz | -40 dB at most | -50.9 dB | tt |
| output noise, 1 to 200 kHz | 2 nA rms at most | 0.63 to 0.92 nA | slow_hot |
| supply current | 40 uA at most | 13.7 uA | tt |
| selectivity (function_tt, function) | 15 dB at least | 19.0 to 20.5 dB | slow_hot |
| ringing decay after a step | 20 dB at least | 60.2 to 68.9 dB | fast_hot |
| model f0 against transistors | 3% at most | not built | |

The project's own rows (conveyor Rx, exponent, symmetry and Y headroom; gain mirror steps; DAC linearity;
vag level, loop and impedance; driver limits) are listed with their figures in `doc/datasheet.rst` and
`doc/design_review.rst`.

## Use

```
make          # netlists the xschem cells into build/
make trim     # the tester's procedure at tt: codes and the trimmed table
make test     # pytest, then signoff run on each configuration in signoff/
make plots    # doc/response.png, five trims outside CI
```

`.ci/run` installs the Python packages it needs and calls `make test`.

## Tools

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), and xschem for the leaf cells.
- Python 3.11 with numpy and pytest; matplotlib for `make plots` only.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, each typed out by the Python file of the same name |
| `netlist/` | `core.spice` (conveyors A and B and the gain mirror) and `medtrimfilter.spice` (top level) |
| `bench/` | block decks and the whole-filter command benches |
| `trim/` | the tester's trim procedure, its ngspice tester and the bench environment |
| `tests/` | pytest, with its own inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
