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
0.0186 ns to 2.5074 ns and seven loads from 1 fF to 300 fF. How each figure is
measured follows the kit's own Liberty, which the kit reference test below
compares point by point.

Input edge
~~~~~~~~~~

The input of every run is a driven edge, not a straight ramp, because the kit's
tables were made with one. The shape is given once, as ``[models] waveform`` in
``signoff/malift.toml``, a list of points of time and share of the swing. The
characteriser reads it from there, and ``signoff``'s ``arcs`` check drives the
same edge when it simulates the tables again. Each deck scales the shape so
that its 20 to 80 % time is the index slew. The edge then takes 3.3 times the
slew from its start at 1 ns to its end, and its last 1 % of the swing takes
0.86 times the slew.

The shape is the mean of the rising and the falling edge of a kit
``sg13g2_inv_1`` pre-driver, taken from the netlist that ``signoff extract``
writes for it at tt, 25 C and 1.2 V. The pre-driver is switched by a 10 ps ramp
and drives a second ``sg13g2_inv_1`` and 100 fF, which gives edges of about the
index's middle slew (0.33 ns). Its shape barely changes above 60 fF. Each edge
is sampled at 17 shares of the swing, the ends at 0.1 % and 99.9 %, as time from
the 50 % crossing over the 20 to 80 % time. ``benches/driver_waveform.py``
prints the shape, and ``make kitref`` runs it with ``--check
signoff/malift.toml``, which fails when a time of the configured shape differs
from the pre-driver's by more than 0.002. The committed shape is what that
script printed on 2026-12-22.

Signoff takes one shape for both edges, so the mean is used. The pre-driver's
rising edge has the longer tail (its 99 % point lies 1.92 slews after the 50 %
point, against 1.61 for the falling edge). In trial runs outside the Makefile
on 2026-12-22, with shapes taken at 60 fF, the rising edge alone, the falling
edge alone and their mean each left between 4 and 12 points of each of
``sg13g2_inv_1``'s timing tables outside the kit reference test's bounds, and
the mean left the fewest (18 points over the four tables, against 25 and 20).

Each run starts with the operating point. The edge starts 1 ns later, and the
run ends 5 ns plus 30 ns per pF of load after the edge, on a whole number of
5 ps steps. The largest time step is 5 ps over the whole run. In trial runs of
a repeated ``tran`` on 2026-12-22, ngspice 45 aborted just before the stop time
("timestep too small") in 4 of 15 runs whose stop time lay half a step off a
whole number of steps, and in none of 15 runs on whole numbers.

Figures
~~~~~~~

=================== ==========================================================
figure              how it is measured
=================== ==========================================================
delay               input at 50 % of its supply to output at 50 % of its
                    supply
transition          output from 20 to 80 % (rise) or 80 to 20 % (fall)
internal energy     per edge and supply, see below
input capacitance   charge that the input source delivers while the input
                    moves (from the start to the end of its edge), less its
                    static current, over the input's swing
leakage             power that every source draws at the operating point of
                    each input state, the inputs' gate current included; an
                    input's power is counted with its related power pin
=================== ==========================================================

The internal energy follows the kit's convention. For a cell with one supply
the kit's tables fit (E_VDD + E_VSS) / 2 - C V^2 / 2 on each edge, where E_VDD
and E_VSS are the supply's and the ground's charge over the run times VDD, and
C V^2 / 2 is the load's. Half of the load's charge, and half of the charge that
the input takes, is therefore counted with the supply on both edges, which
shares the input's energy between the rising and the falling edge. The former
method took the supply's energy less C V^2 on a rising output only, which put
the whole input charge on one edge and gave ``sg13g2_inv_1`` a negative falling
energy.

With two supplies the ground's charge is shared by domain. The ground charge of
a supply's domain is the supply's own charge, plus the charge of the inputs
related to it, less the charge into the load of the outputs related to it. The
internal energy of a supply is then its voltage times the mean of its own
charge and its domain's ground charge, less half the load's C V^2 where its
outputs drive the load. For ma_lsdvf4_1 this counts the charge of A with VDD
and the load of X with VDDH. With one supply it is the kit's formula above. The
load's charge and C V^2 are taken from the output's swing in the run, and each
source's charge is taken less its static current (the state before the edge up
to the input's 50 % crossing, and the state after it from there on).

Each table has one deck per input edge and side state. One ngspice process
runs the deck's 49 points, the slews one after the other and the loads in a
``foreach`` loop, and prints every raw figure of every point. The decks run in
parallel, one thread and one run folder each, on a pool no larger than the
machine's cores (``JOBS`` in the Makefile). Where a function lets an arc
through in more than one side state, each point takes the slowest state's
delay and transition and the greatest energy. ma_lsdvf4_1 has one input, so it
has one side state.

The characteriser fails, and writes no file, when a measurement fails, a figure
is missing or is not a number, the run ends early, ngspice is missing or stops,
the output is more than 1 % of its swing away from its rail at the start or at
the end of a run, the output crosses 20, 50 or 80 % more than once on its edge
(its first and last crossings differ by more than 0.1 ps), the output crosses
50 % before the input, the input crosses 50 % outside its edge, or the input
takes no charge. It also fails when the ground's charge differs by more than
2 % of the largest charge of the run from what the supplies and inputs
delivered less the load's, which shows a source that was not counted. At the
fastest slew the kit's ``sg13g2_buf_1`` showed 0.18 % with the configured edge
and ``sg13g2_inv_1`` 0.92 % with a straight ramp. An internal energy below
-0.05 fJ fails as well, naming the supply, the edge, the arc and the corner.
That bound is five times the largest ground-charge difference times VDD seen on
the two kit cells (0.009 fJ). The message names the cell, the corner and the
point (slew and load). The characteriser never writes a default value.

Its Liberty reader, which the Verilog writer, the cross-check and the kit
reference test use, refuses an attribute given twice in one group, a table
entry that is not a plain decimal number and a table whose values do not have
the shape of its index or its template, and names the file and the line of
what it refuses.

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

Kit cells
~~~~~~~~~

The characteriser also takes a cell that is not the project's, from a small
TOML description of its supplies, inputs and outputs (``--cells``), and a
corner without VDDH. The kit reference test uses this for two kit cells, whose
descriptions are in ``tests/cases/kitref/cells.toml`` and whose corner is in
``tests/cases/kitref/kit.toml``::

   .venv/bin/python -m malift.char liberty --cells tests/cases/kitref/cells.toml \
       --cell sg13g2_inv_1 --config tests/cases/kitref/kit.toml --corner typ_1p20V_25C \
       --netlist build/kitref/extracted/sg13g2_inv_1.spice \
       --cdl $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
       --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
       --run build/kitref/char/sg13g2_inv_1 --out build/kitref/sg13g2_inv_1__typ_1p20V_25C.lib

Kit reference test
------------------

``make kitref``, which ``make test`` runs, extracts ``sg13g2_inv_1`` and
``sg13g2_buf_1`` with ``signoff extract``, characterises them as above at the
kit's typical corner (tt, 1.2 V, 25 C) on the kit's full index, and compares
every point with ``sg13g2_stdcell_typ_1p20V_25C.lib`` (``benches/kitref.py``).
A point misses when it is off the kit's figure by more than both parts of its
bound.

===================================== ==================
figure                                bound
===================================== ==================
delay (cell_rise, cell_fall)          3 % or 2 ps
transition                            5 % or 2 ps
internal energy of an edge            10 % or 0.2 fJ
pin capacitance                       5 %
leakage of a state                    15 %
===================================== ==================

The test prints, for each table and figure, the median and the worst ratio of
malift's figure to the kit's, and the point with the largest error against its
bound, with its slew and load. A table that still misses is a listed miss with
a row in ``signoff/pending`` (``library:kitref:CELL/FIGURE``), whose reason
begins with the number of points that miss. The test fails on a miss that no
row lists, on a listed table that misses at more or fewer points than its row
says, and on a row under which nothing misses.

The ratios below are from ``make kitref`` on 2026-12-22. The former column is
the characteriser of commit a2761f5 (straight ramp, former energy and
capacitance, leakage without the input), run on the same extracted netlists by
a script outside the repository and compared by the same test.

=========================== ================= ================= ================= =================
figure                      inv_1, former     inv_1, now        buf_1, former     buf_1, now
                            (median, worst)   (median, worst)   (median, worst)   (median, worst)
=========================== ================= ================= ================= =================
cell_rise                   0.964, 0.906      1.012, 1.085      0.989, 0.922      0.995, 1.044
cell_fall                   0.953, 0.874      0.995, 1.095      0.981, 0.938      0.988, 0.981
rise_transition             0.972, 0.866      1.010, 1.104      0.991, 1.052      0.992, 1.059
fall_transition             0.955, 0.813      0.994, 1.108      0.987, 1.055      0.989, 1.073
rise_power                  2.277, 2.910      1.015, 1.341      0.745, 0.652      1.029, 1.141
fall_power                  -0.101, -0.365    1.100, 1.582      1.317, 1.505      1.003, 1.141
capacitance                 1.079             1.010             1.166             1.162
leakage                     0.758, 0.655      0.907, 0.861      0.837, 0.754      0.915, 0.909
=========================== ================= ================= ================= =================

Every delay and transition point that still misses lies at the 1 fF load, where
the extracted wiring of the output and the coupling of the output back into the
driven input weigh most. The energy points that still miss lie mostly at 180
and 300 fF, where the kit's own tables are not monotonic (``sg13g2_inv_1``'s
rising energy at 300 fF reads 1.62, 1.50, 1.48, 1.41, 1.47, 1.85 and 2.98 fJ
over the slews). The falling energy of ``sg13g2_inv_1`` is 10 % above the kit's
over the whole table (22 points miss), and its cause was not found.
``sg13g2_buf_1``'s pin capacitance is 16 % above the kit's, and above the
kit's own range of 2.04 to 2.45 fF, while ``sg13g2_inv_1``'s agrees within
1 % by the same method. Each of these stands in ``signoff/pending`` with its
count.

Four planted faults in ``tests/faults/``, run by ``signoff``'s ``faults``
check, show that the test guards each part. A straight ramp in place of the
configured edge, and the former capacitance and leakage, each make it fail on
an unlisted miss. The former energy split makes the characteriser stop on
``sg13g2_inv_1``'s negative falling energy (-0.53 fJ).

Results of ma_lsdvf4_1
----------------------

The figures below are read from the committed Liberty files, which ``make
views`` wrote on 2026-12-22 with the method above. The point is an input slew
of 0.0966 ns and a load of 64.8 fF.

============================= ============= ============= ==============
figure                        typ           slow          cold
============================= ============= ============= ==============
delay, X rising               657 ps        1178 ps       1165 ps
delay, X falling              1348 ps       2421 ps       1860 ps
transition, X rising          263 ps        442 ps        325 ps
transition, X falling         420 ps        649 ps        363 ps
energy from VDD, rise / fall  21.3 / 23.9   16.3 / 18.4   15.1 / 17.0
                              fJ            fJ            fJ
energy from VDDH, rise / fall 144 / 478 fJ  127 / 398 fJ  308 / 641 fJ
input capacitance             4.30 fF       4.14 fF       4.15 fF
leakage, mean of both states  194 pW        748 pW        9.2 pW
============================= ============= ============= ==============

At the typical corner the new method changed the figures as follows, against
the Liberty files that ``make views`` wrote before it on the same day.

============================= ============= =============
figure                        former        now
============================= ============= =============
delay, X rising               643 ps        657 ps
delay, X falling              1336 ps       1348 ps
transition, X rising          263 ps        263 ps
transition, X falling         420 ps        420 ps
energy from VDD, rise / fall  18.1 / 27.0   21.3 / 23.9
                              fJ            fJ
energy from VDDH, rise / fall 144 / 479 fJ  144 / 478 fJ
input capacitance             4.35 fF       4.30 fF
leakage, mean of both states  182 pW        194 pW
============================= ============= =============

The delays grow by about 1 % (14 and 12 ps), because the driven edge reaches
its rail later than a ramp. The energy from VDD moves 3.1 fJ from the falling
to the rising edge, which is half of A's charge times VDD. The leakage now
counts A's gate current. The transitions and the energy from VDDH are unchanged
within 1 fJ.

The fall is the slower edge at every corner, because M3 (0.3 um by 1.5 um)
pulls ``out`` up alone once M2 and M2C have pulled ``xi`` down against M4.
Most of the energy from VDDH is spent in these ratioed fights, not in the
load.

The driven edge lasts longer than a ramp of the same slew, so each run is
longer. Both characterisers, that of commit a2761f5 and this one, were run
with ``make libs JOBS=2`` at the same time on 2026-12-22, each pinned to two
cores of its own with ``taskset``. ma_lsdvf4_1 took 0.44, 0.49 and 0.46 min
before and 0.49, 0.54 and 0.55 min now at typ, slow and cold (two tables on two
workers each). In a run of ``.ci/run`` on a clean clone of commit 16ac8fd on
2026-12-22, pinned to two cores with ``taskset -c 0,1`` while other jobs ran
on the machine's other cores, ma_lsdvf4_1 took 0.52, 0.51 and 0.54 min, and
one transient deck of one point took 0.60, 0.73 and 0.61 s, ngspice's start-up
included. The kit reference test characterised ``sg13g2_inv_1`` in 0.08 min
and ``sg13g2_buf_1`` in 0.11 min. The whole CI run took 10.9 min, of which the
faults check of ``signoff run`` took 5.4 min and its spec check 2.3 min. CI
prints these lines on every run.

What signoff compared
---------------------

``signoff run --only logic,liberty,arcs,rebuilt`` on the new Liberty files on
2026-12-22 passed all four checks at all three corners, with its arcs check
driving the configured edge (it names ``models.waveform`` at every point). The
largest difference was in the falling slew at tt (524.9 ps in the table,
528.1 ps in its run, 0.6 %), and the largest in time was in the rising slew at
cold (1172 ps against 1178 ps). Its leakage now agrees with the Liberty files
within 0.1 pW in every state, because both count every source.

Cross-check of the supply split
-------------------------------

``signoff`` compares only the sum of the supplies' leakage and energy, so the
split between VDD and VDDH is compared with a second simulation at every
corner. ``benches/char_crosscheck.py`` (``make crosscheck``) writes its own
decks for ma_lsdvf4_1. Each deck holds the input for 20 ns in one state, takes
the mean power of each source over the last 5 ns as that state's leakage (A's
with VDD), switches the input with the configured edge at the point above, and
integrates v times i and the current of every source over 25 ns. It computes
each supply's internal energy by a second route, through the measured ground
current. VDDH's domain returns VDDH's charge less the load's, and VDD's domain
the rest of the ground's charge, where the characteriser takes A's charge. It
then compares each supply's figures with the committed Liberty file and fails
on a difference of more than 5 % (leakage: 5 % or 1 pW).

In the run of ``make crosscheck`` on 2026-12-22 on the new Liberty files, all
24 figures (4 leakage and 4 energy figures at each of the three corners) agreed
within 0.3 %. At tt the figures were:

========================= ============ ==============
figure                    Liberty      second method
========================= ============ ==============
leakage, !A, VDD          138.0 pW     138.0 pW
leakage, !A, VDDH         1.768 pW     1.768 pW
leakage, A, VDD           247.1 pW     247.1 pW
leakage, A, VDDH          1.382 pW     1.378 pW
energy, rise, VDD         21.28 fJ     21.29 fJ
energy, rise, VDDH        144.3 fJ     144.3 fJ
energy, fall, VDD         23.90 fJ     23.90 fJ
energy, fall, VDDH        478.3 fJ     478.3 fJ
========================= ============ ==============

The signoff fault ``liberty_supplies_swapped`` (``tests/faults/``) plants a
Liberty writer that labels each supply's energy with the other supply.
``signoff``'s checks sum the supplies, so only the cross-check can see it, and
``signoff run``'s ``faults`` check runs it through ``make crosscheck``. The
cross-check's leakage is a transient mean, where the characteriser takes an
operating point, so the two agree because the state has settled after 20 ns.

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

Flip-flops
----------

The characteriser measures a flip-flop (ma_dfrls_1, and the kit's
``sg13g2_dfrbp_1`` from ``tests/cases/kitref/dfrbp.toml``) from the ``ff``
group of its description: one data pin as ``next_state``, one rising clock as
``clocked_on`` and an active-low ``clear``. Its outputs' functions name the
state, ``IQ`` or ``IQN``. The code is in ``malift/char/sequential.py``.

A first run, the lead-in, starts at the operating point with the clear
asserted, which gives one state, and brings the flop to the state that a table
needs (clear released, a clock pulse to store a 1, the clock and data levels),
with edges at the quickest index slew, one gap apart. The lead-in of a
constraint or pulse width table stores its state with a rising clock, a 0 as
well, because a flop in use holds what a clock edge wrote, and a write can
leave the cell's inner nodes otherwise than a clear. It then lowers the clock
where the table needs it low and asserts the clear where the table needs it. A first deck, the
lead-in probe, stores a 1 and a 0 at the lightest and the heaviest load, and
the gap is 1.5 times the slowest output's time to its 80 % point at the
lightest load plus 0.2 ns. Each input is driven by two sources in series, one
for its fixed edges and one for the edge that a search moves, so that two
edges of one pin add as signoff's arcs check adds them.

The clock-to-output, clear-to-output and constraint tables run their lead-in
once. It writes every node voltage of the cell at its end (an ASCII raw file),
and each run of the table starts from those voltages through ``.ic``, which
sets the operating point, with the inputs at the state's levels and its edges
0.2 ns in. A constraint run puts the start of its earlier edge there and moves
the fixed edge with the offset, so that no run waits for an edge that comes
later. The own-energy and leakage decks still run the lead-in in every run.
The lead-in's output must stand within 10 % of the rail of its stored value,
and a lead-in that did not reach its stop fails.

This was compared with the earlier way, in which every run repeated the whole
lead-in and every constraint run placed the clock at the latest offset's time,
on the same extracted netlist of ma_dfrls_1 (runs by hand of ``python -m
malift.char liberty`` at typ and slow with six search runs a point, 23
December 2026): the constraint and pulse width tables came out equal to the
printed digits, delays and transitions within 0.02 %, and energies within
0.06 %. The typical corner took 5.23 min against 9.71 min on two cores, and
the slow corner 6.69 min against 14.63 min. ``tests/test_char_seq.py``
compares one CLK-to-Q run from the lead-in's voltages with one run through
the whole lead-in (delay within 0.2 ps, VDDH charge within 0.5 %).

============================ =============================================== ====================
figure                       how it is measured                              table
============================ =============================================== ====================
clock to output              CLK rises with D set up a lead-in gap before,   7 by 7, per output
                             as the combinational delay                      edge
clear to output              RESET_B falls from a stored 1                   7 by 7
setup, hold                  D against CLK, the search below                 3 by 3, D rising and
                                                                             falling
recovery, removal            RESET_B rising against CLK, D high              3 by 3
pulse width                  CLK high, CLK low, RESET_B low                  3 slews
energy of an output edge     the clock or clear edge that switches it,       7 by 7
                             two-supply convention and checks as above
an input's own energy        CLK with D low, D with CLK low and with CLK     7 slews
                             high, RESET_B with the flop cleared; the
                             outputs stand
pin capacitance              charge over swing while the input moves, from   mean, least and
                             the own-energy runs                             greatest
leakage                      12 states of CLK, D, RESET_B and the stored     when names Q
                             value, each held 1 ms after its lead-in, mean
                             of the last 0.2 ms, largest step 10 us
============================ =============================================== ====================

The energy of an output edge is the whole energy of the clock edge that makes
it, with the clock's own share left in. Signoff's energy check accepts this and
the form with the clock's own energy taken out.

An input's own energy is given on each edge as half of its rise and its fall
together, and the negative bound is checked on that sum. A falling input
returns half of its charge under the two-supply convention, which can exceed
what the supply delivers on that edge. In the first run on ``sg13g2_dfrbp_1``
the fall of RESET_B came out at -0.11 fJ from VDD by itself. The sum of the two
edges is what signoff's energy check compares.

Scan flip-flops
~~~~~~~~~~~~~~~

A scan flop gives ``next_state`` in the form of the kit's ``sg13g2_sdfrbp_1``,
``(SCE*SCD)+(!SCE*D)``, and names its scan output (``scan_out`` in a
description file). The lead-in stores the state through D with SCE low and
then sets SCD and SCE. The scan flop adds setup and hold of SCD (SCE high) and
of SCE on both edges, and in every data search the pin that is not selected
holds the opposite of the value to be stored, so that a wrong select fails.
The own energy of SCD is taken with the clock low and SCE high, and that of SCE
with the clock and D low and SCD high. The leakage covers 24 states: the plain
flop's 12 with SCD and SCE low, and out of clear with D low every state of the
clock and the stored value with SCD or SCE high, so that every state of an
own-energy run has its static currents (the kit's Liberty gives 17). The
Liberty carries ``nextstate_type`` on SCD and SCE and a ``test_cell`` group
with the ``signal_type`` of SCD, SCE and the scan output as the kit's scan flop
has them, and the Verilog model selects with SCE and checks the setup and hold
of SCD and SCE. The clock arcs are measured with SCE and SCD low only, whereas
the kit also gives arcs under ``when`` conditions of SCE.

ma_sdfrls_1 is described, but it has no layout, so no Liberty of it is built
yet. In a run by hand on 23 December 2026 (two cores, 10.0 minutes), the kit's
``sg13g2_sdfrbp_1`` was characterised this way at its typical corner on its
``signoff extract`` netlist, with ``tests/cases/kitref/sdfrbp.toml``. Beside
the kit's Liberty its CLK-to-Q rise at the first index point was 0.166 against
0.190 ns, the setup of D and of SCD rising at the quickest slews 0.244 against
0.193 ns, the setup of SCE falling at the middle slews 0.310 against 0.222 ns,
and the mean leakage 736 against 825 pW. The cause of the longer setups was not
looked into, and the scan flop is not part of ``make kitref``.

Constraint definition
~~~~~~~~~~~~~~~~~~~~~

A setup, hold, recovery or removal figure, and a pulse width, is the least
offset between the 50 % points of the two edges at which the flop still works
as follows, at a load of 1 fF on every output.

- Every output that must switch crosses 50 % of its swing no later than 10 %
  past its delay with the moving edge far away (the same slews), stays past
  50 % to the end of the run and ends within 10 % of its rail.
- An output that must stand (removal) keeps within 10 % of its rail.

The level of an output at its check time is interpolated between the time
points of the run, because a fast output edge can pass 50 % between the last
point before the check time and the first one after it.

The offset is found by a search in one ngspice process per table. The first
point starts at 0 s (a pulse at 0.2 ns) with a step of 50 ps. A point of the
first row or column starts at its neighbour's answer, with a first step of 0.6
times the last change along the same axis, scaled by the ratio of the slew
steps, plus 5 ps (0.2 times the slew step plus 5 ps at the second point). Every
other point starts where its neighbours predict it, at the answer to its left
plus the change from the point above left to the point above, with a first
step of 5 ps plus 5 % of that seed. A pulse width starts 0.5 times the slew
step above the answer at the faster slew, with a first step of 0.2 times the
slew step plus 5 ps, because the answers at the first two slews can be equal
(the slave's write sets both) and a pulse still grows with the slew. The step
doubles until both a pass and a fail are seen, and then the interval is
halved until the last pass and the last fail lie within 5 % of the answer or
2 ps of it, whichever is larger. The answer is the least offset that passed.
Each point also runs once with the moving edge far away, for the outputs'
delays.

The characteriser fails when a point's runs are not numbered from 1 to at
most 24, it began elsewhere than at its seed, took a first step of another
size, saw no pass or no fail, passed below a fail, went on after its last pass
and fail came within the tolerance above or ended outside it, printed a line
twice or for a point that the table does not have, or when an output was off
its rail before the edges.

The transient step is 5 ps or less over every run, as in the combinational
tables. Every run goes on 20 ps past its last measured time. ngspice 45 at
times aborts a repeated ``tran`` at its very stop time with "timestep too
small" (a hold table at tt did, at 19.065 ns, in its last step), which leaves
the measured part whole. Such an abort is accepted only within the last 20 ps
of a run that the deck announced, and only with its "tran simulation(s)
aborted" line. Any other abort fails the deck.

The leakage of a state is held 1 ms, because the inner nodes of the write
stacks settle as 1/t. A hold of 20 ns read 13 nA from VDDH in the state
``CLK&!D&!Q&RESET_B`` at tt, 36 times the 0.33 nA of the operating point that
signoff's arcs check takes, and the 1 ms hold agrees with it. The largest step
over the hold is 10 us, so the leakage deck of ma_dfrls_1 takes about 2 s.

Constraint tables are 3 by 3, on the first, second and last points of the
kit's constraint index (0.0186, 0.51636 and 2.5074 ns), as the malift
architecture allows where the CI budget demands it (section "Views"). With the
4 by 4 grid the typical corner of ma_dfrls_1 took 13.4 minutes on two cores
before its last table failed (a run by hand of ``python -m malift.char
liberty`` on the extracted netlist of the first LVS-clean layout, 23 December
2026), and the constraint tables took about 1250 of its
CPU seconds. The 3 by 3 grid roughly halves them.

signoff's arcs check judges each constraint at one grid point: the flop must
store its value at the stated value plus a margin and be disturbed 30 % short
of it. With the 10 % push-out above, the delay at 30 % short has pushed out
further, which is more than the 1 % push-out that the check needs. In the full
``signoff run`` of 23 December 2026 on the compacted layout of ma_dfrls_1, the
arcs check passed every delay, slew, constraint, pulse width, capacitance,
energy and leakage item of the cell at tt and ss. An earlier run with the
leakage held 20 ns had failed four leakage states.

Constraint cross-check
~~~~~~~~~~~~~~~~~~~~~~

``benches/flop_crosscheck.py`` simulates the constraint and pulse width tables
of ma_dfrls_1 a second way and compares them with a Liberty file. Each of its
runs is one transient from the operating point with RESET_B low. RESET_B is
released, CLK rises with D at the stored value and falls 6 ns later (it stays
high where the table needs CLK high), and D and RESET_B take their levels. The
earlier edge of the point starts 10 ns after the last of these, because Q's
delay after a RESET_B pulse at the slow corner grew by 93 ps from 1 ns to 10 ns
after the clock's fall and by 0.04 ps more up to 40 ns. Q is judged by the
definition above, from its waveform with the 50 % crossings interpolated,
against its delay with the moving edge 6 ns before the clock (setup), 8 ns
before it (recovery and the low clock pulse) or absent. A bisection from a fail
and a pass at the ends of the offset's range ends within 1 ps. A point agrees
when the Liberty's figure lies within 5 % or 2 ps of the figure found. The
bench shares only the configured edge, the corners and the Liberty reader with
the characteriser. You run it as follows::

   .venv/bin/python benches/flop_crosscheck.py --corner typ_1p20V_3p30V_25C \
       --corner slow_1p08V_3p00V_125C --corner cold_1p08V_3p60V_m40C --jobs 6

The unit tests run one of its points on every ``make test``, the setup of
rising D at typ with both slews at 0.0186 ns, against the committed table
(``tests/test_flop_crosscheck.py``).

A run of all 189 points on the extracted cell, on 24 December 2026 from 03:53
UTC, agreed with the committed Liberty files at every point. The Liberty lay
below the figure found at 16 points, by at most 0.9 ps. The point nearest its
bound was the high CLK pulse at the cold corner and the fastest slew (4.184 ns
in the Liberty, 4.003 ns found, 91 % of the 5 % bound). The same figures, set
against the Liberty files of commit 15e16dd with the bench's own comparison,
agreed at 156 of the 189 points. Those files came from searches of a fixed
count of runs that judged the output only at the time points after its check
time, and from a stored 0 reached by the clear alone. 31 of the 33 misses lay
above the figure found, by up to 104 ps (the setup of falling D at the cold
corner and the slowest D edge), and two lay below it at typ with both slews at
0.0186 ns, the setup of rising D (0.0523 against 0.0563 ns) and the recovery
(-6.4 against -3.0 ps).

Kit comparison
~~~~~~~~~~~~~~

The kit's ``sg13g2_dfrbp_1`` was characterised the project's way at the kit's
typical corner (``tests/cases/kitref/kit.toml``) on its ``signoff extract``
netlist, with 4 by 4 constraint tables, in a run by hand outside the Makefile
on 23 December 2026 that took 7.3 minutes on two cores. It is not part of
``make kitref`` for that reason. That run came before the pulse-width seeding,
the search's resolution check and the 1 ms leakage hold above, and was not
repeated with them. The ratios below are its figures over the kit's Liberty, with
constraint values within 20 ps of zero left out of the ratios.

=================================== ============== ==============
table                               median ratio   worst ratio
=================================== ============== ==============
Q cell_rise, cell_fall              0.961, 0.985   0.863, 0.945
Q rise_transition, fall_transition  0.995, 0.992   0.966, 1.026
Q_N cell_rise, cell_fall            0.983, 0.943   0.958, 0.856
RESET_B to Q cell_fall, transition  0.907, 0.993   0.774, 1.150
setup rise, fall                    1.365, 1.221   2.008, 1.602
hold rise, fall                     0.861, 1.059   0.448, 0.495
recovery                            1.265          0.092
removal                             1.148          1.254
pulse width CLK high, CLK low,      0.572, 0.515,
RESET_B low                         0.627
=================================== ============== ==============

Delays and slews agree with the kit's within a few per cent at the median.
Setup and recovery come out 70 to 80 ps longer at the median, because the
10 % push-out is a stricter definition than the kit's, which is not stated in
its Liberty. The kit's pulse widths are about 1.65 times the slew, about the
length of the input edge itself, while the project's are the least pulse with
which the flop still works, so they agree only at the first slew (0.102 ns
against 0.112 ns). That comparison was run before the pulse seeding, the
resolution check and the 1 ms leakage hold above were added.

Not done yet
------------

The characteriser handles combinational cells with unate arcs and flip-flops
of the form above. The fast corner is not characterised, and the
converter comparison with ``sg13g2_LevelUp`` is not built. Each of these stands
in ``signoff/pending``, as does every table of the kit reference test that
still misses.

Further gaps of the flip-flop's characterisation, found by a probe of the code:

* An input pin's own energy is given only under the conditions that were
  measured (CLK with D low, D with RESET_B high, RESET_B with CLK and D low),
  with no group without a ``when``, so a power tool finds no energy for CLK
  toggling while D is high. The fall of CLK is measured with Q at 0 only.
* A pulse width is searched for storing a 1 only. In a trial at tt, storing a
  0 needed 10 ps (1.6 %) more for the CLK low pulse at the two slower slews.
* The Verilog model's timing checks print a message but never set the state
  to X.
