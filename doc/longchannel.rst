Long-channel delay comparison
=============================

The longchannel bench sets the delay scaling of the square law beside the
delay of an SG13G2 inverter simulated in ngspice. The lecture "Design and
Analysis of VLSI Subsystems, Lecture 67: Voltage Scaling" (M. Rao, IIIT
Bangalore) equates the long-channel saturation current (beta/2)(VDD - Vt)^2
with the current that moves the load's charge C VDD (slide "VDD Impact on Power
and delay", slide time 02:25). The delay then scales with the factor
VDD / (VDD - Vt)^2. On the slide "Different VDD" (slide time 06:15) the lecture
evaluates this factor with Vt = 0.3 V at 1.2, 1.0 and 0.8 V and gets 1.48, 2.04
and 3.2.

The bench recomputes these raw factors, normalises them to 1.2 V and compares
them with the ngspice delays, normalised to 1.2 V in the same way. A raw factor
is in 1/V and has meaning only as a ratio between supplies, so it is printed
for reference and never compared with a normalised delay (Design review of the
architecture, DR-8). The bench is a report, as the malift architecture gives it
(section "Benches and studies"), and judges no figure against a limit.

Running the bench
-----------------

You run the bench from the top folder of the repository, with ``PDK_ROOT``
naming the folder that holds ``ihp-sg13g2``::

   .venv/bin/python benches/longchannel.py

The script reads the inverter's sizes from the kit, writes one deck per supply
and runs the three decks one after another through the project's ngspice runner
(``malift/spice.py``), with one thread each. Each deck and its log are kept in
``build/longchannel/vdd_1p20/``, ``vdd_1p00/`` and ``vdd_0p80/``. The script
prints the table, then every figure as a ``name = number`` line, and writes the
same table to ``build/longchannel/table.rst``.

The script exits with 1 after a ``FAIL`` line in the following cases:

* the kit or its ``sg13g2_inv_1`` cannot be read, or the cell holds other
  devices than one ``sg13_lv_nmos`` and one ``sg13_lv_pmos`` with gate A and
  drain Y,
* ngspice reports an error or a failed measurement,
* a measurement is missing, is not a finite number, or is a delay that is not
  positive,
* the inverter's output is not within 5 % of VDD of its rail before each input
  edge and at the end of the run.

The inverter
------------

The sizes are read from ``sg13g2_inv_1`` in the kit's CDL
(``libs.ref/sg13g2_stdcell/cdl/``) on every run. The kit's cell is not copied
into the project, and the deck holds only the two devices.

================= ==============================================================
item              value
================= ==============================================================
NMOS              sg13_lv_nmos, W = 0.74 um, L = 0.13 um, one finger
PMOS              sg13_lv_pmos, W = 1.12 um, L = 0.13 um, one finger
load              four inverters of the same size on the output, their own
                  outputs open
input             ideal ramp with a 20 to 80 % time of 50 ps at every VDD
                  (83 ps for the full swing), rising at 1 ns and falling at 3 ns
corner            ``mos_tt`` of ``cornerMOSlv.lib``, 25 C
transient         5 ns, largest time step 1 ps
delay             mean of the output's fall and rise delays, each from 50 % of
                  VDD at the input to 50 % of VDD at the output
================= ==============================================================

The devices are simulated without layout, so the delays contain no wiring
capacitance and no parasitics of an extracted cell.

Results
-------

The table below was pasted from the output of the following run, on a machine
with 8 cores (``nproc``), with ``PDK_ROOT`` set to the kit's folder. The run
took 2.0 s of wall-clock time, measured with the shell's ``time`` around the
command::

   .venv/bin/python benches/longchannel.py

The ratio is the normalised ngspice delay divided by the normalised factor.

======= ================ ================= ================== ================ =====
VDD (V) raw factor (1/V) normalised factor ngspice delay (ps) normalised delay ratio
======= ================ ================= ================== ================ =====
1.20    1.48             1.00              56.9               1.00             1.000
1.00    2.04             1.38              73.9               1.30             0.942
0.80    3.20             2.16              117.7              2.07             0.957
======= ================ ================= ================== ================ =====

The same run printed the rise and fall delays of the output as
``delay_rise_ps_*`` and ``delay_fall_ps_*`` (60.5 ps and 53.4 ps at 1.2 V,
78.6 ps and 69.2 ps at 1.0 V, 123.3 ps and 112.2 ps at 0.8 V).

Reading the result
------------------

From 1.2 V to 0.8 V the square law with the lecture's Vt = 0.3 V predicts that
the delay grows 2.16 times, and ngspice gives 2.07 times. The simulated delay
grows 6 % less than the square law at 1.0 V and 4 % less at 0.8 V. The
current of the 0.13 um devices therefore falls less at a low supply than
(VDD - Vt)^2 says, which is the direction in which velocity saturation moves
it. The fixed input ramp also adds a part of the delay that does not scale
with VDD.

The close agreement depends on the lecture's threshold. The malift architecture
gives about 0.37 V as the planning figure for the sg13_lv_nmos threshold
(section "Supplies, corners and devices"), which the project's device bench has
not measured yet. With Vt = 0.37 V the same formula gives normalised
factors of 1.45 at 1.0 V and 2.48 at 0.8 V, and the normalised ngspice delays
of the run above fall short of them by 10 % and 17 %. These four figures were
computed by hand from the formula and the table, and no run of the bench uses
Vt = 0.37 V. The square law with Vt = 0.3 V is
therefore a fair first estimate of how much this inverter slows down to 0.8 V,
and it is not a model of the device.

What was not run
----------------

The bench runs only at tt and 25 C. No other process corner, temperature,
threshold or input slew was simulated, and neither the kit's extracted inverter
nor any malift cell was simulated.

The unit tests of the bench's own code are run as follows, and include one
ngspice run at 1.0 V::

   .venv/bin/python -m pytest -q tests/test_longchannel.py

All 53 cases passed on the machine of the run above.
