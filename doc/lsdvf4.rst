ma_lsdvf4_1 schematic sizing
============================

ma_lsdvf4_1 is the DVF4 up-converter (X = A). An input inverter at VDD drives
the DVF4 core, and a thick-oxide inverter at VDDH buffers the core's output, so
the input pin sees only gate capacitance. This page gives the device sizes that
the layout must draw and the schematic runs that chose them. Every result here
comes from schematic runs in ngspice with the kit's corner models. The margins
bench on the extracted cell comes later and is the one that judges the cell.

Circuit
-------

When A rises, the input inverter pulls ``an`` low, and M1 and M1C pull ``out``
down against M3, whose gate ``xi`` is still low. Once ``out`` falls, M4 pulls
``xi`` up and turns M3 off. When A falls, ``an`` rises, and M2 and M2C pull
``xi`` down against M4, so M3 pulls ``out`` back to VDDH. In both states one
device of every fight is off, so the cell draws no static current once it has
switched. M1C and M2C have their gates at VDD and keep ``p`` and ``q`` below VDD
minus a thick-oxide threshold, so M1 and M2 never see VDDH.

Two thin devices keep ``p`` and ``q`` from drifting while they are not driven.
The clamp MCP holds ``p`` at VDD while A is low, and the follower MNQ charges
``q`` to VDD less a threshold while A is high. Both were added after the
stress bench ran on the first layout (section "Revision after the stress
bench" below).

The internal nets are named ``an`` (A inverted) and ``xi`` (the gate of M3)
rather than the architecture's ``a`` and ``x``, because SPICE node names are
not case-sensitive and ``a`` and ``x`` would be shorted to the pins A and X.

The thesis's roles map to SG13G2 devices as the malift architecture gives them
(section "Supplies, corners and devices"):

=========================================== ============= =========
thesis role                                 SG13G2 device minimum L
=========================================== ============= =========
low-Vth NMOS (M1, M2)                       sg13_lv_nmos  0.13 um
high-Vth PMOS (M3, M4)                      sg13_hv_pmos  0.40 um
cascode protecting a thin drain (M1C, M2C)  sg13_hv_nmos  0.45 um
=========================================== ============= =========

Chosen sizes
------------

The hand-written CDL of the cell holds one line per device with its total
width. The layout draws each device as equal parallel fingers, whose split is
given in the section Layout below. LVS merges parallel fingers, so only the
totals are compared.

====== ============ ================ ======= ======= ============ ======
device type         gate, drain,     W total fingers W per finger L (um)
                    source           (um)            (um)
====== ============ ================ ======= ======= ============ ======
MN0    sg13_lv_nmos A, an, VSS       0.74    1       0.74         0.13
MP0    sg13_lv_pmos A, an, VDD       1.12    1       1.12         0.13
M1     sg13_lv_nmos VDD, p, an       2.70    3       0.90         0.13
M1C    sg13_hv_nmos VDD, out, p      2.70    4       0.675        0.45
M2     sg13_lv_nmos an, q, VSS       2.70    3       0.90         0.13
M2C    sg13_hv_nmos VDD, xi, q       2.70    4       0.675        0.45
M3     sg13_hv_pmos xi, out, VDDH    0.30    1       0.30         1.50
M4     sg13_hv_pmos out, xi, VDDH    0.30    1       0.30         0.40
MCP    sg13_lv_pmos A, p, VDD        0.30    1       0.30         0.13
MNQ    sg13_lv_nmos A, VDD, q        0.30    1       0.30         0.13
MN1    sg13_hv_nmos out, X, VSS      1.80    3       0.60         0.45
MP1    sg13_hv_pmos out, X, VDDH     2.80    2       1.40         0.40
====== ============ ================ ======= ======= ============ ======

Every NMOS body is at VSS, the thin PMOS body at VDD and every thick PMOS body
at VDDH. The cell has 24 fingers in all. The output inverter has the size of
the kit's two-finger inverters in thick oxide. Its drive of 50 fF was not
simulated in this study.

How the sizes were judged
-------------------------

The study below chose M1, M1C, M2, M2C and M3. It was run before the revision,
with M4 at 0.30/2.00 um and without MCP and MNQ, and its tables are those of
that run. The same script on the revised CDL is summarised in the section
"Revision after the stress bench".

The script ``benches/lsdvf4_sizing.py`` reads the cell's CDL, writes one
ngspice deck per case and combination into ``build/lsdvf4_sizing/`` and runs it
through the project's ngspice runner (``malift/spice.py``). Every deck uses the
kit's ``mos_tt``, ``mos_ss``, ``mos_sf``, ``mos_fs`` or ``mos_ff`` sections of
both MOS libraries and one thread. Each deck does the following:

* drives A from 0 V to VDD at 2 ns and back at 32 ns, with 100 ps edges,
* loads X with 10 fF,
* simulates, beside the cell, a thick-oxide inverter of the output inverter's
  size (1.80/0.45 um NMOS, 2.80/0.40 um PMOS) on its own VDDH source, with its
  input held at VDD.

A combination passes when all of the following hold:

* X is within 10 % of VSS at the rising edge of A and within 10 % of VDDH at
  its falling edge, so an X that is stuck or inverted fails and is not timed,
* X comes within 10 % of VDDH within 10 ns of the rising edge of A, and within
  10 % of VSS within 10 ns of the falling edge,
* X stays within 10 % of VSS from the start of the run to the rising edge, and
  within 10 % of its new rail from each crossing to the next edge or the end
  of the run,
* the cell's VDDH current, averaged from 20 ns to 21 ns after each edge, is
  below 1 % of the reference inverter's VDDH current in both input states
  (the specification's row ``lsdvf4_static``).

The combinations are every process section (tt, ss, sf, fs, ff), -40 C and
125 C, VDD of 1.08 V and 1.32 V, and VDDH of 3.0 V and 3.6 V, which is the set
of the margins bench in the malift architecture (section "Supplies, corners and
devices"). The combinations that size the cell are those at VDD = 1.08 V with
ss or sf (Design review of the architecture, DR-1 and DR-2). The others are
run for the record.

Ladder of sizes
---------------

M1, M2 and M2C stay at 2.70/0.13 um, 2.70/0.13 um and 2.70/0.45 um, and M4 at
0.30/2.00 um. Each step of the ladder adds one 0.90 um finger to M1C and
doubles the length of M3 (W = 0.30 um), so both sides of the fight move
together. Step 0 puts M3 at the kit's minimum length of 0.40 um instead of
0.375 um.

====== ============== ============== ======================
step   M1C W/L (um)   M3 W/L (um)    combinations passed
====== ============== ============== ======================
0      0.90/0.45      0.30/0.40      10 of 40
1      1.80/0.45      0.30/0.75      39 of 40
2      2.70/0.45      0.30/1.50      40 of 40 (chosen)
3      3.60/0.45      0.30/3.00      40 of 40
====== ============== ============== ======================

Step 2 is chosen. Its slowest rise is 1.50 ns (ss, 125 C, 1.08 V, 3.6 V), its
slowest fall 2.35 ns (ss, 125 C, 1.08 V, 3.0 V), and its largest static current
is 0.023 % of the reference inverter's. Step 3 switches only slightly faster on
the rising edge, and its longer M3 slows the falling edge to 4.29 ns.

The table below gives, for every combination, the verdict and the delay from
the rising edge of A to X at 90 % of VDDH in ns ("never" where X did not get
there within the run, or was not low at the edge). It also holds two fixed cases:

* ``undersized`` is the starting size of DR-1 (M1, M1C, M2 and M2C at 1.00 um,
  M3 at 0.50/0.40 um),
* ``review`` is the second case of the malift architecture (section
  "Converters"), with M3 at 0.30/1.00 um and M1, M1C, M2 and M2C at 1.80 um.

======= ===== ======= ======== ========== ========== ========= ========= ========== =========
process T (C) VDD (V) VDDH (V) step0      step1      step2     step3     undersized review
======= ===== ======= ======== ========== ========== ========= ========= ========== =========
ss      -40   1.08    3.0      FAIL never pass 3.77  pass 1.05 pass 0.91 FAIL never pass 2.22
ss      -40   1.08    3.6      FAIL never pass 8.98  pass 1.42 pass 1.07 FAIL never pass 4.09
ss      -40   1.32    3.0      pass 6.55  pass 0.67  pass 0.52 pass 0.49 FAIL never pass 0.63
ss      -40   1.32    3.6      FAIL 20.23 pass 0.87  pass 0.57 pass 0.53 FAIL never pass 0.78
ss      125   1.08    3.0      FAIL never pass 2.71  pass 1.19 pass 1.02 FAIL never pass 2.01
ss      125   1.08    3.6      FAIL never pass 6.04  pass 1.50 pass 1.17 FAIL never pass 3.59
ss      125   1.32    3.0      pass 9.96  pass 0.86  pass 0.66 pass 0.62 FAIL never pass 0.81
ss      125   1.32    3.6      FAIL 25.30 pass 1.09  pass 0.73 pass 0.66 FAIL never pass 0.99
sf      -40   1.08    3.0      FAIL never pass 3.86  pass 0.92 pass 0.80 FAIL never pass 2.02
sf      -40   1.08    3.6      FAIL never FAIL 10.79 pass 1.24 pass 0.93 FAIL never pass 3.89
sf      -40   1.32    3.0      FAIL 20.96 pass 0.63  pass 0.47 pass 0.44 FAIL never pass 0.59
sf      -40   1.32    3.6      FAIL never pass 0.89  pass 0.52 pass 0.48 FAIL never pass 0.75
sf      125   1.08    3.0      FAIL never pass 2.61  pass 1.06 pass 0.91 FAIL never pass 1.82
sf      125   1.08    3.6      FAIL never pass 6.09  pass 1.33 pass 1.04 FAIL never pass 3.32
sf      125   1.32    3.0      FAIL 18.84 pass 0.81  pass 0.60 pass 0.56 FAIL never pass 0.75
sf      125   1.32    3.6      FAIL never pass 1.07  pass 0.67 pass 0.60 FAIL never pass 0.93
tt      -40   1.08    3.0      FAIL never pass 1.92  pass 0.79 pass 0.71 FAIL never pass 1.36
tt      -40   1.08    3.6      FAIL never pass 4.37  pass 1.00 pass 0.82 FAIL never pass 2.42
tt      -40   1.32    3.0      pass 4.67  pass 0.56  pass 0.44 pass 0.42 FAIL never pass 0.53
tt      -40   1.32    3.6      FAIL 18.98 pass 0.72  pass 0.49 pass 0.45 FAIL never pass 0.65
tt      125   1.08    3.0      FAIL never pass 1.77  pass 0.95 pass 0.83 FAIL never pass 1.45
tt      125   1.08    3.6      FAIL never pass 3.71  pass 1.15 pass 0.94 FAIL never pass 2.32
tt      125   1.32    3.0      pass 7.66  pass 0.73  pass 0.57 pass 0.53 FAIL never pass 0.70
tt      125   1.32    3.6      FAIL 22.77 pass 0.92  pass 0.63 pass 0.57 FAIL never pass 0.84
fs      -40   1.08    3.0      FAIL never pass 1.23  pass 0.70 pass 0.64 FAIL never pass 1.03
fs      -40   1.08    3.6      FAIL never pass 2.42  pass 0.85 pass 0.73 FAIL never pass 1.64
fs      -40   1.32    3.0      pass 1.93  pass 0.52  pass 0.42 pass 0.41 FAIL 22.16 pass 0.50
fs      -40   1.32    3.6      pass 5.06  pass 0.63  pass 0.46 pass 0.43 FAIL never pass 0.58
fs      125   1.08    3.0      FAIL never pass 1.37  pass 0.86 pass 0.77 FAIL never pass 1.21
fs      125   1.08    3.6      FAIL never pass 2.35  pass 1.02 pass 0.86 FAIL never pass 1.75
fs      125   1.32    3.0      pass 3.51  pass 0.68  pass 0.55 pass 0.52 FAIL 20.71 pass 0.65
fs      125   1.32    3.6      pass 9.70  pass 0.82  pass 0.60 pass 0.55 FAIL never pass 0.77
ff      -40   1.08    3.0      FAIL never pass 1.21  pass 0.63 pass 0.58 FAIL never pass 0.96
ff      -40   1.08    3.6      FAIL never pass 2.54  pass 0.77 pass 0.65 FAIL never pass 1.56
ff      -40   1.32    3.0      pass 3.34  pass 0.49  pass 0.39 pass 0.37 FAIL never pass 0.46
ff      -40   1.32    3.6      FAIL 13.20 pass 0.62  pass 0.43 pass 0.40 FAIL never pass 0.56
ff      125   1.08    3.0      FAIL never pass 1.30  pass 0.79 pass 0.70 FAIL never pass 1.12
ff      125   1.08    3.6      FAIL never pass 2.33  pass 0.93 pass 0.79 FAIL never pass 1.63
ff      125   1.32    3.0      pass 5.77  pass 0.64  pass 0.51 pass 0.48 FAIL never pass 0.61
ff      125   1.32    3.6      FAIL 17.50 pass 0.79  pass 0.56 pass 0.51 FAIL never pass 0.73
======= ===== ======= ======== ========== ========== ========= ========= ========== =========

This table and the counts above were made by the run
``.venv/bin/python benches/lsdvf4_sizing.py --mismatch`` from the repository's
top folder, which prints every row and writes the table to
``build/lsdvf4_sizing/table.rst``. With its default of four worker threads
the run took 35 s on an 8-core machine. A rerun with the script's CDL checks
and its start-state and hold checks gave every table on this page unchanged.

Failing cases
-------------

Step 1 is the case one step weaker than the chosen size (M1C at 1.80/0.45 um,
M3 at 0.30/0.75 um). It fails at exactly one combination, sf, -40 C, 1.08 V and
3.6 V, the worst combination named by DR-2. There X reaches 90 % of VDDH
10.79 ns after the edge, just past the 10 ns limit, and the fight has ended by
20 ns, so the static current passes. This failure is narrow, so step 1 is a
weak guard on its own. Extraction adds capacitance to ``xi`` and ``out`` and is
expected to slow it further, but this has not been simulated.

The undersized case fails at all 40 combinations. ``out`` stays at 3.33 V at
ss, 125 C, 1.08 V and 3.6 V, in line with DR-1, and at 3.41 V at sf, -40 C,
1.08 V and 3.6 V, while the cell draws 41 % and 38 % of the reference
inverter's current.

The review case passes all 40 combinations here (slowest rise 4.09 ns at ss,
-40 C, 1.08 V, 3.6 V, and 3.89 ns at sf, -40 C, 1.08 V, 3.6 V). This does not
reproduce the design review's observation that it sticks at sf and -40 C. The
review's run is not available, so the cause (for example a different M4, input
drive or load) is not known.

Local mismatch
--------------

The sweep above moves only global process, temperature and supplies. To cover
local threshold mismatch, the fighting devices of each edge were shifted by a
fixed worst-case amount in the adverse direction at the worst combinations of
the chosen size (sf and ss at -40 C, 1.08 V, 3.6 V, and ss at 125 C, 1.08 V,
3.0 V and 3.6 V):

* on the rising edge of A, M1 and M1C weaker and M3 stronger,
* on the falling edge of A, M2 and M2C weaker and M4 stronger.

The kit's mismatch subcircuits set the PSP instance parameter ``delvto`` to a
Gaussian draw of standard deviation ``delvto_mm / sqrt(m * l * w * 1e12)``, with
``w`` the total width and ``l`` the length in metres, so the sigma scales with
the inverse square root of the gate area in square micrometres. The constants
``delvto_mm`` are 0.0039 V (lv NMOS), 0.0022 V (lv PMOS), 0.007 V (hv NMOS) and
0.0045 V (hv PMOS). The kit's nominal subcircuits fix ``delvto`` at 0 inside and
do not pass it through, so the shift was applied as a DC source in series with
each fighting device's gate, which lowers the gate by the shift. A lower gate
weakens an NMOS and strengthens a PMOS by the same amount as a threshold shift
of that size. Three sigma gives the following shifts:

====== ============== =========
device W/L (um)       3 sigma
====== ============== =========
M1     2.70/0.13      19.7 mV
M1C    2.70/0.45      19.1 mV
M2     2.70/0.13      19.7 mV
M2C    2.70/0.45      19.1 mV
M3     0.30/1.50      20.1 mV
M4     0.30/2.00      17.4 mV
====== ============== =========

The chosen size passes every mismatch run at 3 sigma, and also at 6 and
12 sigma (shifts up to 80 mV), which were run to show the margin. The table
gives the delay of the edge whose fight was shifted, in ns.

Rising edge of A, with M1 and M1C weaker and M3 stronger:

======= ===== ======= ======== ========== ========== ===========
process T (C) VDD (V) VDDH (V) mm_rise_3s mm_rise_6s mm_rise_12s
======= ===== ======= ======== ========== ========== ===========
ss      -40   1.08    3.6      pass 1.60  pass 1.85  pass 2.69
ss      125   1.08    3.0      pass 1.27  pass 1.36  pass 1.60
ss      125   1.08    3.6      pass 1.63  pass 1.79  pass 2.24
sf      -40   1.08    3.6      pass 1.38  pass 1.58  pass 2.21
======= ===== ======= ======== ========== ========== ===========

Falling edge of A, with M2 and M2C weaker and M4 stronger:

======= ===== ======= ======== ========== ========== ===========
process T (C) VDD (V) VDDH (V) mm_fall_3s mm_fall_6s mm_fall_12s
======= ===== ======= ======== ========== ========== ===========
ss      -40   1.08    3.6      pass 1.37  pass 1.39  pass 1.45
ss      125   1.08    3.0      pass 2.37  pass 2.39  pass 2.43
ss      125   1.08    3.6      pass 2.12  pass 2.14  pass 2.20
sf      -40   1.08    3.6      pass 1.22  pass 1.23  pass 1.28
======= ===== ======= ======== ========== ========== ===========

These tables were made by the same run and are written to
``build/lsdvf4_sizing/mismatch_rise.rst`` and
``build/lsdvf4_sizing/mismatch_fall.rst``.

The mismatch runs leave out the following:

* the mismatch of the current factor (``factuo_mm``) and of width and length,
* the input and output inverters,
* any combination other than the four above,
* a statistical (Monte Carlo) run with the kit's ``*_mismatch`` sections.

Second method
-------------

The study reports two kinds of figure, the delay of X after each edge of A and
the cell's static VDDH current as a share of the reference inverter's. Each kind
was compared once with a second method at two combinations: tt, 25 C, 1.2 V and
3.3 V, and the chosen size's slowest rise of the sweep (ss, 125 C, 1.08 V and
3.6 V, taken from the study's stored results). The comparison is meant to catch
a factor of 2 or a swapped edge or sense, not small model differences.

For the delays, the script ``benches/lsdvf4_crosscheck.py`` simulates the cell
in a deck of its own. It includes the CDL as written, drives A with a pulse
source with the study's edges and loads X with the study's 10 fF. It writes
v(A) and v(X) and finds each edge of A from its 10 % and 90 % crossings,
extrapolated back to the start of the ramp. The rise is the delay from the
rising edge of A to X at 90 % of VDDH, and the fall is the delay from the
falling edge of A to X at 10 % of VDDH, which are the study's definitions. X
must be low when A rises and high when A falls, so an inverted X fails. The
same deck also measures both delays with the ngspice ``meas`` command. The
study computes its delays in Python from its own waveform of X rather than
with ``meas``, so its deck and judging code are rerun unchanged at both
combinations. The Python figure must agree within 10 % with the study's figure
and with the ``meas`` figure, and at the second combination also with the
stored result.

===================== ==== ========== =========== ========== ===========
combination           edge study (ns) own deck,   own deck,  stored
(VDD/VDDH)                            Python (ns) meas (ns)  result (ns)
===================== ==== ========== =========== ========== ===========
tt, 25 C, 1.2/3.3 V   rise 0.649      0.649       0.649      not run
tt, 25 C, 1.2/3.3 V   fall 1.394      1.394       1.394      not run
ss, 125 C, 1.08/3.6 V rise 1.499      1.499       1.499      1.499
ss, 125 C, 1.08/3.6 V fall 2.097      2.097       2.097      2.097
===================== ==== ========== =========== ========== ===========

The figures agree to every printed digit, because both decks simulate the same
netlist with the same models and time step. This comparison therefore checks
the measuring code, the stimulus and the sense of the edges, not the simulator.

For the static current, the reference inverter's VDDH current (input at VDD,
output near VDDH) is worked out with the square law. Each device of the
reference inverter is simulated alone in a DC sweep of its gate, at the same
size, corner, temperature and supply. The NMOS has its drain at VDDH, and its
threshold and gain factor come from the steepest tangent of the square root of
its drain current against its gate voltage. The PMOS works in its linear region
in the inverter, so it is swept with its drain 0.1 V below its source, and its
threshold and gain factor come from the steepest tangent of its drain current.
The output voltage at which the two square-law currents are equal is then found
by bisection. The script requires the NMOS to be in saturation at that point,
and in both combinations it is, with the PMOS in its linear region. The ratio of
the hand current to the study's simulated current must lie between 0.6 and 1.6.
The PMOS threshold is given as a magnitude.

===================== ======= ========= ======= ========= ======== ======= ========= =====
combination           NMOS Vt NMOS gain PMOS Vt PMOS gain hand out hand    simulated ratio
(VDD/VDDH)            (V)     (uA/V2)   (V)     (uA/V2)   (V)      current current
                                                                   (uA)    (uA)
===================== ======= ========= ======= ========= ======== ======= ========= =====
tt, 25 C, 1.2/3.3 V   0.528   549       0.651   358       3.04     123.9   113.7     1.09
ss, 125 C, 1.08/3.6 V 0.520   325       0.597   258       3.49     51.0    49.9      1.02
===================== ======= ========= ======= ========= ======== ======= ========= =====

Every comparison passes at both combinations. The hand output voltages were not
compared with the simulation. The cell's own static current, the numerator of
the share, was not compared with a second method, and neither were the delays
at any other combination or step.

These figures were made by the run ``.venv/bin/python
benches/lsdvf4_crosscheck.py`` from the repository's top folder. It prints each
figure as ``name = number``, keeps its decks and logs under
``build/lsdvf4_crosscheck/`` and exits with a non-zero status when a comparison
fails or a measurement or waveform is missing. It took about 1 s on two
threads on the same 8-core machine, and it needs the study's stored results. Its unit tests run without
ngspice in well under a second:

.. code-block:: sh

   .venv/bin/python -m pytest tests/test_lsdvf4_crosscheck.py

Revision after the stress bench
-------------------------------

The stress bench (see Device stress) found two faults on the extracted first
layout. When A rose, ``out`` fell by VDDH and coupled ``xi`` to -0.22 V while
M2 was already off, so M3 saw up to 106.8 % of VDDH. With A low, ``p`` was held
by leakage alone and its operating point at ss and -40 C lay at 1.50 V with VDD
at 1.08 V, so M1 saw 139 % of VDD. The cell was revised in three ways:

* M4 went from 0.30/2.00 um to 0.30/0.40 um, so it pulls ``xi`` up sooner,
* MCP (sg13_lv_pmos, 0.30/0.13 um, gate A) holds ``p`` at VDD while A is low
  and is off while M1 pulls ``p`` to ``an``,
* MNQ (sg13_lv_nmos, 0.30/0.13 um, gate A, drain VDD) charges ``q`` towards VDD
  less a threshold while A is high, which also lifts ``xi`` through M2C as
  soon as A rises.

A first candidate held ``q`` at VDD with a PMOS clamp gated by ``an``. On the
extracted layout the rising edge of ``an`` then kicked ``q`` to 112.7 % of VDD
through M2's gate-drain capacitance, so the follower MNQ replaced it. The
candidates were tried on the extracted netlist with its devices edited, and
the chosen one was then drawn. A design review of the change worked cases
through it (Design review, section "Review of the revision").

On the revised layout the stress rows pass at every corner (worst 104.3 % of
VDD and 100.7 % of VDDH) with the bench's 20 ps largest step, and the
thin-oxide row fails at the slow and cold corners with a finer step. The
margins bench counts no failure, and the contention rows pass (see Device
stress, Margins bench and Contention bench). The revision costs two thin
devices in the 1.2 V section and leaves the cell 25 sites wide.

The sizing script on the revised CDL, run as
``.venv/bin/python benches/lsdvf4_sizing.py --mismatch`` (44 s on 8 cores),
gave the following counts over the 40 combinations of the schematic sweep.

============ ============================== ===========================
case         before the revision            revised
============ ============================== ===========================
step0        10 of 40                       30 of 40
step1        39 of 40                       40 of 40
step2        40 of 40 (chosen)              40 of 40 (chosen)
step3        40 of 40                       40 of 40
undersized   0 of 40                        21 of 40
review       40 of 40                       40 of 40
============ ============================== ===========================

On the schematic, the chosen step's slowest rise is now 1.24 ns (ss, 125 C,
1.08 V, 3.6 V) and its slowest fall 2.43 ns (sf, 125 C, 1.08 V, 3.6 V). Step 1
no longer fails anywhere, so the chosen size now lies more than one ladder step
above failure. The fault that plants step 1 is therefore no longer caught by
the margins bench, which ``signoff/pending`` lists. The fixed undersized case
still fails, and its fault is caught.

Layout
------

The generator ``malift/cells/ma_lsdvf4_1.py`` draws the cell in the
double-height template (see the template page). It reads the kit's rules and
layers from the PDKMaster technology of c4m-pdk-ihpsg13g2, takes each finger's
gate and Activ overhangs from PDKMaster's own device layout, and composes the
cell with klayout.db. c4m-flexcell was not used for this cell, because its
canvas builds single-height cells with one supply and cannot hold a 3.3 V
NWell island with its own ThickGateOx region and VDDH strap.

The cell is 25 sites wide (12.00 by 7.56 um, 90.72 um\ :sup:`2`, the figure
``ma_lsdvf4_1.area_um2`` of ``signoff run signoff/malift.toml``). The thin
devices sit at the left: the input inverter and M2 in the lower half, M1 in
the upper half, and MCP and MNQ in one row above the VDD rail in the upper
half, MCP in the 1.2 V NWell and MNQ in the PWell to its right. M2C (lower) and M1C (upper) follow under ThickGateOx, with
their gates tied to the VDD rail through poly contacts in the gap between the
1.2 V NWell and the 3.3 V island. The island holds M4 and MP1 below the VDD
rail, M3 above it, and the VDDH tie, which reaches the Metal3 strap through a
Via1 and Via2 stack. The thick NMOS fingers are 0.675 um (M1C, M2C) and
0.60 um (MN1) wide rather than 0.90 um, the widest NMOS finger the study
allowed, because the thick NMOS Activ must keep NW.d1 (0.62 um) from the
island, and the island needs room for MP1's 1.40 um fingers below the VDD rail
and M3 above it. MP1's fingers run
under the VDD rail and are contacted below it only.

``signoff run signoff/malift.toml`` passes the cell's drc, abutment, lvs, pex,
lef, original and logic items, and the template check
(``make templatecheck``) passes all its items. The benches of the project
(contention, margins and stress) run on the extracted cell.

What was not run
----------------

These are schematic runs. The following were not part of this study:

* the extracted cell, which the margins bench judges,
* the drive of the output inverter into 50 fF and the input capacitance of A,
* the voltages across each device, which the stress bench checks,
* the fault that deletes M4, which the contention bench catches.

Running it again
----------------

From the repository's top folder, run the sweep with:

.. code-block:: sh

   .venv/bin/python benches/lsdvf4_sizing.py --mismatch

The script refuses to run when the CDL no longer holds step 2 of the ladder,
when its port list is not ``X A VDD VDDH VSS`` (the order in which the deck
connects the cell), when a device that the deck sizes or measures is missing,
and when the file is malformed (a repeated port, a missing ``.ENDS``, a
``*.PININFO`` line that does not match the ports, a device line that is cut off
or carries a parameter other than ``w``, ``l`` and ``ng=1``). It stops with ``FAIL`` and a non-zero status on any
ngspice error, failed measurement, missing waveform or unreadable value.
Every deck and its log stay in its own folder under ``build/lsdvf4_sizing/``.
The ngspice runner takes the kit from ``$PDK_ROOT`` and stops when the kit is
not there. The unit tests of the judging code and the runner run in about a
second:

.. code-block:: sh

   .venv/bin/python -m pytest tests/test_lsdvf4_sizing.py tests/test_spice.py

Supply sequencing
-----------------

The figures of this section are of the revised cell, with M4 at 0.30/0.40 um
and the clamps MCP (a thin PMOS from VDD to ``p`` with its gate at A) and MNQ (a
thin NMOS from VDD to ``q`` with its gate at A). A figure given as before the
revision is of the cell with M4 at 0.30/2.00 um and without the clamps, from the
run of the same script with the same options at commit b594934 with this bench
added.

The script ``benches/sequencing.py`` finds the current that ma_lsdvf4_1 draws
from each supply while the other supply is at 0 V, in both input states. It
reads the extracted netlist ``build/extracted/ma_lsdvf4_1.spice`` and runs it at
the two corners of the specification, tt at 25 C with VDD = 1.2 V and
VDDH = 3.3 V, and ss at 125 C with VDD = 1.08 V and VDDH = 3.0 V. The supply
that is off is held at 0 V by a source, so a current that the cell drives into
it is measured rather than charging a floating rail. A high means that A is
held at the corner's VDD by an outside driver, also while VDD is at 0 V.

Each case is solved in two ways:

* a DC operating point (``op``),
* a transient that starts with every node at 0 V, ramps the powered supply and
  A from 0 V in 10 ns, and holds them to 1 us. The currents are averaged over
  the last 100 ns, and X, ``out`` and ``xi`` are read at 1 us.

Every current in the tables flows into the cell's pin from its source, so the
supply that powers the cell shows a positive current. A negative current at
the supply held at 0 V means that the cell feeds that supply. The script fails
a case when a current of the transient differs from that of the operating
point by more than 10 % of the latter or 1 nA, whichever is larger, or when X
differs by more than 0.1 V. It prints ``out`` and ``xi`` without comparing
them, because a node that only leakage holds (``out`` with VDD off) has not
settled after 1 us. The four pin currents of each solution must also sum to
zero within 0.1 % of the largest or 10 fA, which catches a source read with
the wrong sign.

==================== ====== ========== ========= ========== ====== ======= ======
case                 method VDD (uA)   VDDH (uA) A (uA)     X (V)  out (V) xi (V)
==================== ====== ========== ========= ========== ====== ======= ======
tt, VDDH off, A low  op     0.2096     -0.2094   -1.894e-05 0.000  0.533   0.000
tt, VDDH off, A low  tran   0.2096     -0.2094   -1.898e-05 -0.000 0.533   0.000
tt, VDDH off, A high op     0.5273     -0.5271   2.057e-05  0.000  0.000   0.494
tt, VDDH off, A high tran   0.5273     -0.5271   2.057e-05  0.042  -0.000  0.494
tt, VDD off, A low   op     -2.74e-07  2.826e-06 -1.208e-10 0.000  3.214   3.120
tt, VDD off, A low   tran   -0.0001126 181.2     2.154e-05  1.023  1.495   3.300
tt, VDD off, A high  op     -6.119e-06 2.868e-06 2.64e-05   0.000  3.213   3.121
tt, VDD off, A high  tran   1.116e-06  181.1     2.668e-05  1.013  1.495   3.300
ss, VDDH off, A low  op     0.139      -0.1389   -6.129e-06 0.000  0.458   0.000
ss, VDDH off, A low  tran   0.139      -0.1389   -6.155e-06 -0.000 0.458   -0.000
ss, VDDH off, A high op     0.268      -0.2671   4.049e-06  0.000  0.000   0.422
ss, VDDH off, A high tran   0.268      -0.2672   4.06e-06   0.020  -0.000  0.422
ss, VDD off, A low   op     -1.908e-05 0.000246  -5.28e-10  0.000  2.915   2.833
ss, VDD off, A low   tran   -0.0001195 98.47     2.999e-05  1.315  1.393   3.000
ss, VDD off, A high  op     -2.488e-05 0.0002772 5.361e-06  0.000  2.907   2.832
ss, VDD off, A high  tran   2.415e-05  98.43     8.057e-06  1.298  1.393   3.000
==================== ====== ========== ========= ========== ====== ======= ======

This table was made by the run ``.venv/bin/python benches/sequencing.py --run
build/sequencing_rev/main`` from the repository's top folder, which prints
every figure as ``name = number`` (for example ``tt_vddh_off_a_low_i_vdd_ua``,
with ``_tran`` after the case for the transient) and writes the table to
``build/sequencing_rev/main/table.rst``. The run exits with status 1, because
the four cases with VDD at 0 V fail the comparison, as explained below. With
two ngspice processes at a time it took 6.6 s for all 48 cases, the extra ones
included, on an 8-core machine.

VDDH at 0 V
~~~~~~~~~~~

With VDDH at 0 V, VDD feeds VDDH in both input states. The sign follows from
the circuit.

With A low, the input inverter holds ``an`` at VDD, M1 and the clamp MCP hold
``p`` near VDD, and M1C passes it to ``out`` less its threshold, so ``out`` is
0.533 V at tt and 0.458 V at ss. ``out`` is the drain of M3, whose source and
NWell are at VDDH. M3 therefore conducts from ``out`` into VDDH, with ``out``
acting as its source and its gate ``xi`` at 0 V, and its p+ drain junction is
forward biased by the same voltage. VDD sources the current and VDDH sinks it,
and almost none of it returns through VSS. Both methods give this sign and
agree to the printed digits, 0.210 uA at tt and 0.139 uA at ss (0.193 uA and
0.129 uA before the revision).

With A high, ``an``, ``p`` and ``out`` are low, and MNQ, whose gate A is high,
charges ``q`` to VDD less its threshold. M2 is off, because its gate ``an`` is
low, and M2C passes ``q`` on to ``xi`` less its own threshold, so ``xi`` is
0.494 V at tt and 0.422 V at ss. ``xi`` is the drain of M4, whose source and
NWell are at VDDH. M4 therefore conducts from ``xi`` into VDDH, with ``xi``
acting as its source and its gate ``out`` at 0 V, and its p+ drain junction is
forward biased by the same voltage. The current flows from VDD through MNQ,
``q``, M2C, ``xi`` and M4 into VDDH, so VDD sources it and VDDH sinks it. Both
methods give this sign and agree within 0.01 %, 0.527 uA at tt and 0.267 uA at
ss. This feed is larger than the one with A low, although ``xi`` sits lower
than ``out`` does there, mainly because M4 (0.30/0.40 um) is much shorter than
M3 (0.30/1.50 um). Before the revision, ``xi`` was held in this state only by
leakage, and less than 1 nA flowed in any pin.

The larger feed, 0.527 uA at tt with A high, is about 140 times smaller than
the 74 uA of the case in Design review of the architecture, DR-3, in which a
thick PMOS supplied from VDD inside the 3.3 V island fed VDDH through its
junctions. ma_lsdvf4_1 has no such device. Both of its feeds pass through a
thick cascode (M1C or M2C) whose gate is at VDD, so ``out`` and ``xi`` can rise
only to VDD less the cascode's threshold, which keeps M3 and M4 near their
thresholds.

VDD at 0 V
~~~~~~~~~~

With VDD at 0 V, M1C and M2C have their gates at 0 V and are off, so VDDH
does not feed VDD. At most 0.12 nA flows into or out of VDD in any case, and
A draws at most 30 pA. The clamps take no part. With A low, the gates of MCP
and MNQ and the source of MCP are at 0 V, so both are off. With A high, MNQ
ties ``q`` to VDD at 0 V and MCP is off, and the VDDH current of the transient
agrees with that of the case with A low within 0.2 %.

The same fact leaves the core without a driven state. ``out`` and ``xi`` are
held only by M3, M4 and the leakage of M1C and M2C, so the pair can settle
with either node high. The operating point lands between these two states,
with both nodes near VDDH (``out`` at 3.21 V and ``xi`` at 3.12 V at tt), where
M3 and M4 are nearly off and VDDH draws 2.8 pA (33 pA before the revision).
The transient after the 10 ns ramp ends instead with ``xi`` at VDDH and
``out`` at 1.50 V (tt) or 1.39 V (ss), against 1.72 V and 1.65 V before the
revision. The output inverter then conducts from VDDH to VSS, 181.2 uA at tt
and 98.5 uA at ss against 125.5 uA and 59.8 uA before the revision, and X sits
at 1.02 V and 1.31 V (0.22 V and 0.17 V before). Since the clamps take no
part, the larger current comes with the shorter M4, which leaves ``out`` lower.
These four cases fail the comparison.

The state that the transient reaches depends on how long you wait and, in the
revised cell, hardly on the ramp. Two further runs show this. The table gives
the case with A low. The case with A high agrees within 0.3 % in the VDDH
current wherever that current is above 1 nA, and within 0.03 V in X.

=============================== ===== ===== ====== ===== ======= ========= ========== ===========
ramp and hold options           ramp  hold  corner X (V) out (V) VDDH (uA) X before   VDDH before
                                                                           (V)        (uA)
=============================== ===== ===== ====== ===== ======= ========= ========== ===========
(none)                          10 ns 1 us  tt     1.023 1.495   181.2     0.218      125.5
(none)                          10 ns 1 us  ss     1.315 1.393   98.47     0.167      59.82
``--ramp 1e-6 --hold 1e-5``     1 us  10 us tt     1.035 1.494   181.3     0.000      2.5e-06
``--ramp 1e-6 --hold 1e-5``     1 us  10 us ss     1.425 1.388   98.67     0.148      55.57
``--hold 1e-2``                 10 ns 10 ms tt     1.936 1.455   183.4     0.251      133.5
``--hold 1e-2``                 10 ns 10 ms ss     3.000 0.019   4.9e-05   3.000      4.9e-05
=============================== ===== ===== ====== ===== ======= ========= ========== ===========

The rows with options come from the runs ``.venv/bin/python
benches/sequencing.py --no-extra --ramp 1e-6 --hold 1e-5 --run
build/sequencing_rev/ramp_1us`` and ``.venv/bin/python benches/sequencing.py
--no-extra --hold 1e-2 --run build/sequencing_rev/hold_10ms``, which took 1.0 s
and 0.9 s and also exit with status 1. The columns marked before give the
figures of the same options before the revision. Before the revision the 1 us
ramp brought X up low at tt, with 2.5 pA from VDDH. In the revised cell it ends
in the same state as the 10 ns ramp at both corners. With VDD at 0 V, X can
therefore come up high (ss after 10 ms, X at VDDH although A is low) or in
between. In every other row the
output inverter draws 98 to 183 uA from VDDH per cell (55 to 134 uA before the
revision), still 183.4 uA after 10 ms at tt. No supply is fed, so this is not
the path of DR-3, but the current is larger than the 74 uA of that case, and
every converter in a block adds its own. The case is open. The bench has not
simulated VDDH ramping while VDD is already up, the order in which M1 and M2
are expected to set the pair before the output inverter sees it.

Extra cases
~~~~~~~~~~~

The same run also holds the powered supply at its fast value (VDD = 1.32 V or
VDDH = 3.6 V, with A high at 1.32 V) at every process section, -40 C and
125 C. These cases are printed with names that begin with ``extra_`` and are
written to ``build/sequencing_rev/main/extra.rst``. The table gives the current
fed into VDDH with VDDH off in both input states, and the VDDH current and X
with VDD off and A low.

======= ===== ================= ================= ================ ================== =========
process T (C) fed into VDDH,    fed into VDDH,    VDDH, VDD off,   VDDH, VDD off,     X, VDD off,
              VDDH off, A low   VDDH off, A high  op (uA)          tran (uA)          tran (V)
              (uA, op and tran) (uA, op and tran)
======= ===== ================= ================= ================ ================== =========
tt      -40   0.3109            0.7373            2.11e-07         259.0              0.925
tt      125   1.516             2.582             0.00109          194.8              1.403
ss      -40   0.1055            0.1640            2.56e-07         214.1              0.998
ss      125   0.8579            1.337             0.000323         164.0              1.437
sf      -40   0.2649            0.7185            3.61e-07         263.4              1.318
sf      125   1.226             2.402             0.000138         197.3              1.729
fs      -40   0.3629            0.7658            2.56e-07         251.0              0.667
fs      125   1.868             2.881             0.00254          190.9              1.126
ff      -40   0.6990            2.127             1.47e-06         310.3              0.907
ff      125   2.456             4.487             0.00364          230.7              1.504
======= ===== ================= ================= ================ ================== =========

The feed into VDDH grows with temperature and VDD and reaches 4.49 uA at ff and
125 C with A high (``extra_worst_off_supply_fed_ua``), 16 times below DR-3's
case. With A low it reaches 2.46 uA there, against 2.30 uA before the revision.
Every extra case with VDD off fails the comparison in the same way as at the
specification's corners, with up to 310.3 uA from VDDH at ff and -40 C
(``extra_worst_powered_supply_ua``), against 203.4 uA, also at ff and -40 C,
before the revision. At sf and 125 C the operating point with A low lands in
the other state, with X at VDDH and ``out`` at 0.022 V, while the transient
ends with X at 1.73 V. The case ``extra_fs_125c_vddh_off_a_high``, which failed
before the revision because ``xi`` was still rising by leakage after 1 us, now
passes, because MNQ and M2C hold ``xi`` at 0.600 V in both methods. At most
0.71 nA flows into or out of VDD with VDD off, and at most 0.32 nA into A, in
every extra case.

Comparison of the two methods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each figure of this section has two methods, the operating point and the
transient from the powered-down state, and their tolerance is stated above.
The sense of every current was also worked out by hand above (VDD sources and
VDDH sinks with VDDH off in both input states, nothing feeds VDD with VDD off),
and both methods agree with it. Where the two methods disagree (VDD off),
neither is taken as the answer, and the disagreement is the result. The unit
tests run the script in ngspice on a network of resistors whose currents are
worked out by hand (1.8 uA from VDD and 1.2 uA into VDDH with VDDH off, 3.3 uA
into VDD with VDD off), which checks the script's sign convention to 0.1 %.

What the bench did not run
~~~~~~~~~~~~~~~~~~~~~~~~~~

The following were not simulated:

* a supply that is off and left floating, which the cell would charge instead
  of feeding a source at 0 V,
* both supplies ramping together or one after the other, and VDDH ramping
  while VDD is already up,
* ramps other than 10 ns and 1 us, and holds other than 1 us, 10 us and 10 ms,
* NWell diodes to the substrate, which the extracted netlist does not hold
  (in every case here they are at zero or reverse bias),
* local mismatch, which may decide the state that the pair reaches with VDD at
  0 V,
* the inner nodes ``an``, ``p`` and ``q``, which are not printed.

The bench has no row in the sign-off yet, and its result is not judged by
``signoff``.

From the repository's top folder, run the bench and its unit tests with:

.. code-block:: sh

   .venv/bin/python benches/sequencing.py
   .venv/bin/python -m pytest -q tests/test_sequencing.py

The script stops with ``FAIL`` and status 1 when the netlist is missing or has
other ports than ``X A VDD VDDH VSS`` or no net ``out`` or ``xi``, and on any
ngspice error, missing or unreadable value. It keeps every deck and log in its
own folder under ``build/sequencing/``, or under the folder given with
``--run``. The unit tests take about 1 s, one of them with ngspice.
