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
M4     sg13_hv_pmos out, xi, VDDH    0.30    1       0.30         2.00
MN1    sg13_hv_nmos out, X, VSS      1.80    3       0.60         0.45
MP1    sg13_hv_pmos out, X, VDDH     2.80    2       1.40         0.40
====== ============ ================ ======= ======= ============ ======

Every NMOS body is at VSS, the thin PMOS body at VDD and every thick PMOS body
at VDDH. The cell has 22 fingers in all. The output inverter has the size of
the kit's two-finger inverters in thick oxide. Its drive of 50 fF was not
simulated in this study.

How the sizes were judged
-------------------------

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
the upper half. M2C (lower) and M1C (upper) follow under ThickGateOx, with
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
(``make templatecheck``) passes all its items. The extracted cell has not yet
been simulated by any bench of the project.

What was not run
----------------

These are schematic runs. The following were not part of this study:

* the extracted cell, which the margins bench judges once that bench is built,
* the drive of the output inverter into 50 fF and the input capacitance of A,
* the voltages across each device, which the stress bench checks,
* the fault that deletes M4.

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
