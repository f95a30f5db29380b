Design review
=============

The malift plan was checked twice before its cells were built. The design
review of the architecture found nine failures (DR-1 to DR-9), and the plan was
fixed. A second review of the plan raised five further cases. This page carries
both forward. For each finding it gives the fix and the test or run that covers
it, so you can see which findings a run already addresses and which wait for a
later part. A later part is named by its step in the architecture, section
"Order of work".

A case marked "not built yet" has no test yet. Its rule is recorded here, and
the case stands as a row of the pending list, ``signoff/pending`` (rows
``library:rule:*``, ``library:fault:*`` and ``library:bench:*``). A case is
marked "held" or "wrong" only where a run shows it, and
no case on this page is.

Findings of the design review
-----------------------------

The failing cases, severities and fixes below follow the design review of the
architecture (sections "Serious" and "Minor").

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - With M3 at 0.50/0.40 um and 1 um pull-downs, ``out`` of ma_lsdvf4_1
       stays high when A rises (ss, 125 C, 1.08 V, 3.6 V), X never rises and
       VDDH draws static current. M1C sets the pull-down's strength.
     - serious
     - The sizing study starts from M3 at L of 1.5 um or more and pull-downs
       of 2 to 4 um, and keeps a case one step below the chosen size.
     - The schematic sizing run of ma_lsdvf4_1 swept tt, ss, sf, fs and ff at
       -40 C and 125 C, VDD of 1.08 V and 1.32 V and VDDH of 3.0 V and 3.6 V on
       the hand-written CDL. These are schematic runs, not extracted ones. The
       chosen size (M1C 2.70/0.45 um, M3 0.30/1.50 um) passes all 40
       combinations. The step below (M1C 1.80/0.45 um, M3 0.30/0.75 um) fails
       at sf, -40 C, 1.08 V and 3.6 V, where X reaches 90 % of VDDH 10.79 ns
       after the edge against a limit of 10 ns (ma_lsdvf4_1 schematic sizing,
       sections "Ladder of sizes" and "Failing cases").

       On the extracted cell, the margins bench (``benches/margins.py``, run
       by signoff against the row ``lsdvf4_margins``) passes all 40
       combinations with the fighting devices shifted by 3 sigma, and the
       fault ``dvf4_one_step_weak`` (the step below, planted by
       ``tests/faults/dvf4_one_step_weak.patch``) fails it at 2 combinations
       (Margins bench, sections "Results" and "Planted fault"). Its tests are
       in ``tests/test_margins.py``.
   * - DR-2
     - A DVF4 with M3 at 0.15/0.5 um switches at ss and 125 C but sticks at
       sf and -40 C (1.08 V, 3.6 V). The thick PMOS threshold grows in the
       cold while the 1.2 V gate drive gains little, and no specification
       corner reaches that point.
     - serious
     - The margins bench sweeps process, temperature, VDD and VDDH and counts
       failures of the converters, the slave write, the reset and the scan
       out, and locked rows require zero failures. The contention rows run at
       -40 C and 125 C.
     - The schematic sizing run of DR-1 includes sf and ss at -40 C, 1.08 V
       and 3.6 V, and the chosen size passes both.

       The margins bench on the extracted cell passes at both, with the
       slowest rise 1.70 ns at ss and 1.43 ns at sf (Margins bench, section
       "Results"). The contention bench (``benches/contention.py``) runs at
       -40 C and 125 C and VDDH of 3.0 V and 3.6 V at every corner, and its
       three rows pass (Contention bench, section "Results").

       For ma_dfrls_1, the schematic sizing study chose the write stacks,
       MRS, MPS and MPSB at ss and sf, -40 C and 125 C, 1.08 V, and 3.0 V and
       3.6 V, with each fight shifted by 3 sigma, and its fixed undersized
       case fails at ss and sf, -40 C, 1.08 V and 3.6 V (ma_dfrls_1 sizes
       and runs, section "Sizing study"). The margins bench on the extracted
       cell judges the write of both values, the reset and Q at all 40
       combinations against the row ``dfrls_1_margins`` (Margins bench,
       section "Results of the flip-flop"). Its tests are in
       ``tests/test_margins.py`` and ``tests/test_dfrls_sizing.py``. The
       scan out case comes with ma_sdfrls_1 (part 3).
   * - DR-3
     - A thick PMOS supplied from VDD inside the VDDH-tied NWell barely
       conducts at ss and 125 C, so SO takes 482 ns to rise into 5 fF. With
       VDDH off, its junctions feed about 74 uA into the unpowered VDDH net.
     - serious
     - A DCVS down-shifter (thick NMOS pull-downs gated by the slave nodes,
       cross-coupled thin PMOS at VDD) drives SO and the enable flop's hold
       path, and no device supplied from VDD sits in the 3.3 V island.
     - Not built yet. The margins bench's SO and hold-path cases at ss hot and
       cold come with the flops (parts 3 and 7), the sequencing bench with
       part 2, and ``signoff`` logic at ss with ma_sdfrls_1 (part 3).
   * - DR-4
     - The stress rows read every bench's waveforms, so upset strikes (130 to
       187 % of VDD) and the 3.6 V contention runs failed them, and a maximum
       over no waveforms read 0 %.
     - serious
     - The stress bench runs its own functional transients at the corner's
       supplies and at 1.32 V and 3.6 V, normalises each run to its applied
       supply, adds absolute rows against the ratings, and fails on a missing
       device class or an empty run.
     - The stress bench (``benches/stress.py``) runs its own transients at
       each corner and at 1.32 V and 3.6 V, and its tests
       (``tests/test_stress.py``) include an empty run, a missing class and
       garbled waveforms, which fail. On the first layout of ma_lsdvf4_1 it
       found both oxides over their rows (Device stress, section
       "Results"), and the cell was revised. On the revised cell all four
       rows pass at every corner (104.3 % and 100.7 % at worst) with the
       bench's 20 ps largest step, and the thin-oxide row fails at the slow
       and cold corners with a finer step. The fault
       ``cascode_gate_to_vddh`` failed the thin-oxide row on the first layout
       (221 % at typ). On the revised cell it breaks the logic, so the bench
       stops before it prints a figure. That fault is a listed miss in
       ``signoff/pending``, and the same patch as
       ``cascode_gate_to_vddh_logic`` must fail signoff's logic check.
   * - DR-5
     - A 500 fC strike on the kit flop's master node while CLK is low leaves Q
       unchanged, so every node had a search that could not conclude and
       coverage could not reach 90 %.
     - serious
     - Critical charge is found in each latch's holding phase. The
       transparent-phase strike peaks a fixed time before the closing edge,
       and "no upset up to 500 fC" is a concluded bound. Coverage counts
       holding-phase searches.
     - Not built yet (the upset bench, part 5). The upset bench runs on
       sg13g2_dfrbp_1 and ma_dfrls_1 and prints its coverage figure.
   * - DR-6
     - About 800 searched constraint points per corner at ten bisection steps
       each, and 0.28 to 0.65 s per kit-flop transient, give 42 to 107 minutes
       on two cores before the other stages. A 50 ps step moved clock-to-Q by
       9 ps, so a coarse step cannot buy the time back.
     - serious
     - One ngspice process per table, constraint searches seeded from the
       neighbouring point, a step of 5 ps or less near edges, upset runs of
       about 5 ns, 3 by 3 constraint grids where needed, and a project budget
       of 50 minutes.
     - The characteriser runs one ngspice process per table with a step of
       5 ps or less, and seeds each constraint search of ma_dfrls_1 from its
       neighbours' answers and ends it once its last pass and fail lie within
       5 % or 2 ps (at most 24 runs), each table's runs starting from the node
       voltages of one lead-in run. Its
       constraint tables are 3 by 3, because the 4 by 4 grid would not fit
       the budget, and its Liberty is built at the three corners of the
       configuration (Characterisation, section "Flip-flops"). CI prints the
       minutes of every characterisation and stage. The seconds of one
       transient of the extracted ma_sdfrls_1 come with that cell (part 3).
   * - DR-7
     - ThickGateOx 0.27 um from each side left 0.54 um between two abutted
       malift cells, below the 0.86 um of TGO.e.
     - minor
     - A ThickGateOx side margin of 0.43 um, and 0.86 um for thick N+Activ
       within the NWell band (NW.d1 against a kit neighbour's NWell).
     - The abutment check of ``signoff run signoff/malift.toml`` covers
       ma_tapdh, ma_lsdvf4_1 and ma_dfrls_1. It abuts every pair of the three
       cells in every flip, and each of them with the kit cells sg13g2_inv_1,
       sg13g2_nand2_1 and sg13g2_dfrbp_1, and found no violation on 57
       side-by-side junctions in 10 rows in a run with ``--only`` on 23
       December 2026. ma_dfrls_1 keeps its ThickGateOx 0.43 um and its thick
       N+Activ 0.86 um from its sides, which ``malift.templatecheck`` checks.
       The later flops join it with their parts.
   * - DR-8
     - The longchannel table set raw factors beside normalised delays, so 1.48
       stood next to a normalised 1.00.
     - minor
     - The table prints raw (1.48, 2.04, 3.2) and normalised (1.00, 1.38,
       2.16) factors, and only normalised ones are compared.
     - ``tests/test_longchannel.py`` recomputes both sets of factors and
       checks that the comparison uses the normalised ones. The table is in
       the long-channel comparison page (``benches/longchannel.py``).
   * - DR-9
     - OpenROAD makes the ``ma_dh`` rows alternate R0 and MX, and the placer
       moved a cell with ``SYMMETRY Y`` off the MX rows, so every second
       double row was unusable. A stripe pitch of 7.56 um fed no cell over
       half the rows.
     - minor
     - ``SYMMETRY X Y``, Metal3 VDDH stripes at a pitch of 15.12 um at both
       strap heights, and a strap of 0.50 um.
     - The site ``ma_dh`` is declared ``SYMMETRY X Y`` in its LEF, and so is
       the LEF of every cell (ma_tapdh and ma_lsdvf4_1).

       The block run that places malift cells in both orientations and
       reports the Metal3 tracks lost to VDDH is not built yet (part 4).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 13 52

   * - case
     - the case in brief
     - status
     - rule, and where it lives
   * - 1
     - An upset is judged from Q after the struck phase and after the next
       active edge. A strike that flips the slave while it holds (CLK low)
       changes Q at once, but the next rising edge writes the master's data
       into the slave again, so both samples can match the run without the
       strike and the upset is missed.
     - not built yet (the upset bench, part 5)
     - Q is also compared within the struck holding phase, after it settles
       and before the next clock edge. A lasting difference at any sample
       point counts as an upset. The rule lives on this page until the upset
       bench is built.
   * - 2
     - The sequential arcs are setup, hold, clock-to-Q, recovery and removal.
       No minimum pulse width or period is given, so a clock or reset pulse
       too short to win the slave's ratioed fight passes timing.
     - built for ma_dfrls_1 (CLK high and low, RESET_B low, in its Liberty
       and Verilog); SET_B and the period of ma_edfrls_1 wait for those
       cells (``library:rule:pulse_widths`` in ``signoff/pending``)
     - Minimum pulse widths for CLK high and low, RESET_B and SET_B, and a
       minimum period for ma_edfrls_1, are given in the Liberty and in the
       Verilog timing checks. The rule lives on this page until the
       sequential Liberty is built.
   * - 3
     - The Liberty corners are the specification's tt and ss corners, but the
       ratioed fights are slowest with slow NMOS, VDD at 1.08 V, VDDH at
       3.6 V and -40 C. No timing view describes the cells at that point.
     - built for ma_lsdvf4_1 and ma_dfrls_1 (corner
       ``cold_1p08V_3p60V_m40C`` of ``signoff/malift.toml``, ss at that
       point); each later converter and flop adds it
     - An extra Liberty corner with slow NMOS (the slower of ss and sf) at
       VDD 1.08 V, VDDH 3.60 V and -40 C is made for every converter and flop,
       besides the specification's corners. The rule lives on this page until
       the Liberty is built.

       The schematic sizing run of ma_lsdvf4_1 gives the chosen size's
       rising delay (A to X at 90 % of VDDH) as 1.24 ns at sf, -40 C, 1.08 V
       and 3.6 V, against 1.19 ns at the specification's slow corner (ss,
       125 C, 1.08 V, 3.0 V). The cold slow-NMOS point is slower by 0.05 ns
       (4 %). At ss, -40 C, 1.08 V and 3.6 V, the slower of ss and sf there,
       the rising delay is 1.42 ns (19 % above the slow corner). The falling
       delay (A to X within 10 % of VSS) is 1.20 ns at sf and 1.35 ns at ss at
       the cold point, against 2.35 ns at the slow corner, so the slow corner
       stays the worse one for that edge. These are schematic figures.
   * - 4
     - The required fault plants a converter one sizing step below the chosen
       size and must fail the margins bench. That pins the chosen size to one
       step above failure, and the sweep moves only global process, so local
       mismatch is not seen.
     - partly handled
     - The schematic sizing study keeps the fixed undersized case of DR-1,
       which fails at all 40 combinations, apart from the one-step-weaker
       case, which fails only at sf, -40 C, 1.08 V and 3.6 V (10.79 ns against
       10 ns). It also shifts the thresholds of the fighting devices of each
       edge by 3 sigma of local mismatch in the adverse direction at sf and
       ss, -40 C, 1.08 V, 3.6 V and at ss, 125 C, 1.08 V, 3.0 V and 3.6 V. The
       chosen size passes every one of these runs, and also at 6 and 12
       sigma (ma_lsdvf4_1 schematic sizing, sections "Failing cases" and
       "Local mismatch").

       The shifts leave out mismatch of the current factor and of width and
       length, the input and output inverters, the other combinations, a
       Monte Carlo run with the kit's mismatch sections, and the extracted
       cell.

       The margins bench (``benches/margins.py``) now shifts the fighting
       devices of each edge by 3 sigma on the extracted cell at all 40
       combinations, and the fault ``dvf4_fixed_undersized`` plants a fixed
       undersized size, which fails 21 combinations on the revised cell
       (Margins bench, section "Planted fault"). On the revised cell the
       one-step-weaker fault ``dvf4_one_step_weak`` passes every combination,
       so it is a listed miss in ``signoff/pending``.
   * - 5
     - The race bench runs only at the two specification corners, but the
       timing of ``clki`` against the master's new data shifts with process,
       temperature and both supplies, so a race elsewhere in the sweep is not
       seen.
     - not built yet (the race bench, part 3)
     - The race bench runs over the margins bench's full sweep of process,
       temperature, VDD and VDDH and counts every disturbance. The rule lives
       on this page until the race bench is built.

Review of the revision
----------------------

The stress bench found two faults in the first layout of ma_lsdvf4_1, and the
cell was revised (ma_lsdvf4_1 schematic sizing, section "Revision after the
stress bench"). The change was given, with the requirements only, to a reviewer
who had no part in it. The reviewer worked cases through by small ngspice runs
on the extracted netlist of the first layout, edited as the change said, with
wiring capacitances of the new devices estimated. The first candidate held
``q`` with a PMOS clamp gated by ``an``. A second reviewer then worked the
final design, with the follower MNQ, through in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - case
     - failing case
     - severity
     - fix or decision
     - test or run
   * - V-1
     - With the PMOS clamp on ``q``, the rising edge of ``an`` at the falling
       edge of A couples ``q`` above VDD through M2's gate-drain capacitance,
       up to 110 % of VDD at ss, -40 C and 1.08 V and 1.42 V at the rating.
       A wider clamp (1.0 um) or 4 fF more on ``q`` left it above 105 %.
     - serious
     - The clamp was replaced by the follower MNQ, which holds ``q`` at VDD
       less a threshold. The reviewer found the same variant passing (``q``
       at most 77 % of VDD in transients).
     - The stress bench on the revised layout: worst thin-oxide figure
       104.3 % of VDD, set by ``an``, not by ``q`` (Device stress, section
       "Results").
   * - V-2
     - The stronger M4 leaves the falling edge less room for mismatch. At sf,
       -40 C, 1.08 V and 3.6 V the fall takes 11.6 ns at 12 sigma, where the
       first layout took 1.25 ns. On the schematic the second reviewer found
       the first failure at 15 sigma (13.9 ns).
     - minor
     - Kept. The specification's margins row asks for 3 sigma, at which the
       slowest fall is 2.97 ns.
     - The margins bench at 3 sigma (Margins bench, section "Results").
   * - V-3
     - With VDD at 0 V and VDDH ramping up, the shorter M4 wins the power-up
       race more often, and the output inverter draws more current: 260 uA
       at tt and -40 C after a slow ramp, where the first layout drew none.
       The second reviewer found 211 to 230 uA for ramps of 100 ns to 1 ms on
       the schematic, still there 10 ms later, and at ff and 125 C X rising
       to VDDH while VDD is off. Setting M4 back to 0.30/2.00 um removed it.
     - serious, open
     - Not fixed by the revision, whose stress rows are the specification's.
       The cell's state with VDD at 0 V was already undefined before the
       change. The pending row ``library:rule:lsdvf4_vdd_off_state`` holds
       it, and the sequencing bench reports it.
     - ``make sequencing`` (ma_lsdvf4_1 schematic sizing, section "Supply
       sequencing").
   * - V-4
     - With VDDH at 0 V and A high, VDD now feeds VDDH through the clamp
       path, MNQ, M2C and the drain junction of M4.
     - minor
     - Kept. The feed is 0.53 uA at tt, about 140 times below DR-3's 74 uA.
     - ``make sequencing``.
   * - V-5
     - The input inverter's output ``an`` overshoots VDD on the fastest input
       edge, by up to 5.5 % with the reviewer's ideal ramps. It was there
       before the change.
     - minor, open
     - Kept. With the kit's slew definition the stress bench finds 104.3 %
       at worst on the extracted layout with its 20 ps largest step, which
       under-reads the overshoot of the 18.6 ps edge, and with a finer step
       the row fails at the slow and cold corners. The second
       reviewer found 108.2 % on the schematic with an 18.6 ps ramp from 0
       to 100 % and no wiring capacitance on ``an`` (108.1 % before the
       change), so the margin depends on the input edge and the parasitics.
     - The stress bench.
   * - V-6
     - No new storage node. Strikes of up to 400 fC on ``out``, ``xi``, ``p``
       or ``q`` left X wrong for at most 2.3 ns, somewhat longer than before
       at ss and -40 C, because the stronger M4 fights the recovery of
       ``xi``.
     - sound
     - None.
     - Not yet covered by a bench of the project (the upset bench comes with
       the flops).

Review of the scan down-shifter
-------------------------------

The schematic of ma_sdfrls_1 (ma_dfrls_1 sizes and runs, and ma_sdfrls_1
sizes and runs) showed the down-shifter's ``sl`` and ``slb`` pulled up to
0.35 V below VSS at every write. The change under review adds two
cross-coupled thin NMOS keepers, MNK on ``sl`` (gate ``slb``) and MNKB on
``slb`` (gate ``sl``), 0.42/0.13 um, so that the pair is a full latch at VDD
written by the thick pull-downs. It was given, with the requirements only, to
a reviewer, who worked cases through about 1,100 ngspice runs on the CDL with
and without the keepers, on 23 December 2026. The change was then built into
the schematic (MNK and MNKB in ``ma_sdfrls_1.cdl``), and the down-shifter's
sizing study was run again with it (ma_sdfrls_1 sizes and runs, section
"Sizing study"): the chosen sizes still pass all 16 combinations, and the
largest voltage of ``sl`` or ``slb`` outside the rails fell from 0.352 V to
0.066 V. The cell has no layout yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - case
     - failing case
     - severity
     - fix or decision
     - test or run
   * - S-1
     - With the keepers, ``sl`` still falls to -0.076 V (-0.084 V under
       adverse 3 sigma shifts) at ss, -40 C, 1.08 V, when ``slb`` falls and
       couples it down while MNK turns off. MPLB sees 107.1 to 107.8 % of
       VDD (128 % without the keepers). The keeper's width makes no
       difference; 1.00/1.00 um of gate capacitance on each node gives
       104.11 % and slows SO's fall from 0.52 to 0.86 ns.
     - serious, open
     - Keepers built, which lowers the excursion but does not meet the row.
       The stress rows of the thin oxide already fail for ma_dfrls_1
       (pending).
     - The stress bench on ma_sdfrls_1 at the cold corner (not built yet).
   * - S-2
     - SO overshoots to 1.136 V into the bare 3.42 fF load when RESET_B
       falls with CLK high (ss, -40 C, 1.08 V, 3.0 V), 105.17 % across
       MNSO, and 1.146 V without the keepers.
     - minor, open
     - Kept. A wire on SO will lower it.
     - The stress bench with SO loaded by one SCD pin (not built yet).
   * - S-3
     - SO's delays move by at most 0.29 ns; the worst rise after Q is
       2.57 ns (2.69 ns without), the least CLK to SO 0.991 ns.
     - sound
     - None.
     - The margins bench's SO cases, with MNK and MNKB in the shifted fights
       (not built yet).
   * - S-4
     - With one supply at 0 V at most 2.9 nA flows into it, against DR-3's
       74 uA. Without the keepers the low node floats once VDDH is off, and
       VDD drew 1.12 uA at ff, 125 C.
     - sound
     - The keepers fix the floating node; they are built.
     - The sequencing bench on ma_sdfrls_1 (not built yet).
   * - S-5
     - At power-up with VDD first the pair can come up against the slave,
       and corrects itself when VDDH passes 1.58 to 2.03 V, with a VDD peak
       of 29 to 101 uA. SO reads wrong until then.
     - minor
     - Kept, and to be stated in the cell's page.
     - A power-up case with the pair forced against the slave (not built
       yet).
   * - S-6
     - Outside the change, in both designs: the scan mux's stack nodes reach
       -0.26 V (MNM4 sees 1.596 V at VDD 1.32 V), the write stack nodes
       -0.36 V (MW1C 3.936 V), a 2.5 ns CLK high pulse fails to write 1 at
       ss, -40 C, 1.08 V, 3.6 V, and the write fails at VDD 1.0 V.
     - serious, open
     - Not fixed. The first two are stress rows, the last two set the
       minimum pulse width and supply of the cell.
     - The stress bench, the characterised pulse widths and the margins
       bench (not built yet).

The reviewer also found the static current, the resets with CLK low and
high, slow input edges and charge strikes on ``sl`` and ``slb`` sound with the
keepers. The review ran on the schematic with ideal sources, and shifted only
the down-shifter's devices for mismatch.

Review of the stack keepers
---------------------------

With CLK low, the middle nodes of ma_dfrls_1's write stacks had no driven
path. The change under review adds two thick NMOS keepers, MK1 on ``w1`` and
MK0 on ``w0`` (0.30/0.45 um, gate ``en``), which hold the nodes at VSS while
the master is open. It was given, with the requirements only, to a reviewer,
who worked cases through ngspice runs on the extracted netlist of the layout
without the keepers, with the keepers added and wiring estimated, and on an
extraction of the first layout with the keepers, on 23 December 2026. The
reviewer ran no DRC, LVS, upset study, characterisation at the slow corner or
simulation of ma_sdfrls_1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 24 30

   * - case
     - failing case
     - severity
     - fix or decision
     - test or run
   * - K-0
     - With CLK low the bench moved D only away from the stored value, so it
       never coupled a floating stack node under a high slave node (108.02 %
       of VDDH).
     - serious
     - Keepers MK1, MK0.
     - States 6 and 15.
   * - K-1
     - Thick-oxide stress with the keepers, at each corner's supplies and at
       1.32 V and 3.6 V.
     - sound
     - None. MW1C and MW0C reach at most 3.7279 V, the keepers 1.448 V.
     - The stress bench (Device stress, section "Results of the flip-flop").
   * - K-2
     - The keeper is slower than the edges of ``m`` and ``mb``, so ``w0`` and
       ``w1`` still dip 0.07 to 0.14 V below VSS with CLK low (0.22 to
       0.30 V before). A 0.6 um keeper gives 0.07 to 0.10 V.
     - minor
     - Kept at 0.30 um. MW1C and MW0C stay at or below 103.6 % of VDDH.
     - The stress bench.
   * - K-3
     - ``en`` runs at y = 6.85 um, 0.22 um beside the ``s`` track for 12.3 um
       (2.81 fF). CLK to Q fall at the cold corner grows by 8 %, and ``s``
       dips 236 mV at each rising CLK edge with Q at 1 (fs, 125 C, 1.32 V,
       3.0 V), 9 mV without the keepers. About 100 mV of the dip is the
       charge of ``w0`` at 0 V shared with ``s`` (K-5).
     - minor, open
     - Kept. In runs by hand of 23 December 2026 (23:25 to 23:55 UTC), with
       ``s`` at 6.35 um and ``en`` at 6.95 um (1.52 fF) the dip fell to
       151 mV and CLK to Q fall at the cold corner by 46 ps, but the
       characteriser's hold search at tt aborted on that netlist ("timestep
       too small"). With ``en`` at 6.85 um (2.01 fF) CLK to Q fall gained
       4 ps. No track for ``en`` beside no slave node was found.
     - The rebuilt Liberty and signoff's arcs check.
   * - K-4
     - Hold, removal, CLK to Q fall and the CLK low pulse width grow, because
       ``en`` falls later after a slow CLK edge. Setup and recovery shrink.
     - minor
     - The Liberty of every corner is rebuilt.
     - signoff's liberty and arcs checks.
   * - K-5
     - A keeper conducts together with MW1C or MW0C only at the rising edge
       of a 2.5 ns CLK, at fs and ff, for at most 65 ps. When ``clki`` rises,
       ``w`` at 0 V shares its charge with the high slave node, up to 104 mV
       at fs with 1 fF of estimated wiring.
     - sound
     - None. Q moved by at most 15 mV.
     - The race and margins benches.
   * - K-6
     - Write and reset margins with 3 sigma shifts, and the race over six
       combinations.
     - sound
     - None. The write of 1 still passes at 4 and fails at 4.5 sigma.
     - The margins and race benches.
   * - K-7
     - Thin-oxide stress on ``en``, ``enb``, ``ma`` and ``e1``.
     - sound
     - None. Only ``e1`` at tt rises, by 0.33 points.
     - The stress bench.
   * - K-8
     - VDDH leakage in the CLK-low states over a stack with its data gate low
       rises 1.4 to 1.9 times (1.207 nA at ff, 125 C, 3.6 V), since ``w`` at
       0 V removes the stack effect.
     - minor
     - Kept. The Liberty carries the new leakage.
     - The characterised leakage states.
   * - K-9
     - ma_sdfrls_1 has the same stacks.
     - serious
     - Its schematic takes MK1 and MK0.
     - ``tests/test_sdfrls_sizing.py`` and the down-shifter study.
   * - K-10
     - Outside the configuration's corners, with or without the keepers: at
       fs, -40 C, 1.32 V, 3.0 V MPQ reaches 106.33 % of VDDH (106.81 %
       before), and in 36 random sequences the NAND's ``a1`` gives 120.46 %
       of VDD (118.98 % before), which the stress sequence never reaches.
     - minor, open
     - Not fixed. The thin-oxide rows already fail.
     - Not covered by a project bench.

What was run
------------

The figures on this page come from two sources.

* The failing cases of DR-1 to DR-9 and their numbers are those of the design
  review of the architecture (sections "Serious" and "Minor"). This includes
  the sizes of DR-1 and DR-2, 482 ns and 74 uA in DR-3, 130 to 187 % in DR-4,
  0.28 to 0.65 s, 42 to 107 minutes and 9 ps in DR-6, the spacings of DR-7,
  the factors of DR-8 and the pitches of DR-9. That review worked them out by
  reading, hand calculation and small schematic runs, and none of them was run
  again for this page.
* The figures of the extracted cell in DR-1, DR-2 and DR-4 come from the runs
  named on the pages Margins bench, Contention bench and Device stress.
* The figures of V-1 to V-6, S-1 to S-6 and K-1 to K-10 come from the
  reviewers' own ngspice runs, which live outside the repository, apart from those that name
  a page.
* The other figures in the column "test or run" of DR-1 and DR-2, and those of
  cases 3 and 4 of the second review, come from the schematic sizing run of
  ma_lsdvf4_1 (``.venv/bin/python benches/lsdvf4_sizing.py --mismatch``), as
  given in ma_lsdvf4_1 schematic sizing. The falling delays of case 3 at the
  cold point were read from that run's results
  (``build/lsdvf4_sizing/results.json``), because the sizing study prints only
  the slowest fall.

The symmetry of the site and the cells was read from their LEF. No simulation,
extraction or ``signoff run`` was made for this page itself.
