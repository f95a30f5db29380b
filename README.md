# malift

malift is a library of double-height level-shifting cells for the IHP SG13G2
process. Its cells take data from 1.2 V core logic and drive 3.3 V outputs, so a
core register can control pad-side logic directly. The cells sit in the rows of
the kit's `sg13g2_stdcell` library and abut its cells. They are meant for space
electronics, so their storage nodes are to be characterised for single-event
upsets.

| cell | function | state |
|---|---|---|
| `ma_lsdvf4_1` | X = A, DVF4 up-converter from VDD (1.2 V) to VDDH (3.3 V) | layout, CDL, LEF, Liberty at three corners, Verilog with specify delays; contention, margins and stress benches and a sequencing report |
| `ma_dfrls_1` | D flip-flop with active-low reset, D, CLK and RESET_B at VDD, Q at VDDH | layout, CDL, LEF, Liberty with sequential arcs at three corners, Verilog with specify delays and timing checks; margins, race and stress benches (`cells/ma_dfrls_1/README.rst`) |
| `ma_tapdh` | double-height well tap and row end | layout, CDL, LEF, Liberty at three corners, Verilog |

Every other cell of the plan, and every view, bench and fault not built yet,
stands in `signoff/pending`.

## Commands

On a fresh machine two commands do all the set-up and the work:

- `make` installs the pinned Python packages into `.venv`, generates every
  cell's layout (`build/gds/`), checks it against the double-height template,
  writes its LEF, characterises it on the netlist that `signoff extract`
  writes (`build/lib/`), writes its Verilog, copies these views into `cells/`
  and runs `signoff`.
- `make test` runs the unit tests, rebuilds the layouts, their LEF views (each
  after the template check), the Liberty files and the Verilog models, runs the
  cross-checks of the Liberty files' supply split (at every corner) and of the
  margins bench, runs the kit reference test (`make kitref`), prints the
  long-channel comparison, and runs the whole `signoff run`. That
  run compares the committed views with the rebuilt ones, runs the project's
  benches (contention, margins, race and stress) against the specification's rows,
  and plants each fault that `signoff/malift.toml` lists in a copy. One patch
  of `tests/faults/`, `race_slave_clock_late.patch`, is applied only by the
  race bench's own unit test.

The characteriser uses as many workers as the machine has cores. Set `JOBS`
to use fewer (`make test JOBS=2`). It measures the way the kit's own Liberty
does, and `make kitref` shows this: it characterises the kit's `sg13g2_inv_1`
and `sg13g2_buf_1` the project's way and compares every point with the kit's
Liberty. How it measures, and what still differs from the kit, is described in
`doc/characterisation.rst`.

While you design, `signoff sim signoff/malift.toml contention` runs one of the
project's benches over the corners and prints its figures (the benches are
`contention`, `margins`, `race` and `stress`). `make sequencing` prints the supply
sequencing report of ma_lsdvf4_1. It exits with an error today, because the
cell has no defined state with VDD at 0 V, and `signoff/pending` lists this.
`make kitstress` runs the kit's `sg13g2_dfrbp_1` through the stress bench's
transient, for comparison with the thin-oxide stress rows.
`.venv/bin/python benches/flop_crosscheck.py --corner typ_1p20V_3p30V_25C --jobs 6`
simulates every constraint and pulse width point of ma_dfrls_1's Liberty a
second way, after a clock edge stored the state, and prints each against the
committed table. The unit tests run one of its points.

`make test` is the test command of CI (`.ci/run`).

## What you need

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` set in the
  environment, ngspice, Magic, Netgen and KLayout.
- `signoff`, the sign-off command of the machine. The project needs it and
  never changes it. Only a run whose last line is `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- Python 3.11 with `venv`. The layouts are generated with PDKMaster,
  c4m-pdk-ihpsg13g2 (its technology gives the rules and layers) and klayout.db
  (`malift/`). c4m-flexcell is installed with them.

ngspice needs `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside each deck.
`malift/spice.py` sets both up for every run, from the kit under your
`PDK_ROOT`, and stops with an error when the kit is not there.

## Layout of the repository

| path | content |
|---|---|
| `malift/` | technology handle, template, device drawing, cell generators, CDL and extracted netlist readers, LEF writer, template check, ngspice runner, square-law fits, the environment that signoff gives a bench |
| `malift/char/` | characteriser, Liberty writer and Verilog writer |
| `cells/NAME/` | the views of one cell: hand-written CDL, generated LEF, Liberty per corner (`NAME__CORNER.lib`) and Verilog |
| `cells/ma_dh.lef` | the site `ma_dh`, 0.48 by 7.56 um |
| `benches/` | the benches that signoff runs (contention, margins, race, stress), the sizing studies of ma_lsdvf4_1 and ma_dfrls_1, the sequencing report, the long-channel comparison, the cross-checks, the kit reference test and the input waveform study |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | template, sizing study and sequencing, characterisation, the contention, margins, race and stress benches, the long-channel comparison, design review |
| `tests/` | unit tests, own inputs (`cases/`), deliberate-bug patches (`faults/`) |

GDS, extraction output and waveforms stay in `build/` and are never committed.
