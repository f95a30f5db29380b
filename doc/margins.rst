Margins bench
=============

Every ratioed fight in malift sets a 1.2 V gate drive against a 3.3 V PMOS. Its
worst case is slow NMOS at -40 C, VDD 1.08 V and VDDH 3.6 V, which neither
corner of the specification reaches (malift architecture, section "Supplies,
corners and devices", and DR-2 of the design review). The margins bench
therefore sweeps process, temperature and both supplies on the extracted cell,
and counts the combinations in which the cell fails. It sweeps the converter
ma_lsdvf4_1 and the flip-flop ma_dfrls_1, each when the netlist holds it, so a
netlist with only one of them is swept for that one.

How the bench works
-------------------

The bench is ``benches/margins.py``. signoff runs it as the ``[[bench]]`` named
``margins`` in ``signoff/malift.toml`` on the netlist that ``signoff extract``
writes. The bench sets its own model sections and temperatures, so its entry
says ``no_corners``. The sweep is every combination of the following, 40 in
all:

=========== ===========================
quantity    values
=========== ===========================
process     tt, ss, sf, fs, ff (both MOS libraries of the kit)
temperature -40 C, 125 C
VDD         1.08 V, 1.32 V
VDDH        3.0 V, 3.6 V
=========== ===========================

Each combination runs twice, once for each fight of ma_lsdvf4_1. In each run,
the devices of one fight are shifted by three sigma of the kit's threshold
mismatch, each the way that makes the fight harder:

* for the rising edge of A, M1 and M1C weaker and M3 stronger,
* for the falling edge of A, M2 and M2C weaker and M4 stronger.

The sigma is the kit's ``delvto_mm`` over the square root of the device's gate
area in square micrometres, with the width summed over the extracted fingers.
The kit's nominal subcircuits fix ``delvto`` at 0, so the shift is a DC source
in series with each finger's gate that lowers the gate by the shift. A lower
gate weakens an NMOS and strengthens a PMOS. The bench finds the fingers of
each device in the extracted netlist by model, gate net and channel nets from
the cell's CDL, and fails when a device of a fight is not found.

=================== ========= ========
device (W/L in um)  3 sigma   fight
=================== ========= ========
M1 (2.70/0.13)      19.7 mV   rising
M1C (2.70/0.45)     19.1 mV   rising
M3 (0.30/1.50)      20.1 mV   rising
M2 (2.70/0.13)      19.7 mV   falling
M2C (2.70/0.45)     19.1 mV   falling
M4 (0.30/0.40)      39.0 mV   falling
=================== ========= ========

The transient is that of the sizing study in ``doc/lsdvf4.rst``. A rises at
2 ns and falls at 32 ns with 100 ps edges, X drives 10 fF, and a reference
thick-oxide inverter with its input at VDD runs beside the cell on its own
VDDH source. A run passes when all of the following hold:

* X is within 10 % of VSS when A rises and within 10 % of VDDH when A falls,
* X comes within 10 % of its new rail within 10 ns of each edge of A,
* X stays within 10 % of its rail from each crossing to the next edge,
* the cell's VDDH current, averaged from 20 ns to 21 ns after each edge, is
  below 1 % of the reference inverter's (the limit of the specification's row
  ``lsdvf4_static``).

A combination fails when either of its two runs fails. The bench prints the
count as ``lsdvf4_1_failures``, which the specification's row
``lsdvf4_margins`` bounds at zero. It also prints the slowest rise and fall in
ns and the largest static share in percent.

The flip-flop
~~~~~~~~~~~~~

ma_dfrls_1 has three fights, each a 1.2 V NMOS pull-down against a thick PMOS
of the slave at VDDH. Each combination runs three times, once for each fight,
with that fight's devices shifted by three sigma in the same way as the
converter's:

* for the write of 1, MW1C and MW1D weaker and MPSB stronger,
* for the write of 0, MW0C and MW0D weaker and MPS stronger,
* for the reset, MRS weaker and MPS stronger.

=================== ========= ========
device (W/L in um)  3 sigma   fight
=================== ========= ========
MW1C (3.00/0.45)    18.1 mV   write 1
MW1D (3.00/0.45)    18.1 mV   write 1
MPSB (0.30/1.00)    24.6 mV   write 1
MW0C (3.00/0.45)    18.1 mV   write 0
MW0D (3.00/0.45)    18.1 mV   write 0
MPS (0.30/1.50)     20.1 mV   write 0 and reset
MRS (2.00/0.45)     22.1 mV   reset
=================== ========= ========

The shifts are those of the schematic's sizes. On an extracted netlist the
width is summed over the fingers, as for the converter.

Every run is the transient of the flip-flop's sizing study
(``cells/ma_dfrls_1/README.rst``, section "The transient"), written by
``benches/dfrls_sizing.py``. It writes 1, writes 0, writes 1 again and resets
while CLK is high, then writes 1 and resets while CLK is low, with 100 ps
input edges and 10 fF on Q, beside the same reference inverter. A run passes
when all of the following hold:

* Q is within 10 % of its old rail at each of the six judged edges,
* Q comes within 10 % of its new rail within 10 ns of the 50 % point of CLK
  or RESET_B, and before the next judged edge,
* Q stays within 10 % of its rail from each crossing to the next judged edge
  or the end of the run,
* the cell's VDDH current, averaged from 20 ns to 21 ns after each of five
  edges (both writes and both resets), is below 1 % of the reference
  inverter's.

A combination fails when any of its three runs fails. The bench prints the
count as ``dfrls_1_failures``, which the specification's row
``dfrls_1_margins`` bounds at zero, and the slowest CLK-to-Q rise and fall, the
slowest RESET_B-to-Q fall (``dfrls_1_slowest_rise_ns``,
``dfrls_1_slowest_fall_ns`` and ``dfrls_1_slowest_reset_ns``) and the largest
static share (``dfrls_1_static_pct``). A slowest delay is not printed when an
edge of that kind never came, since the count already fails.

Results
-------

The figures below are of the revised cell (M4 at 0.30/0.40 um, with the
clamps MCP and MNQ, see ma_lsdvf4_1 schematic sizing, section "Revision after
the stress bench"). They were made by ``signoff sim signoff/malift.toml
contention margins stress -j 3 --out build/sim_mnq``, which took 50 s on
8 cores for the three benches. signoff ran the margins bench once for each of
the three corners of the configuration, although it has ``no_corners``, and
the three runs gave the same figures.

======== ======================== ======================== ============
process  slowest rise (ns)        slowest fall (ns)        largest
                                                           static share
======== ======================== ======================== ============
ss       1.28 (125 C, 1.08/3.6 V) 2.80 (125 C, 1.08/3.6 V) 0.0008 %
sf       1.11 (125 C, 1.08/3.6 V) 2.97 (125 C, 1.08/3.6 V) 0.0010 %
tt       0.99 (125 C, 1.08/3.6 V) 2.12 (125 C, 1.08/3.6 V) 0.0006 %
fs       0.90 (125 C, 1.08/3.6 V) 1.90 (125 C, 1.08/3.0 V) 0.0004 %
ff       0.81 (125 C, 1.08/3.6 V) 1.76 (125 C, 1.08/3.0 V) 0.0014 %
======== ======================== ======================== ============

All 80 runs pass, so ``lsdvf4_1_failures = 0``. The slowest edge is 2.97 ns
against the limit of 10 ns. Before the revision (M4 at 0.30/2.00 um, no
clamps) the same bench gave 0 failures, a slowest rise of 1.70 ns at ss,
-40 C, 1.08/3.6 V, a slowest fall of 2.30 ns and a largest static share of
0.019 %, in the run ``signoff sim signoff/malift.toml contention margins --out
build/sim_cm`` on the layout of that time. The shorter M4 pulls ``xi`` up
sooner, which ends the rising fight earlier, and fights M2 and M2C harder on
the falling edge. A design review of the change found that the falling edge at
sf, -40 C, 1.08 V and 3.6 V fails between 10 and 12 sigma of the shift, where
the cell before the revision still passed at 12 sigma (see Design review,
section "Review of the revision"). The row asks for 3 sigma.

Results of the flip-flop
~~~~~~~~~~~~~~~~~~~~~~~~

Before the layout existed, the bench ran on a netlist of the schematic, in
which each device line of ``cells/ma_dfrls_1/ma_dfrls_1.cdl`` became a call of
the kit's subcircuit (an ``X`` before the device name), with no wiring
capacitance::

   SIGNOFF_NETLIST=build/dfrls_margins/cdl/ma_dfrls_1.spice \
       SIGNOFF_DIR=build/dfrls_margins/margins_cdl/run taskset -c 0,1 .venv/bin/python benches/margins.py

The 120 runs took 3 min 44 s on 2 cores.

======== ======================== ======================== ======================== ============
process  slowest rise (ns)        slowest fall (ns)        slowest reset (ns)       largest
                                                                                    static share
======== ======================== ======================== ======================== ============
ss       3.16 (-40 C, 1.08/3.6 V) 2.41 (125 C, 1.08/3.0 V) 2.03 (125 C, 1.08/3.0 V) 0.0205 %
sf       2.61 (125 C, 1.08/3.6 V) 2.12 (125 C, 1.08/3.0 V) 1.80 (125 C, 1.08/3.0 V) 0.0169 %
tt       1.75 (125 C, 1.08/3.6 V) 2.05 (125 C, 1.08/3.0 V) 1.83 (125 C, 1.32/3.0 V) 0.0141 %
fs       1.38 (125 C, 1.08/3.6 V) 2.01 (125 C, 1.08/3.0 V) 1.88 (125 C, 1.32/3.0 V) 0.0124 %
ff       1.19 (125 C, 1.08/3.6 V) 1.80 (125 C, 1.08/3.0 V) 1.70 (125 C, 1.32/3.0 V) 0.0110 %
======== ======================== ======================== ======================== ============

All 120 runs pass, so ``dfrls_1_failures = 0``. The slowest edge is the write
of 1 at ss, -40 C, 1.08 V and 3.6 V, 3.16 ns against the limit of 10 ns. The
sizing study found that this write fails there between 5.5 and 6 sigma of
its shift.

The bench then ran on the extracted netlist of the first LVS-clean layout
(``build/extracted/ma_dfrls_1.spice``, written at 01:21 UTC on 23 December
2026)::

   SIGNOFF_NETLIST=build/extracted/ma_dfrls_1.spice \
       SIGNOFF_DIR=build/dfrls_margins/extracted/margins taskset -c 0,1 .venv/bin/python benches/margins.py

The 120 runs took 5 min 24 s on 2 cores.

======== ======================== ======================== ======================== ============
process  slowest rise (ns)        slowest fall (ns)        slowest reset (ns)       largest
                                                                                    static share
======== ======================== ======================== ======================== ============
ss       5.46 (-40 C, 1.08/3.6 V) 3.76 (125 C, 1.08/3.6 V) 2.92 (125 C, 1.08/3.0 V) 0.0078 %
sf       4.17 (-40 C, 1.08/3.6 V) 3.23 (125 C, 1.08/3.6 V) 2.52 (125 C, 1.08/3.0 V) 0.0074 %
tt       2.58 (125 C, 1.08/3.6 V) 2.97 (125 C, 1.08/3.0 V) 2.53 (125 C, 1.08/3.0 V) 0.0061 %
fs       2.02 (125 C, 1.08/3.6 V) 2.87 (125 C, 1.08/3.0 V) 2.56 (125 C, 1.08/3.0 V) 0.0052 %
ff       1.72 (125 C, 1.08/3.6 V) 2.54 (125 C, 1.08/3.0 V) 2.26 (125 C, 1.08/3.0 V) 0.0053 %
======== ======================== ======================== ======================== ============

All 120 runs pass, so ``dfrls_1_failures = 0``. Every edge is slower than on
the schematic, because the extracted netlist adds the wiring capacitance and
the drain and source junctions that the CDL leaves out. The slowest edge is
still the write of 1 at ss, -40 C, 1.08 V and 3.6 V, now 5.46 ns against
3.16 ns. The margin of that write shrinks with it. The write-1 fight alone
was run again on the extracted netlist at larger shifts, with the bench's own
functions, by the script ``build/dfrls_margins/extracted/margin_probe.py``
(not part of the repository):

========== ============================= =============================
shift      ss, -40 C, 1.08 V, 3.6 V      sf, -40 C, 1.08 V, 3.6 V
========== ============================= =============================
3 sigma    5.46 ns                       4.17 ns
3.5 sigma  6.40 ns                       4.74 ns
4 sigma    7.91 ns                       5.57 ns
4.5 sigma  10.86 ns, fails (late)        6.92 ns
5 sigma    never, fails                  9.60 ns
========== ============================= =============================

On the layout, the write of 1 therefore fails between 4 and 4.5 sigma, where
the schematic failed between 5.5 and 6 sigma. The row asks for 3 sigma.

On the present layout, with the stack keepers MK1 and MK0 (76 sites), the run
``signoff sim signoff/malift.toml stress race margins -j 3 --out
build/sim_final`` of 23 December 2026 at 22:19 UTC gave ``dfrls_1_failures =
0`` with the slowest write of 1 at 5.64 ns, the slowest write of 0 at 4.47 ns,
the slowest reset at 3.45 ns and a largest static share of 0.0117 %. signoff
starts the bench at every corner, and its sweep is the same at each, so the bench keeps its results under a
digest of the cell's own extracted subcircuit, its schematic, the bench's code
and the kit's files (``build/bench_store/margins/``), and a later corner
reports them again. A lock on the digest makes the other corners wait for the
first one's sweep. A changed subcircuit, such as a fault's, gives another
digest. Where ``MALIFT_BENCH_STORE`` names an absolute folder, the store lies
there instead; ``make test`` and ``make signoff`` set it to the project's
``build/bench_store`` for ``signoff run``, so that a fault's copy of the
project, in which one cell changed, sweeps only that cell. In the full
``signoff run`` of 23 December 2026 before this change, the faults
``dvf4_fixed_undersized`` and ``dvf4_one_step_weak`` each swept ma_dfrls_1
again on its copy, and took 628 and 591 s of a faults check of 1022 s.

Second method
-------------

``benches/margins_crosscheck.py`` simulates two points again in a deck of its
own, the rising fight at sf, -40 C, 1.08 V and 3.6 V and the falling fight at
ss, 125 C, 1.08 V and 3.0 V. The deck is that of ``benches/lsdvf4_crosscheck.py``,
with a pulse source for A, ngspice ``meas`` and its own crossing code, on the
same shifted extracted subcircuit. The bench's delay must agree with both of
its figures within 10 %. The shifted edge must also be slower than in a run of
the bench without the shift, which catches a shift of the wrong sense. ``make
crosscheck`` runs it, and its run within ``make test`` on the revised cell
gave the following:

=========================== ==== ========== ========= ========= ============
point                       edge bench (ns) own deck  meas (ns) bench
                                            (ns)                unshifted
                                                                (ns)
=========================== ==== ========== ========= ========= ============
sf, -40 C, 1.08 V, 3.6 V    rise 0.986      0.986     0.986     0.925
ss, 125 C, 1.08 V, 3.0 V    fall 2.384      2.384     2.384     2.282
=========================== ==== ========== ========= ========= ============

The figures agree to every printed digit, because both decks simulate the same
netlist with the same models and time step. The comparison therefore checks
the measuring code, the stimulus, the edges and the sense of the shift, not the
simulator. The static share was not compared with a second method here. Its
denominator is the reference inverter of the contention bench, whose current
the contention bench compares with the square law.

For ma_dfrls_1 the same script times the two CLK-to-Q edges once more at ss,
-40 C, 1.08 V and 3.6 V, where the write of 1 is slowest. Its own deck drives
RESET_B, D and CLK from pulse sources (reset until 2 ns, D high from 3 ns to
33 ns, CLK rising at 10 ns and 50 ns), measures with ``meas`` from CLK's 50 %
level to Q at 90 % or 10 % of VDDH, and reads the same times from its own
waveform file with the crossing code of ``benches/lsdvf4_crosscheck.py``. The
rise is compared with the bench's first write of 1 under the shift of the
write-1 fight, and the fall with the bench's write of 0 under the shift of the
write-0 fight. The tolerance and the check of the shift's sense are those of
the converter. Because the rise and the fall differ by about a factor of two,
a bench that swapped the edges, or doubled or halved one, fails the check, and
the tests in ``tests/test_margins_crosscheck.py`` show both. The netlist is
``build/extracted/ma_dfrls_1.spice``, and the option ``--flop-netlist`` names
another. Before the layout existed it ran on the netlist of the schematic::

   .venv/bin/python benches/margins_crosscheck.py --flop-netlist build/dfrls_margins/cdl/ma_dfrls_1.spice

with its run folder moved to ``build/dfrls_margins/crosscheck_cdl``. The
whole check took 22 s on one core.

=========================== ==== ========== ========= ========= ============
point                       edge bench (ns) own deck  meas (ns) bench
                                            (ns)                unshifted
                                                                (ns)
=========================== ==== ========== ========= ========= ============
ss, -40 C, 1.08 V, 3.6 V    rise 3.161      3.161     3.161     2.040
ss, -40 C, 1.08 V, 3.6 V    fall 1.612      1.611     1.611     1.490
=========================== ==== ========== ========= ========= ============

The own deck uses a time step of at most 10 ps against the bench's 20 ps,
which accounts for the difference in the last digit.

On the extracted netlist of the first layout, the same script, with its run
folder moved to ``build/dfrls_margins/extracted/crosscheck``, gave the
following. The whole check took 33 s on one core and printed "agrees".

=========================== ==== ========== ========= ========= ============
point                       edge bench (ns) own deck  meas (ns) bench
                                            (ns)                unshifted
                                                                (ns)
=========================== ==== ========== ========= ========= ============
ss, -40 C, 1.08 V, 3.6 V    rise 5.460      5.461     5.461     3.209
ss, -40 C, 1.08 V, 3.6 V    fall 2.635      2.634     2.634     2.392
=========================== ==== ========== ========= ========= ============

Planted fault
-------------

Two patches plant a weaker converter, and signoff applies each to a copy as
a ``[[fault]]`` that must fail ``lsdvf4_margins``. The figures below come from
runs of the bench by hand on each patched copy's extracted netlist.

* ``tests/faults/dvf4_fixed_undersized.patch`` plants a fixed size near the
  starting size of DR-1 (M1 and M2 at 1.00 um, M1C and M2C at 1.005 um, M3 at
  0.50/0.40 um). On the revised cell it gave ``lsdvf4_1_failures = 21``, and
  on the cell before the revision 40.
* ``tests/faults/dvf4_one_step_weak.patch`` moves the cell one step down the
  ladder of the sizing study (M1C at 1.80/0.45 um, M3 at 0.30/0.75 um). On the
  cell before the revision it gave 2 failures, at ss and sf, -40 C, 1.08 V and
  3.6 V. On the revised cell it gave 0 failures (slowest rise 2.32 ns), so
  signoff's faults check reports that the fault is not caught. This is a
  listed miss in ``signoff/pending``. The chosen size now lies more than one
  step above failure, which is the case that the second review of the plan
  (R2-4) meant the fixed undersized fault to cover.

What is left out
----------------

* Only ma_lsdvf4_1 and ma_dfrls_1 are swept. The rows of ma_lsdcvs_1 and
  ma_sdfrls_1 stay pending until those cells are built.
* No planted fault guards ``dfrls_1_margins`` yet. The undersized case of the
  flip-flop's sizing study (stacks at 3.60/0.45 um, MPSB at 0.30/0.80 um)
  fails the write of 1 at ss and sf, -40 C, 1.08 V and 3.6 V on the
  schematic, and is the size that such a fault would plant.
* The flip-flop's runs judge the write within a CLK high phase of 24 ns. The
  shortest CLK pulse that writes is left to the characterisation.
* The shift moves the threshold only, not the current factor, width or
  length, and only of the fighting devices. The input and output inverters
  are not shifted.
* The static current 20 ns after an edge is judged against 1 % of the
  reference inverter's. A smaller tail that decays over microseconds is not
  counted.
* The margins of the falling edge beyond 3 sigma were not swept by the bench.
