Race bench
==========

ma_dfrls_1 is a positive-edge flip-flop whose master latch runs at VDD and is
transparent while CLK is low. The slave at VDDH is written while CLK is high by
two stacks of sg13_hv_nmos, ``clki`` over ``m`` and ``clki`` over ``mb``. When
CLK falls, the master opens while a write stack may still conduct, so new data
could reach the slave. The design delays the master's opening with its enable
``en = NOR(CLK, clki)``, so that the master opens only once ``clki`` has
fallen (malift architecture, section "Level-shifting flip-flops"). The race
bench looks for runs in which D toggling near the falling CLK edge changes Q.
The specification's row ``dfrls_1_race`` bounds their count at zero.

How the bench works
-------------------

The bench is ``benches/race.py``, a command bench of ``signoff`` meant to run
once per corner with the corner's header and the extracted netlist. An entry of
the following form runs it::

   [[bench]]
   name = "race"
   command = ".venv/bin/python benches/race.py"
   cell = ["ma_dfrls_1"]

The bench reads the corner from the ``SIGNOFF_*`` variables with
``malift/benchenv.py`` and refuses a header whose MOS sections or temperature
are not the corner's. It runs every flop that its table ``FLOPS`` knows, or
only the cells named on its command line, and it fails when a named flop is not
in the netlist. Today the table holds ma_dfrls_1 (label ``dfrls_1``).
ma_sdfrls_1 joins with an entry of its own, with one stimulus mode per scan
mode. The cell is connected by port name from its own ``.subckt`` line, and a
port set that differs from the table's fails. The bench probes the inner nets
``clki``, ``m``, ``mb``, ``s`` and ``sb``, and a netlist without one of them
fails.

The bench first measures the threshold of an sg13_hv_nmos at the corner, as
the gate voltage at which a device of W/L = 1/0.45 um with its drain at VDD
carries 100 nA times W/L. The race margin below is timed against this level.

Stimulus
--------

RESET_B is held at VDD. CLK rises at 1.8 ns and falls at 10.3 ns (50 %
points), a clock of 17 ns period. D is set to the stored value v from the start,
so the master is transparent with D long set up before the rising edge. D then
toggles to !v with its 50 % point at an offset from the falling 50 % point of
CLK. Q is loaded with 1 fF, the first point of the kit's load index, so that
it follows the slave as closely as it can.

============== ==========================================================
quantity       values
============== ==========================================================
CLK slew       2.5074 ns and 0.0186 ns (last and first index points)
D slew         0.0186 ns
stored value   0 and 1
D offset       -2.0, -1.5 and -1.0 ns, -0.8 to +1.0 ns in steps of 100 ps,
               +1.5 and +2.0 ns (24 offsets)
============== ==========================================================

Every edge has the shape of the ``[models] waveform`` of
``signoff/malift.toml``, scaled so that its 20 to 80 % time is the slew. This
is the edge with which the characteriser and signoff's arcs check drive the
kit's slew index, so a slew of 2.5074 ns means the same edge here as in the
Liberty. Between 30 % and 70 % of the swing it is within 3 % of the slope of a
straight ramp of the same slew, and its tails are longer. At the largest slew
the edge lasts 8.3 ns, and its 50 % point lies 1.76 ns after its start.

The specification asks for the largest CLK slew. The bench also runs the
smallest, because its runs show that the race margin is smallest there, about
half of that at the largest slew at every corner (see Results).

The offsets cover the whole window in which the stacks close and the master
opens. At -2.0 ns the edge of D ends before CLK begins to fall (fast D), or has
passed 90 % of its swing before the master opens (slow D). Over the six
corners of the Results, ``clki`` crosses 50 % of VDD 0.24 ns to 0.87 ns after
the 50 % point of CLK at the largest CLK slew, and the data gate of a fast D
that arrived early starts to move 0.45 ns to 1.35 ns after it. At the smallest
CLK slew these times are 0.06 ns to 0.13 ns and 0.15 ns to 0.46 ns. At +2.0 ns
D toggles long after both. With fast D, every offset from -2.0 ns to -0.5 ns
gave the same timing to 0.1 ps, because the master sees D only once it opens.
A D that arrives just as the master opens moved the data gate up to 12 ps
earlier than one that arrived long before, which the step of 100 ps resolves.

One ngspice process runs each flop, stored value and CLK slew, and loops over
the 24 offsets with ``alter`` on D's source. That gives 4 processes and 96 runs
per corner, 2 processes at a time, one thread each. The first runs of the
bench used D at both ends of the slew index and 41 offsets of 100 ps from
-2.0 ns to +2.0 ns, 328 runs per corner. With fast D every offset from -2.0 ns
to -0.5 ns gave the same timing to 0.1 ps, and a slow D reaches the data gate
later than a fast one at the same offset, so the bench now keeps the fast D and
the 100 ps steps where the master opens, to fit the CI budget. The time step
is at most 10 ps. A largest step of 20 ps missed 7 mV of the slave's dip at fs,
-40 C and the smallest CLK slew, where steps of 10 ps and 5 ps agreed to
0.1 mV.

Judgement
---------

Q and the slave are checked from 8.2 ns, where the store is checked just
before the earliest edge of D begins, to 17.0 ns, just before the next rising edge
would begin at the largest slew. A
run is disturbed when either of the following holds at any sample in that
window:

* Q is more than 10 % of VDDH from the rail of the stored value,
* the slave node that is high falls below half of VDDH, or the low one rises
  above it.

The 10 % share is the one that the stress and margins benches use for an
output level, and the sequencing bench for a pulse on X. In the runs below the
largest excursion of Q is 23.7 mV (0.8 % of VDDH), which is coupling from the
slave's nodes as the clock and the data gate switch. A slave that flips moves Q by the whole
rail, so the verdict does not depend on the exact share.

A run that cannot be judged fails the bench with a line that starts with
``FAIL``, and the bench exits non-zero. This applies to a simulator error, a
missing or garbled waveform file, a flop that did not store v by 8.2 ns, an
edge of D that does not cross 50 % at its offset, a ``clki`` that never falls
below the threshold, and a data gate that never reaches 90 % of VDD (the master
never took the new data).

The bench prints the following figures for each flop.

============================ ==============================================
figure                       meaning
============================ ==============================================
``dfrls_1_disturbed``        runs disturbed (the row ``dfrls_1_race``, max 0)
``dfrls_1_runs``             runs judged (96)
``dfrls_1_q_margin_v``       least distance of Q from its disturbed limit
``dfrls_1_slave_margin_v``   least distance of a slave node from VDDH / 2
``dfrls_1_race_margin_ps``   least time from ``clki`` falling below the hv
                             threshold to the write stack's data gate
                             (``mb`` after storing 1, ``m`` after storing 0)
                             rising through 10 % of VDD
============================ ==============================================

It also prints each process's count and margins, every disturbed run on a
line that begins with ``DISTURBED``, and the offsets.

Results
-------

The figures below come from runs of the bench on a netlist of the CDL (its
``.SUBCKT`` with each device written as an instance of the kit's subcircuit),
because the extracted netlist was not yet made. The SIGNOFF variables and
headers of signoff's form were set by ``build/dfrls_race/run_corner.sh``, and
``build/dfrls_race/run_all.sh`` ran the three corners of the configuration and
three combinations of the race's sweep at VDD 1.32 V and VDDH 3.0 V.

========================== ========= ======== ======== =================== =====
corner                     disturbed Q margin slave    race margin (ps),   s
                                     (V)      margin   CLK 2.5074 / 0.0186
                                              (V)      ns
========================== ========= ======== ======== =================== =====
tt, 25 C, 1.2 / 3.3 V      0         0.312    1.459    260.9 / 138.0       108
ss, 125 C, 1.08 / 3.0 V    0         0.284    1.333    380.2 / 224.2       113
ss, -40 C, 1.08 / 3.6 V    0         0.349    1.658    430.0 / 240.8       106
fs, -40 C, 1.32 / 3.0 V    0         0.276    1.278    220.8 / 111.9       107
ff, -40 C, 1.32 / 3.0 V    0         0.277    1.276    173.3 / 85.5        104
sf, -40 C, 1.32 / 3.0 V    0         0.280    1.288    217.4 / 105.5       103
========================== ========= ======== ======== =================== =====

No run of the 328 per corner is disturbed. The least race margin lies after
storing 1 with fast D, where ``mb`` rises through a NAND as soon as the master
opens. It is least at ff, not at fs, because both the clock buffer and the
master's path speed up with fast devices, and the slave's weaker PMOS at fs
matters only once a stack conducts. The last column is the bench's time per
corner on 2 cores, about twice the minute that was planned for it, because of
the second CLK slew and the 10 ps step.

Once ``build/extracted/ma_dfrls_1.spice`` existed, the bench ran on it at tt,
25 C, 1.2 V and 3.3 V by hand with the same script. It gave
``dfrls_1_disturbed = 0`` of 328 runs, a Q margin of 0.317 V, a slave margin
of 1.565 V and a race margin of 234.2 ps (smallest CLK slew, stored 1), and
took 164 s on 2 cores.

The runs above used the first stimulus (D at both ends of the slew index, 41
offsets, 328 runs per corner) and a store check at 6.3 ns. In a full
``signoff run`` on 23 December 2026 on the compacted layout (73 sites), that
check came too early at the slow and the cold corner with the largest CLK
slew, whose edge lasts 8.3 ns: at the slow corner ``s`` passed half of VDDH
only at about 7.3 ns, so the bench stopped with "the flop did not store 1".
The store check moved to 8.2 ns. With the present stimulus the bench then
ran by hand at the three corners on that run's netlist, with its headers:

========================== ========= ======== ======== =========== ======
corner                     disturbed Q margin slave    race margin runs
                                     (V)      margin   (ps)
                                              (V)
========================== ========= ======== ======== =========== ======
tt, 25 C, 1.2 / 3.3 V      0         0.316    1.545    215.4       96
ss, 125 C, 1.08 / 3.0 V    0         0.286    0.857    361.7       96
ss, -40 C, 1.08 / 3.6 V    0         0.350    1.687    392.4       96
========================== ========= ======== ======== =========== ======

The slave margin at the slow corner is the level of ``s`` at 8.2 ns, 2.36 V,
still rising after the slow clock edge. The slow corner took 2 minutes on 2
cores beside another run.

After MNSB, MPR and MPE3 were resized against device stress (ma_dfrls_1 sizes
and runs, section "Stress sizing"), the full ``signoff run`` of 23 December
2026 (started 06:09 UTC) ran the bench through ``signoff`` on the new extracted
netlist. It counted no disturbed run of 96 at any corner, with least race
margins of 211.5 ps (tt), 355.5 ps (slow) and 386.1 ps (cold). With the stack
keepers MK1 and MK0 on ``en``, whose larger load delays the master's opening,
the run ``signoff sim signoff/malift.toml stress race margins -j 3 --out
build/sim_final`` of 23 December 2026 at 22:19 UTC counted no disturbed run of
96 at any corner, with least race margins of 297.0 ps (tt), 495.1 ps (slow) and
537.1 ps (cold).

Second method
-------------

``benches/race_crosscheck.py`` checks the bench at fs, VDD 1.32 V and
VDDH 3.0 V (fast NMOS and slow PMOS, "Fast n, Slow p" in the comments of the
kit's ``cornerMOSlv.lib`` and ``cornerMOShv.lib``), at -40 C and 125 C, both
CLK slews and both stored values, with fast D at -2.0 ns. Its own deck is
written by hand on the CDL with its own PWL code (the waveform read with
``tomllib``), a time step of at most 5 ps, and ngspice ``meas`` for every
figure. It measures the threshold with a DC sweep that senses the current at
the source, the time from CLK's 50 % crossing to ``clki`` falling below the
threshold and to the data gate first moving (10 % of VDD), the largest
distance of Q from its rail and the slave margin. The bench's figures must
agree within 5 ps or 5 % for times and 5 mV for voltages, and both verdicts
must be the same. It was run once by hand (``.venv/bin/python
benches/race_crosscheck.py``, 19 s), and gave the following (bench / own
deck).

================= ====== ================= ================= =============
point             stored clki below Vth    data gate moving  race margin
                         (ps)              (ps)              (ps)
================= ====== ================= ================= =============
-40 C, CLK 0.0186 1      74.9 / 74.8       186.9 / 187.0     111.9 / 112.1
-40 C, CLK 0.0186 0      75.0 / 74.9       236.7 / 236.9     161.8 / 162.0
-40 C, CLK 2.5074 1      440.5 / 440.7     661.3 / 661.8     220.8 / 221.1
-40 C, CLK 2.5074 0      440.7 / 440.9     699.3 / 699.7     258.6 / 258.8
125 C, CLK 0.0186 1      85.5 / 85.3       200.3 / 200.4     114.8 / 115.1
125 C, CLK 0.0186 0      85.6 / 85.3       254.5 / 254.0     168.9 / 168.7
125 C, CLK 2.5074 1      424.5 / 424.5     619.9 / 620.3     195.4 / 195.8
125 C, CLK 2.5074 0      424.7 / 424.7     665.8 / 665.5     241.1 / 240.8
================= ====== ================= ================= =============

The thresholds agree within 0.1 mV (0.578 V at -40 C, 0.450 V at 125 C), Q's
excursion within 0.3 mV and the slave margin within 0.7 mV. So the margin that
the bench reports is confirmed at this combination. Both decks simulate the
same netlist with the same models, so the comparison checks the stimulus, the
probes and the measuring code, not the simulator. The first run of the
cross-check, with the bench at a 20 ps step, differed by 6.7 mV in the slave
margin, which is why the bench now uses 10 ps.

Planted fault
-------------

The planted fault ``master_opens_early`` moves the NOR's second input from
``clki`` to CLK, so that ``en`` follows CLK alone. Its patch,
``tests/faults/master_opens_early.patch``, comes with the layout. The same
change was made to a copy of the CDL (``build/dfrls_race/``) and the bench run
on it at the same six corners.

No run of the 328 per corner is disturbed on the faulty copy either, so the
bench does not catch this fault. signoff's faults check would report it as not
caught, and it is a listed miss. The least race margin does shrink at the
smallest CLK slew, but at the largest slew, which the specification names, the
fault leaves it as large or larger.

========================== ========= ======================= =======================
corner                     disturbed race margin (ps),         race margin (ps),
                                     CLK 2.5074 ns,          CLK 0.0186 ns,
                                     correct / faulty        correct / faulty
========================== ========= ======================= =======================
tt, 25 C, 1.2 / 3.3 V      0         260.9 / 277.1           138.0 / 61.6
ss, 125 C, 1.08 / 3.0 V    0         380.2 / 333.3           224.2 / 104.8
ss, -40 C, 1.08 / 3.6 V    0         430.0 / 365.2           240.8 / 116.7
fs, -40 C, 1.32 / 3.0 V    0         220.8 / 258.3           111.9 / 48.6
ff, -40 C, 1.32 / 3.0 V    0         173.3 / 266.2           85.5 / 35.3
sf, -40 C, 1.32 / 3.0 V    0         217.4 / 248.4           105.5 / 44.9
========================== ========= ======================= =======================

The fault cannot be made visible by a fair bench, for the following reasons.
The figures are from ``build/dfrls_race/probe_fault.py`` at ff, -40 C,
1.32 V and 3.0 V, stored 1, fast D long before the edge.

* At the largest CLK slew the clock inverter switches first, at CLK = 0.61 V,
  and ``clki`` is below the threshold (0.542 V) 267 ps after CLK's 50 %
  point. The faulty NOR, whose two NMOS both follow CLK, switches only when CLK
  reaches 0.53 V, so ``en`` rises at 427 ps, later than in the correct cell
  (368 ps). The fault therefore removes no delay at this slew.
* At the smallest CLK slew the faulty ``en`` rises 44 ps after CLK's 50 %
  point, against 98 ps in the correct cell, and ``clki`` is below the
  threshold at 60 ps. New data then needs the transmission gate and the NAND
  to bring ``mb`` to 10 % of VDD, which takes until 95 ps. At that moment
  ``clki`` is at 11 mV, so the stack never has both gates on and the slave is
  not touched (its least margin is 1.26 V against 1.28 V in the correct cell).
* D's slew only delays new data, and every offset before the master opens gave
  the same timing, so a finer offset grid cannot find an earlier arrival. The
  slave nodes are checked already and move by at most 0.24 V.

Over the 40 combinations of the margins bench's sweep at the smallest CLK slew,
a probe of the faulty copy (``build/dfrls_race/probe2.py``, with levels of
0.4 V and 0.6 V) found the data gate crossing each level at least 43 ps after
``clki`` had crossed it, and Q never more than 36 mV from its rail. The fault
would only show if the clock buffer were slower than the master's path, which
would mean a different design. A project row on the race margin at the
smallest CLK slew would separate the two cells at each corner (the fault
halves it), but it would be a limit of the project's own, not the
specification's disturbance count, and none is proposed here.

That the bench counts a real race is shown on a cell that has one. The unit
test ``test_planted_race_is_counted_on_the_schematic`` applies
``tests/faults/race_slave_clock_late.patch`` to a copy of the CDL. The patch
moves the NOR's second input to CLK, as the fault above does, and also makes
the clock buffer's MNC2 0.15/10.00 um, so that ``clki`` falls over several
nanoseconds. At tt with both edges at 18.6 ps, the test runs D at -2000,
-500, 0, 200 and 500 ps for both stored values. In its run of 23 December
2026 every one of the 10 runs was disturbed (Q left its rail by 3.3 V and the
slave flipped), with race margins of -4.39 to -4.94 ns. The patch is not a
fault of ``signoff/malift.toml``, because it changes two things at once and
the faults check would add three race runs to CI.

What is left out
----------------

* The six-corner figures and the planted fault's figures are of the
  schematic. The extracted netlist was run at the configuration's three
  corners only (above).
* The bench runs at the corners of the configuration, not over the margins
  bench's full sweep (the pending rule ``race_full_sweep``). Three
  combinations of that sweep were run by hand, see Results.
* Only the two ends of the slew index are run for CLK and D. Mismatch is not
  applied.
* RESET_B is held high, so a race with the reset's release is not covered.
* Q is loaded with 1 fF only. A heavier load hides a short glitch on Q, which
  the slave check still sees.
