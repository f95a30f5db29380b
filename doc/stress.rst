Device stress
=============

A thin-oxide device of malift must never see more than the applied VDD between
any two of its terminals, and a thick-oxide device never more than the applied
VDDH (malift architecture, section "Supplies, corners and devices"). The
oxides are rated at 1.32 V and 3.6 V. ``signoff`` does not check voltages
across devices, so the project's stress bench (``benches/stress.py``) does. It
runs its own functional transients of every cell and never reads another
bench's waveforms, so upset strikes and the overdriven contention runs stay out
of its figures (design review of the architecture, DR-4).

Running the bench
-----------------

The bench is a command bench of ``signoff``, which runs it once per corner from
the project's root. Its entry in the signoff configuration is::

   [[bench]]
   name = "stress"
   command = ".venv/bin/python benches/stress.py"
   cell = ["ma_lsdvf4_1", "ma_dfrls_1", "ma_tapdh"]

``signoff`` passes the corner, its supplies and temperature, the extracted
netlists of the listed cells and a header with the kit's model sections in the
``SIGNOFF_*`` variables. The bench reads them with ``malift/benchenv.py`` and
the netlist with ``malift/extracted.py``, and it refuses a header whose MOS
sections or temperature are not the corner's. You can run it by hand with the
same variables set, which is how the planted fault below was run.

For every cell of the netlist that holds MOS devices, the bench runs two
transients, one at the corner's supplies and one at the rating (VDD 1.32 V and
VDDH 3.6 V), both at the corner's process and temperature. A cell without a
MOS device is named on a plain line and gets no transient. This applies to
ma_tapdh, whose extracted netlist holds only wiring capacitance. The pins and
the logic function of each cell come from the characteriser's cell table
(``malift/char/cells.py``), so a new combinational cell is stressed once it
has an entry there. A flip-flop needs a clock sequence, which the bench holds
itself (``FLOPS`` in ``benches/stress.py``), and this sequence is used even
when the cell table also names the flip-flop. Today ma_dfrls_1 has one. A cell
with devices but neither entry fails the bench.

Stimulus
--------

Each input state is held for 40 ns. The run starts from the operating point
with every input low. Then, at each of two slews, every input that reaches an
output rises and falls with its side inputs set so that the edge propagates.
For ma_lsdvf4_1 this gives five states.

===== =========== ============================= =====================
state starts at   A                              20 to 80 % slew of A
===== =========== ============================= =====================
0     0 ns        low, from the operating point
1     40 ns       rises                          18.6 ps
2     80 ns       falls                          18.6 ps
3     120 ns      rises                          2507.4 ps
4     160 ns      falls                          2507.4 ps
===== =========== ============================= =====================

The slews are the first and last points of the kit's index grid, and the input
is a straight ramp whose 20 to 80 % time is the slew. Each output is loaded
with 300 fF, the last point of the kit's load grid. The time step is at most
20 ps. Every net must move by less than 10 mV in the last 2 ns of each state,
and every output must lie within 10 % of the rail that its function gives,
or the bench fails.

The flip-flop
~~~~~~~~~~~~~

ma_dfrls_1 runs its own sequence of 21 states, in which exactly one input
changes from one state to the next and the last state is the first. Q's level
after each state is part of the sequence, because it depends on the states
before. The sequence runs once at each of the two slews, so the transient has
41 states of 40 ns (1.64 us).

===== ============================ === === ======= ===
state change                       D   CLK RESET_B Q
===== ============================ === === ======= ===
0     start, held in reset         0   0   0       0
1     RESET_B rises                0   0   1       0
2     D rises                      1   0   1       0
3     CLK rises (write 1)          1   1   1       1
4     CLK falls                    1   0   1       1
5     D falls                      0   0   1       1
6     D rises to the stored 1      1   0   1       1
7     D falls                      0   0   1       1
8     CLK rises (write 0)          0   1   1       0
9     D rises while CLK high       1   1   1       0
10    CLK falls                    1   0   1       0
11    CLK rises (write 1)          1   1   1       1
12    RESET_B falls, CLK high      1   1   0       0
13    CLK falls in reset           1   0   0       0
14    RESET_B rises                1   0   1       0
15    D falls to the stored 0      0   0   1       0
16    D rises                      1   0   1       0
17    CLK rises (write 1)          1   1   1       1
18    CLK falls                    1   0   1       1
19    RESET_B falls, CLK low       1   0   0       0
20    D falls                      0   0   0       0
===== ============================ === === ======= ===

With CLK low, D moves away from the value that Q holds (states 2 and 5) and
back to it (states 6 and 15). The second kind makes ``mb`` fall with Q at 1
and ``m`` fall with Q at 0, so it couples the write stack whose slave node is
at VDDH.

Q must lie within 10 % of its level in the table at the end of every state.
A latch that holds a stored value has two operating points, so only the four
states with RESET_B low, in which the inputs alone fix Q at 0, are held from
their operating points. A stored 1 or 0 with RESET_B high is seen only in the
transient.

Some inner nets reach their DC level only through leakage. At -40 C, p of
ma_lsdvf4_1 rises over milliseconds and longer once A has gone low (see the
cross-check). After the edges, every input state is therefore held for 1 ns
from its own operating point, and these held runs count like the transient.

What is measured
----------------

The bench saves every net of the instance (ports at top level, inner nets as
``v(xdut.NET)``) with ``wrdata``. For every MOS device it takes the largest
absolute difference over time between any two of its four terminals (drain,
gate, source and bulk, six pairs). Devices ``sg13_lv_*`` form the class lv and
``sg13_hv_*`` the class hv. The bench prints four figures, each judged by a row
of the specification.

======================== ============================================ ================== =======
figure                   value                                        row                max
======================== ============================================ ================== =======
``lv_max_v``             largest lv voltage over both runs            thin_oxide_rating  1.39 V
``hv_max_v``             largest hv voltage over both runs            thick_oxide_rating 3.78 V
``lv_max_over_vdd_pct``  largest lv voltage of a run over that run's  thin_oxide_stress  105 %
                         VDD, the greater of the two runs
``hv_max_over_vddh_pct`` the same for hv over VDDH                    thick_oxide_stress 105 %
======================== ============================================ ================== =======

After each figure a line starting with ``worst`` names the device, its
terminal pair, the cell, the run and the time or held state of the worst value.
The bench exits non-zero without printing figures when a class has no device in
any cell, when a run of a flip-flop lacks one of the four device classes
(``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos`` and ``sg13_hv_pmos``),
when a run has no rows, lacks a column or misses a device's net,
when ngspice reports an error, and when a waveform value is garbled or not
finite. A class that was not seen is never reported as 0.

Results
-------

The figures below are of the revised cell (M4 at 0.30/0.40 um, with the
clamps MCP and MNQ, see ma_lsdvf4_1 schematic sizing, section "Revision after
the stress bench"). They come from one run of all three corners of the
project::

   signoff sim signoff/malift.toml contention margins stress -j 3 --out build/sim_mnq

The netlists are the extracted ones.

======================== =================== ===================== ===================== =======
figure                   typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C cold_1p08V_3p60V_m40C limit
======================== =================== ===================== ===================== =======
``lv_max_over_vdd_pct``  103.73              104.09                104.32                105
``hv_max_over_vddh_pct`` 100.54              100.49                100.68                105
``lv_max_v``             1.3647              1.3665                1.3702                1.39
``hv_max_v``             3.6178              3.6177                3.6244                3.78
======================== =================== ===================== ===================== =======

These figures were taken with a largest step of 20 ps, which under-reads the
overshoot of the 18.6 ps edge. With a finer step the thin-oxide row fails at
the slow and cold corners. The thin-oxide worst case is the input inverter's
output ``an``, which overshoots VDD by 3.4 to 4.3 % when A rises in 18.6 ps,
through the inverter's own gate-drain capacitance. It is seen between the
source and bulk of M1 (extracted as X0). The thick-oxide worst case is ``xi``
overshooting VDDH by 0.5 to 0.7 % when A falls, seen between the terminal of
M2C (extracted as X5) on ``xi`` and its bulk.

Results of the flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from one run of the bench at all three corners on the
extracted netlists of the library's cells, made on 23 December 2026 at
22:19 UTC::

   signoff sim signoff/malift.toml stress race margins -j 3 --out build/sim_final

Every figure is set by ma_dfrls_1.

======================== =================== ===================== ===================== =======
figure                   typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C cold_1p08V_3p60V_m40C limit
======================== =================== ===================== ===================== =======
``lv_max_over_vdd_pct``  108.87              107.58                107.46                105
``hv_max_over_vddh_pct`` 103.63              103.59                103.43                105
``lv_max_v``             1.4321              1.4201                1.4184                1.39
``hv_max_v``             3.7306              3.7291                3.7235                3.78
======================== =================== ===================== ===================== =======

Both thick-oxide rows pass at every corner, by at least 1.37 % and 49 mV.
Both thin-oxide rows fail at every corner and stand in ``signoff/pending``.

* The thick-oxide worst case is MPQ between ``sb`` and Q in the rating runs,
  when RESET_B falls with CLK high (state 12) at the typical corner and when D
  rises with CLK low (state 2) at the other two. The keepers MK1 and MK0 hold
  the write stacks' middle nodes ``w1`` and ``w0`` while CLK is low (ma_dfrls_1
  sizes and runs, section "Circuit"). When D moves to the value that Q holds
  (states 6 and 15) or RESET_B falls with CLK low (state 19), the nodes dip at
  most 0.135 V below VSS for about 0.2 ns before the keeper returns them.
* The thin-oxide worst cases are the NOR's inner node ``e1`` across MPE2 after
  a slow CLK rise (typical corner) and ``mb`` overshooting VDD across MNB when
  CLK rises in 18.6 ps (slow and cold corners, rating runs).

The kit's flip-flop
~~~~~~~~~~~~~~~~~~~

The thin-oxide rows can be compared with a cell of the kit. ``make kitstress``
extracts the kit's ``sg13g2_dfrbp_1`` as ``signoff extract`` extracts the
project's cells, and ``benches/stress_kit.py`` runs it through the bench's own
transient with ma_dfrls_1's sequence (Q_N beside Q, both at VDD) at each corner
and at the rating supplies. The run of 23 December 2026 at 21:13 UTC, with the
21 states above, took 3.6 min on one core. Every state settled, and Q and Q_N
followed the sequence in every run.

=========================== ============================ ============================
corner                      corner supplies              1.32 V
=========================== ============================ ============================
typ_1p20V_3p30V_25C         129.64 % (1.5556 V)          128.42 % (1.6951 V)
slow_1p08V_3p00V_125C       128.44 % (1.3872 V)          126.60 % (1.6711 V)
cold_1p08V_3p60V_m40C       131.54 % (1.4206 V)          130.76 % (1.7260 V)
=========================== ============================ ============================

In every run the worst case is the kit NMOS extracted as X31, from ``net9`` to
``net6`` (the extracted names), when RESET_B falls in 18.6 ps. ``net6`` is
coupled below VSS. The kit's own flip-flop therefore passes VDD by 26 to 32 %
under this bench, against 108.13 to 110.89 % for ma_dfrls_1. The rows are the
specification's and stay as they are.

The first version of the bench ran on the cell before the revision (M4 at
0.30/2.00 um, no clamps), in the run ``signoff sim
build/stress_probe/probe.toml stress --out build/stress_probe/out`` with a
private configuration that added the bench. It found both oxides over their
rows:

======================== =================== ===================== ===================== =======
figure                   typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C cold_1p08V_3p60V_m40C limit
======================== =================== ===================== ===================== =======
``lv_max_over_vdd_pct``  103.58              103.93                139.46                105
``hv_max_over_vddh_pct`` 106.80              106.43                106.79                105
``lv_max_v``             1.3627              1.3644                1.7274                1.39
``hv_max_v``             3.8437              3.8314                3.8443                3.78
======================== =================== ===================== ===================== =======

The two causes were as follows, and the revision removes both.

* When A rises, ``out`` falls by the whole of VDDH while ``xi`` is held low
  only by M2C and M2, which is turning off. The coupling from ``out`` pulled
  ``xi`` to about -0.22 V, so M3 saw VDDH plus that undershoot between its
  source and gate. The shorter M4 and the follower MNQ, which lifts ``q`` and,
  through M2C, ``xi`` as soon as A rises, hold the excess to below 1 %.
* With A low, M1 has its gate and source at VDD, so ``p`` was held by leakage
  alone, fed from ``out`` through M1C. At -40 C and ss the operating point put
  ``p`` at 1.50 V with VDD at 1.08 V (1.72 V at the rating). The clamp MCP now
  holds ``p`` at VDD while A is low.

Cross-check
-----------

The bench's figures are not simulated again by ``signoff``, so
``benches/stress_crosscheck.py`` compares them once with a second simulation
and with values by hand::

   .venv/bin/python benches/stress_crosscheck.py

At the typical corner it runs the bench on the extracted ma_lsdvf4_1 and takes
the worst device and terminal pair of each class in each run. A deck of its own
(its own PWL source for A, the same edge times and slews) measures the largest
difference of that pair with ``meas tran max`` and ``min``, over the whole run
and within each state, and reads two settled values. MN0 sees VDD from drain to
gate with A low, and MP1 sees VDDH from source to gate with A high, so by hand
the settled stress equals the applied supply. The check fails when the bench
and ``meas`` differ by more than 2 mV or 0.1 % of the supply, when they place
the worst value in different states, when a settled value is more than 1 % from
its supply, or when the bench's value lies outside 0.99 to 1.10 times the
supply.

===== ====== ============ ============ ========= ======== ==============
class run    worst pair   bench        meas      settled  bench / supply
===== ====== ============ ============ ========= ======== ==============
lv    corner an to VSS    1.2447 V     1.2447 V  1.2000 V 1.0373
hv    corner xi to VSS    3.3177 V     3.3177 V  3.3000 V 1.0054
lv    rating an to VSS    1.3647 V     1.3647 V  1.3200 V 1.0338
hv    rating xi to VSS    3.6178 V     3.6178 V  3.6000 V 1.0049
===== ====== ============ ============ ========= ======== ==============

These are the figures of the revised cell, from a run of the command above.
Bench and ``meas`` agree to the 0.1 mV printed and place each lv worst value
in state 1 (A rises at 18.6 ps) and each hv worst value in state 2 (A falls at
18.6 ps). A factor of 2, a swapped edge or a class normalised to the wrong
supply fails the check. On the cell before the revision the same check gave an
hv worst value of 3.5244 V between VDDH and ``xi`` (1.0680 of the hand value),
the undershoot described above.

At the cold corner the cross-check takes the bench's worst lv value held with
A low (X0, p) and compares it with the operating point of p in its own deck. It
also holds A low for 10 ms after a high state and reads p at 1 us, 10 us,
100 us, 1 ms and 10 ms, which must never fall and must stay below the
operating point. On the revised cell, p is 1.0800 V in the bench's held state,
in the operating point and at every time of the hold, because MCP holds it at
VDD. On the cell before the revision the held value and the operating point
were 1.5028 V, and p rose from 0.762 V at 1 us to 0.956 V at 10 ms, by about
50 mV per decade, so the operating point was the limit of a hold far longer
than any transient. The run on the revised cell printed PASS for every check.

Planted fault
-------------

``tests/faults/cascode_gate_to_vddh.patch`` is a deliberate test bug. It moves
the gate of M1C from VDD to VDDH in the CDL and in the generator, where M1C's
gate contact runs through a Via1, Metal2 and Via2 stack to the VDDH strap
instead of on Metal1 to the VDD rail. M2C keeps its gate at VDD. The fault is
never applied to the product. It was tried in a copy of the repository, which
uses the checkout's Python because the copy holds no virtual environment::

   REPO=$PWD
   rsync -a --exclude .venv --exclude build "$REPO/" /tmp/stress_fault/
   cd /tmp/stress_fault
   patch -p1 < tests/faults/cascode_gate_to_vddh.patch
   mkdir -p build/gds build/stress_hand
   PYTHONPATH=$PWD "$REPO/.venv/bin/python" -m malift.cells.ma_lsdvf4_1 --out build/gds/ma_lsdvf4_1.gds
   PYTHONPATH=$PWD "$REPO/.venv/bin/python" -m malift.cells.ma_tapdh --out build/gds/ma_tapdh.gds
   signoff extract signoff/malift.toml ma_lsdvf4_1
   signoff extract signoff/malift.toml ma_tapdh
   cat build/extracted/ma_lsdvf4_1.spice build/extracted/ma_tapdh.spice > build/stress_hand/cells.spice
   SIGNOFF_CORNER=typ_1p20V_3p30V_25C SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_VDDH=3.3 \
       SIGNOFF_TEMP=25 SIGNOFF_NETLIST=$PWD/build/stress_hand/cells.spice \
       SIGNOFF_HEADER=$PWD/build/stress_hand/header.spice SIGNOFF_DIR=$PWD/build/stress_hand/out \
       "$REPO/.venv/bin/python" benches/stress.py

``build/stress_hand/header.spice`` has the form that ``signoff`` writes, with
the kit's ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` under ``$PDK_ROOT`` at
section ``mos_tt``, ``.temp 25``, ``.param vdd=1.2`` and ``.param vddh=3.3``.
The extracted netlist has the gate of all four M1C fingers (X2, X3, X7 and
X14) on VDDH and that of the four M2C fingers (X5, X16, X18 and X22) on VDD.
The same steps without the patch, in a second copy, give the unpatched column.

======================== ========= =======
figure                   unpatched patched
======================== ========= =======
``lv_max_over_vdd_pct``  103.58    221.27
``hv_max_over_vddh_pct`` 106.80    104.40
``lv_max_v``             1.3627    2.9100
``hv_max_v``             3.8437    3.7418
======================== ========= =======

With its gate at VDDH, M1C lets p rise to about VDDH less a thick-oxide
threshold (2.66 V at the typical corner), so M1 fails thin_oxide_stress by a
factor of two. These figures were made on the cell before the revision.

On the revised cell the patch also breaks the logic. With A low the clamp MCP
holds p at VDD while M1C, with its gate at VDDH, joins p to ``out``, so
``out`` no longer reaches VDDH and X sits at 2.8 V at the typical corner. The
bench's level check then stops it before it prints a figure, and signoff's
faults check reports that thin_oxide_stress did not go from pass to fail. This
is a listed miss in ``signoff/pending``. The same patch stands a second time as
the fault ``cascode_gate_to_vddh_logic``, which the logic check of signoff must
catch.

Not covered
-----------

* ma_tapdh has no MOS device, so it has no transient and no figure.
* The bench does not see upset strikes, the contention bench's overdrive or
  any other bench's waveforms. This is by design (DR-4).
* A flip-flop's stored states with RESET_B high are not held from an
  operating point, so an inner net that drifts by leakage in those states
  over more than 40 ns is not seen at its DC level.
* The fast corner (``fast_1p32V_3p60V_m40C``) is not defined in the signoff
  configuration yet and was not run.
* Supply ramps and sequencing, where one supply is at 0 V, are not part of
  this bench.
