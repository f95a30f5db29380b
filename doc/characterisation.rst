Characterisation
================

The timing and power views of malift come from the project's characteriser
(``malift/char/``). It simulates the netlist that ``signoff extract`` writes
for each cell (``build/extracted/CELL.spice``, Magic's extraction with wiring
capacitance), which is the same netlist that ``signoff`` simulates again in its
``arcs`` check. The characteriser writes one Liberty file per cell and corner,
``cells/NAME/NAME__CORNER.lib``, and the Verilog model takes its specify delays
from the typical corner's file.

You run it through the Makefile. ``make libs`` characterises every cell at every
corner into ``build/lib/``, ``make verilog`` writes the Verilog models into
``build/verilog/``, and ``make views`` copies both into ``cells/``, where they
are committed. ``signoff run`` compares the committed files with the ones just
built (its ``rebuilt`` check). One cell at one corner is run as follows::

   .venv/bin/python -m malift.char liberty --cell ma_lsdvf4_1 \
       --corner typ_1p20V_3p30V_25C --netlist build/extracted/ma_lsdvf4_1.spice \
       --cdl cells/ma_lsdvf4_1/ma_lsdvf4_1.cdl --lef build/lef/ma_lsdvf4_1.lef \
       --run build/char/ma_lsdvf4_1/typ_1p20V_3p30V_25C \
       --out build/lib/ma_lsdvf4_1__typ_1p20V_3p30V_25C.lib

Corners
-------

The characteriser reads the corners from the signoff configuration
(``signoff/malift.toml``) and the specification's limits file that it
includes, so their supplies and temperatures are given once. The first two
corners are the specification's. The third is the project's own, where the
ratioed fights of the converters and flip-flops are slowest.

======================== ======= ======= ======== ===========
corner                   process VDD     VDDH     temperature
======================== ======= ======= ======== ===========
typ_1p20V_3p30V_25C      tt      1.20 V  3.30 V   25 C
slow_1p08V_3p00V_125C    ss      1.08 V  3.00 V   125 C
cold_1p08V_3p60V_m40C    ss      1.08 V  3.60 V   -40 C
======================== ======= ======= ======== ===========

The cold corner could take its process from ss or sf. Both were characterised
for ma_lsdvf4_1 at -40 C, 1.08 V and 3.6 V on 2026-12-22, in trial runs outside
the Makefile. At an input slew of 0.0966 ns and a load of 64.8 fF, X rose after
1537 ps at ss and 1299 ps at sf, and fell after 1440 ps at ss and 1260 ps at sf.
ss is slower on both edges, so the corner uses ss. The fast corner
(``fast_1p32V_3p60V_m40C``) is not characterised yet and stands in
``signoff/pending``.

Method
------

The thresholds and index grids are the kit's (``sg13g2_stdcell``): delays at
50 % of each pin's own supply, slews from 20 to 80 %, seven input slews from
0.0186 ns to 2.5074 ns and seven loads from 1 fF to 300 fF. The input of each
run is a straight ramp whose 20 to 80 % time is the index slew, so the full
swing takes the slew divided by 0.6. The ramp starts 1 ns after the operating
point, and the run ends 5 ns plus 30 ns per pF of load after the ramp. The
largest time step is 5 ps over the whole run.

=================== ==========================================================
figure              how it is measured
=================== ==========================================================
delay               input at 50 % of VDD to output at 50 % of VDDH
transition          output from 20 to 80 % of VDDH (rise) or 80 to 20 % (fall)
internal energy     per supply, the supply's charge from the start of the ramp
                    to the end of the run times its voltage, less the leakage
                    of the state before the edge up to the input's 50 %
                    crossing and of the state after it from there on, and less
                    C times VDDH squared of the load on a rising output
input capacitance   charge that the input source delivers from the start of
                    the ramp to the end of the run, over the input's swing
leakage             power from each supply at the operating point of each input
                    state
=================== ==========================================================

Each arc has one table deck per input edge and side state. One ngspice process
runs the deck's 49 points in a ``foreach`` loop and prints every raw figure of
every point. The decks run in parallel, one thread and one run folder each, on a
pool no larger than the machine's cores (``JOBS`` in the Makefile). Where a
function lets an arc through in more than one side state, each point takes the
slowest state's delay and transition and the greatest energy. ma_lsdvf4_1 has
one input, so it has one side state.

The characteriser fails, and writes no file, when a measurement fails, a figure
is missing or is not a number, the run ends early, ngspice is missing or stops,
the output is more than 1 % of its swing away from its rail at the start or at
the end of a run, the output crosses 20, 50 or 80 % more than once on its edge
(its first and last crossings differ by more than 0.1 ps), the output crosses
50 % before the input, or the input takes no charge. The 1 % bound makes sure
that the window holds the whole edge, so that no energy is cut off. The message
names the cell, the corner and the point (slew and load). It never writes a
default value. Its Liberty reader, which the Verilog writer and the cross-check
use, refuses an attribute given twice in one group and a table entry that is
not a plain decimal number.

The Liberty files carry the items that the sky130 level shifters carry.
``pg_pin`` groups give VDD, VDDH and VSS with their ``voltage_name`` and
``pg_type``, every signal pin names its ``related_power_pin`` and
``related_ground_pin`` (VDD for A, VDDH for X), and ma_lsdvf4_1 has
``is_level_shifter``, ``level_shifter_type : LH``, ``input_voltage_range (1.08,
1.32)`` and ``output_voltage_range (3, 3.6)``. Leakage and internal energy are
split by supply with ``related_pg_pin``. The input's rise and fall capacitance
is the mean over the 49 points, and its range is the least and greatest of
them. ``cell_leakage_power`` is the mean of the input states' totals.

ma_tapdh has no device, so its Liberty file holds its area, its supply pins and
``dont_touch`` and ``dont_use``. Its Verilog model stays a supply-only module.

The Verilog model of a cell with logic takes each arc's delays from the middle
point of its ``cell_rise`` and ``cell_fall`` tables at the typical corner (input
slew 0.3294 ns, load 0.0648 pF).

Results of ma_lsdvf4_1
----------------------

The figures below are read from the committed Liberty files of the revised
cell (M4 at 0.30/0.40 um, with the clamps MCP and MNQ, see ma_lsdvf4_1
schematic sizing, section "Revision after the stress bench"), which ``make
views`` wrote on 2026-12-22. The point is an input slew of 0.0966 ns and a load
of 64.8 fF.

============================= ============= ============= ==============
figure                        typ           slow          cold
============================= ============= ============= ==============
delay, X rising               643 ps        1160 ps       1143 ps
delay, X falling              1336 ps       2405 ps       1840 ps
transition, X rising          263 ps        442 ps        325 ps
transition, X falling         420 ps        649 ps        363 ps
energy from VDD, rise / fall  18.1 / 27.0   13.8 / 20.8   12.6 / 19.4
                              fJ            fJ            fJ
energy from VDDH, rise / fall 144 / 479 fJ  127 / 398 fJ  308 / 641 fJ
input capacitance             4.35 fF       4.22 fF       4.24 fF
leakage, mean of both states  182 pW        745 pW        8.3 pW
============================= ============= ============= ==============

The fall is the slower edge at every corner, because M3 (0.3 um by 1.5 um)
pulls ``out`` up alone once M2 and M2C have pulled ``xi`` down against M4.
Most of the energy from VDDH is spent in these ratioed fights, not in the
load. Before the revision, in the Liberty files written by ``make libs`` on
the same day, X rose after 707, 1312 and 1537 ps and fell after 1419, 2412 and
1440 ps at typ, slow and cold, so the revision made the rise faster at every
corner and the cold fall slower (the shorter M4 fights M2 and M2C harder). The
clamp MCP adds its gate to the input, which raises the input capacitance from
about 3.1 fF to 4.2 to 4.4 fF and the energy drawn from VDD on the rising edge.

In a run of ``.ci/run`` on a clean clone of commit 7784269 on 2026-12-22,
pinned to two cores of this machine with ``taskset -c 0,1``, the
characterisation of the revised ma_lsdvf4_1 took 0.51 min at typ, 0.51 min at
slow and 0.49 min at cold (two tables on two workers each). One transient deck
of one point took 1.16 s, 0.68 s and 0.60 s, ngspice's start-up included. The
whole CI run took 9.8 min, of which the faults check of ``signoff run`` took
4.5 min and its spec check 2.6 min. CI prints these lines on every run.

What signoff compared
---------------------

``signoff run``, in the run of ``make test`` on the revised cell on
2026-12-22, passed the ``logic``, ``liberty``, ``arcs`` and ``rebuilt`` checks
at all three corners. Its arcs check simulates one grid point of each delay and
slew table again. The largest difference was in the falling slew at tt
(524.9 ps in the table, 528.2 ps in its run, 0.6 %), and the largest in time
was in the rising slew at cold (1172 ps against 1176 ps). Its leakage check
counts every source, the input's driver too, while the Liberty file counts only
VDD and VDDH. In state A at tt the Liberty file gives 223.8 pW and its run
248.5 pW, which is within its factor of 1.35.

Cross-check of the supply split
-------------------------------

``signoff`` compares only the sum of the supplies' leakage and energy, so the
split between VDD and VDDH is compared once with a second simulation.
``benches/char_crosscheck.py`` (``make crosscheck``) writes its own decks for
ma_lsdvf4_1 at tt. Each deck holds the input for 20 ns in one state, takes the
mean power of each supply over the last 5 ns as that state's leakage, switches
the input at the point above, and integrates v times i of each supply over
25 ns. It then compares each supply's figures with the committed Liberty file
and fails on a difference of more than 5 % (leakage: 5 % or 1 pW).

========================= ============ ==============
figure                    Liberty      second method
========================= ============ ==============
leakage, !A, VDD          138.0 pW     138.0 pW
leakage, !A, VDDH         1.768 pW     1.768 pW
leakage, A, VDD           222.4 pW     222.4 pW
leakage, A, VDDH          1.382 pW     1.378 pW
energy, rise, VDD         18.11 fJ     18.30 fJ
energy, rise, VDDH        144.1 fJ     144.0 fJ
energy, fall, VDD         27.03 fJ     27.03 fJ
energy, fall, VDDH        478.5 fJ     478.5 fJ
========================= ============ ==============

The figures come from ``benches/char_crosscheck.py`` as ``make test`` ran it on
2026-12-22 on the revised cell. The
signoff fault ``liberty_supplies_swapped`` (``tests/faults/``) plants a Liberty
writer that labels each supply's energy with the other supply. On a copy with
that patch and its rebuilt Liberty file, ``signoff run --only
logic,liberty,arcs,rebuilt`` passed all four checks on 2026-12-22, because they
sum the supplies, while the cross-check failed all four energies. ``signoff run
--only faults`` on the same day caught the fault through ``make crosscheck``. Its
leakage is a transient mean, where the characteriser takes an operating point,
so the two agree because the state has settled after 20 ns.

Static current after an edge
----------------------------

The leakage figures are the cell's operating points. Before the revision, a
probe of the characteriser (scripts outside the repository, 1 us transients of
the extracted cell on 2026-12-22) found that the cell reached them only slowly
after A rose, because the long M4 (0.30/2.00 um) raised ``xi`` slowly and M3
turned off late. VDDH delivered 12.9 nW 25 ns after the edge and 485 pW after
980 ns at typ, against 150 pW of Liberty leakage, and 7.9 nW and 361 pW at
cold against 0.24 pW. The margins bench judges the current 20 ns after each
edge against 1 % of the reference inverter's, and on the revised cell, whose
M4 is 0.30/0.40 um, the largest share it found was 0.0014 % (see Margins
bench). The tail of the revised cell was not measured over a microsecond.

Probe of the characteriser
--------------------------

A probe on 2026-12-22 ran the characteriser on crafted decks and stand-in
netlists to find figures that it would write wrongly without failing. Four
weaknesses were found and repaired, each with unit tests in
``tests/test_char_measure.py`` and ``tests/test_char_liberty.py``:

- An output that crossed a threshold twice (a glitch before the edge) was
  measured at its first crossing, which gave a delay of 16 ps where 693 ps was
  right. The decks now also measure the last crossing, and the two must agree.
- An output within 10 % of its rail but not settled cut energy off the window,
  down to a negative figure. The bound is now 1 %. In the ``make libs`` runs of
  2026-12-22 every run of ma_lsdvf4_1 ended within 0.02 % of the rail.
- The leakage of the state after the edge was taken off over the whole window,
  which made the VDD rise energy about 10 % low at the slowest slew at ss. The
  state before the edge now counts up to the input's crossing.
- The Liberty reader read ``0_80352`` as a number and let a repeated attribute
  replace the first.

The probe found the loop's handling of a failed measurement, an aborted
transient, the units and senses of energy, and the digits that ngspice prints
sound. The largest rounding from its six digits was 0.009 ps.

Not done yet
------------

The characteriser handles combinational cells with unate arcs. Constraint
tables, minimum pulse widths and sequential arcs come with the flip-flops. The
fast corner is not characterised, and the converter comparison with
``sg13g2_LevelUp`` is not built. Each of these stands in ``signoff/pending``.
The supply split is cross-checked at the typical corner only.
