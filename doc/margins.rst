Margins bench
=============

Every ratioed fight in malift sets a 1.2 V gate drive against a 3.3 V PMOS. Its
worst case is slow NMOS at -40 C, VDD 1.08 V and VDDH 3.6 V, which neither
corner of the specification reaches (malift architecture, section "Supplies,
corners and devices", and DR-2 of the design review). The margins bench
therefore sweeps process, temperature and both supplies on the extracted cell,
and counts the combinations in which the cell fails.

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

* Only ma_lsdvf4_1 is swept. The rows of ma_lsdcvs_1, ma_dfrls_1 and
  ma_sdfrls_1 stay pending until those cells are built.
* The shift moves the threshold only, not the current factor, width or
  length, and only of the fighting devices. The input and output inverters
  are not shifted.
* The static current 20 ns after an edge is judged against 1 % of the
  reference inverter's. A smaller tail that decays over microseconds is not
  counted.
* The margins of the falling edge beyond 3 sigma were not swept by the bench.
