Contention bench
================

A thick-oxide inverter at VDDH whose input is a 1.2 V high has both of its
devices on, so it draws a static current from VDDH. The contention bench shows
that current, predicts it with the long-channel argument of the Voltage Scaling
lecture, and sets the static VDDH current of each converter beside it. A
converter is meant to remove exactly this current, so its own static current
must be a small share of the inverter's.

The lecture is "Design and Analysis of VLSI Subsystems, Lecture 67: Voltage
Scaling", the slide at 11:15, where an inverter at VDDL drives an inverter at
VDDH and its PMOS and NMOS are both on.

How the bench works
-------------------

The bench is ``benches/contention.py``. signoff runs it as the ``[[bench]]``
named ``contention`` in ``signoff/malift.toml``, on the netlist that
``signoff extract`` writes. It runs once for each corner of the configuration
and each combination of the specification's ``at`` list (-40 C and 125 C,
VDDH of 3.0 V and 3.6 V), so twelve runs in all. The corner sets the process
and VDD, and the combination sets the temperature and VDDH. Each run writes one
ngspice deck, which holds the following:

* the reference inverter, an ``sg13_hv_nmos`` of 1.80/0.45 um and an
  ``sg13_hv_pmos`` of 2.80/0.40 um (the size of the output inverter of
  ma_lsdvf4_1), on its own VDDH source with its input at VDD,
* the extracted ma_lsdvf4_1 twice, with A at 0 V and at VDD, each on its own
  VDDH source,
* the inverter's NMOS alone, swept in gate voltage with its drain at VDDH, and
  its PMOS alone, swept with its drain 0.1 V below its source.

An operating point gives the three static currents. The bench refuses a run in
which X of a converter is not within 10 % of the rail that A selects, or in
which the inverter's output is not above VDD, because then the current would
belong to a different state.

The prediction fits a square-law threshold and gain factor to each device's
sweep, at the steepest tangent of the square root of the NMOS current and of
the PMOS current in its linear region. It then finds the output voltage at
which the NMOS, with its gate at VDD, and the PMOS, with its gate VDDH - VDD
below its source, carry the same current. The NMOS must be in saturation at
that point, as the lecture's argument assumes, or the bench fails.

The bench prints these figures:

======================= ======================================================
figure                  meaning
======================= ======================================================
``inv_static_ua``       simulated VDDH current of the reference inverter (uA)
``inv_predicted_ua``    the square-law prediction of that current (uA)
``inv_over_prediction`` simulated over predicted current
``lsdvf4_over_inv``     the larger VDDH current of ma_lsdvf4_1 in its two
                        input states, over the inverter's
======================= ======================================================

The specification's rows are ``contention_shown`` (at least 1 uA),
``contention_predicted`` (0.6 to 1.6) and ``lsdvf4_static`` (at most 0.01).

Results
-------

The figures below were made by
``signoff sim signoff/malift.toml contention margins stress -j 3 --out
build/sim_mnq`` on the extracted netlist of the revised layout (M4 at
0.30/0.40 um, with the clamps MCP and MNQ, see ma_lsdvf4_1 schematic sizing,
section "Revision after the stress bench"). The runs at the cold corner repeat
those of the slow corner, because both are ss at 1.08 V and the ``at`` list
sets the temperature and VDDH.

=========== ====== ======== ========= ========= ========== =================
process,    T (C)  VDDH (V) inverter  predicted simulated  ma_lsdvf4_1 over
VDD (V)                     (uA)      (uA)      over       inverter
                                                predicted
=========== ====== ======== ========= ========= ========== =================
tt, 1.20    -40    3.0      134.1     160.8     0.834      1.9e-10
tt, 1.20    -40    3.6      142.7     173.1     0.825      5.8e-10
tt, 1.20    125    3.0      87.2      90.4      0.964      2.4e-06
tt, 1.20    125    3.6      92.2      95.8      0.962      2.5e-06
ss, 1.08    -40    3.0      68.3      74.6      0.915      3.2e-10
ss, 1.08    -40    3.6      73.8      81.7      0.903      3.9e-10
ss, 1.08    125    3.0      46.6      47.4      0.982      1.5e-06
ss, 1.08    125    3.6      49.9      51.0      0.978      1.6e-06
=========== ====== ======== ========= ========= ========== =================

Every row passes at every run. The least inverter current is 46.6 uA, the
ratio lies between 0.825 and 0.982, and ma_lsdvf4_1 draws at most
2.5e-06 of the inverter's current (0.23 nA at tt, 125 C and 3.6 V). Before the
revision the cell drew up to 3.7e-05 (3.3 nA at tt, 125 C and 3.0 V), in the
run ``signoff sim signoff/malift.toml contention margins --out build/sim_cm``
on the layout of that time. At
-40 C the square law predicts up to 21 % more current than ngspice gives. The
cause of that difference was not studied.

The bench's own tests are in ``tests/test_contention.py``. Among them, one runs
the whole bench at the typical corner on the extracted netlist.

Planted fault
-------------

The patch ``tests/faults/dvf4_feedback_deleted.patch`` is the specification's
fault "DVF4 feedback transistor deleted". It removes M4 from the CDL and from
the layout. With A high, ``xi`` then floats low, M3 stays on and VDDH drives a
static current into the pull-down. signoff applies it to a copy as the
``[[fault]]`` of the same name, which must fail ``lsdvf4_static``. A run of the
bench by hand on the patched copy's extracted netlist of the revised layout,
at the slow corner (ss, 125 C, 1.08 V, 3.0 V), gave ``lsdvf4_over_inv =
0.116`` (5.4 uA with A high), against 1.5e-06 without the fault. On the layout
before the revision the same run gave 0.247 (11.5 uA).

What is left out
----------------

* ma_lsdcvs_1 is not built, so the row ``lsdcvs_static`` stays pending.
* The operating point is the only static state that the bench reads. The
  current that ma_lsdvf4_1 draws shortly after an edge, while ``xi`` still
  settles, is judged by the margins bench 20 ns after each edge.
