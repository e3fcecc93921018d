Slicer
======

The slicer is a StrongARM latch followed by a NAND SR latch and two output
inverters. The NMOS input pair integrates on ``xp`` and ``xn`` while ``clk`` is
high, the cross-coupled pair regenerates onto ``lp`` and ``ln``, and every inner
node is precharged to ``vdd`` while ``clk`` is low. ``lp`` falls when ``inp``
wins and sets the latch; ``ln`` falls when ``inn`` wins and resets it. The SR
latch holds the decision while the StrongARM precharges, so ``q`` is valid for a
whole clock period. The latch nodes ``qi`` and ``qbi`` drive only each other and
one inverter each, and the inverters drive the pins (``q`` from ``qbi``, ``qb``
from ``qi``).

The offset trim is a second, smaller input pair (8 fins against 10, on its own
clocked tail of 16 fins) whose gates sit on the trim voltages ``vta`` (beside
``inp``) and ``vtb`` (beside ``inn``). Both are tied through 23 kOhm to ``vc``,
which 6 kOhm from ``vdd`` holds about 75 mV below ``vdd``. A binary current DAC
sinks the code current from one trim node, ``vta`` for a positive code and
``vtb`` for a negative one, and every bank that is off dumps its current into
``vc`` instead. ``vc`` therefore carries the whole full-scale current at every
code, so it does not move with the code, and the trim node that carries no
code current stays at ``vc``.

Each bank is an ``lvt`` device with 4 fins a unit (4 to 64 fins) on the gate
line ``ng``, with its own source resistor (500 kOhm over its weight). A replica
of 32 fins on the weight-8 resistor, fed from ``vdd`` through 94 kOhm, sets
``ng``. Because the replica runs at the banks' current density, every bank
resistor carries the replica's drop of about 0.2 V, a resistor ratio's share
of ``vdd`` less one ``Vgs``. A threshold shift of a bank
device therefore moves its current by the shift over 0.2 V, not exponentially
as in a weak-inversion mirror. The full-scale current is about 12.4 uA
(0.4 uA a unit), the same at every corner within a few percent, because
``vdd`` and ``Vgs`` move together across the corners and ``res_scale`` cancels
between the bank resistors and the trim resistors. The bit switches steer each
bank to ``won`` or to ``vc``, and the two sign switches take ``won`` to ``vta``
or ``vtb``.

``nb_trim`` now only enables the trim. Its level turns on ``Nen``, which pulls
``enb`` low against 200 kOhm, so ``Npsw`` feeds the replica and ``Noff``
releases ``ng``. With ``pd`` high the bias block holds ``nb_trim`` at ``vss``,
``enb`` rises to ``vdd``, ``Noff`` holds ``ng`` at ``vss``, and the DAC, the
replica and the pull-up draw no current. The trim unit draws about 19 uA a
slicer while enabled (12.4 uA in the DAC, 3.2 uA in the replica and 3.5 uA in
the pull-up), against 16 to 22 uA for the mirror design it replaces.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - ``inp``, ``inn``
     - differential input from the CTLE
   * - ``clk``
     - evaluates while high, precharges while low
   * - ``q``, ``qb``
     - decision, ``q`` high when ``inp`` was above ``inn``
   * - ``trim5``
     - sign, 1 for a negative code
   * - ``trim4`` to ``trim0``
     - magnitude, 0 to 31
   * - ``nb_trim``
     - bias line, enables the trim while biased, held at ``vss`` while ``pd`` is high
   * - ``park``
     - high resets the latch (``q`` low, ``qb`` high), asserted only while ``clk`` is low

The trim code is ``T = (trim5 ? -1 : +1) * magnitude``. The trip point, the
value of ``v(inp) - v(inn)`` at which ``q`` goes from 0 to 1, moves by ``+T``
steps. A positive code raises ``vtb`` above ``vta``, so ``inp`` needs more drive
to win.

Park
----

``park`` is asserted while ``clk`` is held low, so the StrongARM is precharged
and both NAND inputs are high. It turns off ``Nphold``, which feeds ``Npset_b``,
the device that holds ``qi`` high, and turns on ``Npark``, a 1-fin pull-down on
``qi``. Nothing then holds ``qi`` up, so the latch resets (``q`` low, ``qb``
high) whatever it held, and a parked slicer has exactly this one operating
point. The reset latch conducts nothing but leakage. With ``park`` low the
slicer works as before, and the only load added to the latch is the drain of
``Npark`` on ``qi``.

While ``nb_trim`` is biased the trim unit stays on in park, so the trim
voltages hold their values while the lane compares data 1.8 ns after ``park``
falls. With ``pd`` high the bias block holds ``nb_trim`` at ``vss``, the trim
unit is off, ``vc``, ``vta`` and ``vtb`` sit at ``vdd``, and an idle slicer
draws leakage only.

Trim settling
-------------

The logic gives the trim voltages two intervals (``doc/logic.rst``). After each
code change of calibration the sequencer waits ``cal_settle`` (16 ``clk_ctl``
cycles, 16 ns) before it asks for the 64 decisions. At resume the trims hold
their stored codes while ``pd`` is high, ``nb_trim`` is at ``vss`` and the trim
unit is off, so the trim voltages start from ``vdd``. ``park`` falls
``bias_wait`` (10 ns by default) after ``pd``.

The trim unit has no slow node. When ``nb_trim`` rises, ``enb`` falls, ``ng``
follows through 94 kOhm onto the bank gates, and the bank currents then charge
the trim nodes with the time constant of the trim resistors and capacitors
(23 kOhm and 30 fF, 0.7 ns at tt and 1.0 ns at ss). A quarter step of code 31 is 1/124 of the final value, so
the differential trim voltage settles in about five time constants.

Bench ``slicer`` measures the settling after ``pd`` falls on every seed at
codes +31 and -31 (``trim_settle_ns``, ``doc/notes/slicer_bench.rst``). Its
slicers are parked with the clock low, and each group of four shares an
``nb_trim`` line that a 2-fin device holds at ``vss`` while ``pd`` is high, as
in the bias block, fed from an ideal 20 uA source. The bias block's own
start-up is therefore not in that figure. ``slicer_resume.sp`` adds it. It
holds the four slicers of a lane at codes +31, -31, +16 and +1 on the bias
block's ``nb_trim`` with the clocks low, lets ``pd`` fall at 1 ns, and gives the
time after ``pd`` falls at which the differential trim voltage last lay more
than a quarter step of code 31 from its value at the end of the 25 ns run.

.. list-table:: Settling after ``pd`` falls to a quarter step of code 31 (schematic, ``build/venv/bin/python3 -m imphase.spice benches/design/slicer_resume.sp --corner CORNER``, about 9 CPU s a run)
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
   * - +31 and -31
     - 5.50 ns
     - 6.06 ns
     - 4.02 ns
   * - +16
     - 4.20 ns
     - 5.68 ns
     - 2.88 ns
   * - +1
     - 2.40 ns
     - 3.04 ns
     - 1.72 ns
   * - Trim voltage at code +31
     - 284.5 mV
     - 282.2 mV
     - 289.9 mV

The bias block's start-up adds about 0.5 ns against the bench's stand-in line
(4.6 to 5.0 ns at tt, 4.6 to 5.6 ns at ss and 3.3 to 3.6 ns at ff over the
seeds at codes +31 and -31), and every case is inside the default
``bias_wait`` of 10 ns.

A code change during calibration only moves bank currents between ``won`` and
``vc`` while the DAC runs, so it settles with the same time constant of the
trim nodes and no slower than the start after ``pd``. It was not measured
separately on this design. ``slicer_settle.sp``, the clocked deck of the
mirror design, still runs on the present netlist but was not run again.

Design failures
---------------

**Trim unit far too large.** In the first cut, with one fin of the ``nb_trim``
density a unit and series sign switches, codes +1 and -1 moved the trip point
by about 22 mV at tt (the hysteresis below included). A local 1/12 mirror then
fed the current banks, which exposed the next entry.

**Hysteresis of 13 mV.** With the ``lp`` and ``ln`` devices on top of the NAND
stacks, their gate load depended on the held state, and the trip point at code
0 was +8.2 mV when ``q`` started low against -5 mV otherwise. The input devices
now sit at the bottom of each stack.

**No operating point at ff.** Every deck with the slicer stopped at the first
time point at ff (NaN on every node, or "timestep too small" in the starting DC
solution), and four slicers on one source failed where one alone converged.
The cause was the common source node of the old current-trim banks, which a
clocked foot device tied to ``vss`` only while ``clk`` was high. With the clock
low at the start, that node had no DC path but the leakage of the off foot, and
at -40 C that leakage is too small to hold the Newton iteration. Tying the foot
gate to ``vdd``, or starting the clock high, made the same four-slicer deck
converge. The new trim has no clocked foot, and every node has a DC path in
both clock states (the off bank branches are held at a rail by their own
source devices). Four slicers on one 150 Ohm source converge and run at tt, ss
and ff (``slicer_four.sp``). The NAND latch remains bistable at DC with the
clock and ``park`` low, and in the 13-slicer trip deck some starting points
needed source stepping, which succeeded every time.

**Trim transfer compressive and not monotonic.** With current injected on
``xp`` and ``xn``, the trip point moved by about 1.5 mV for each doubling of the
code at tt, and code +31 landed below code +16 (+7.3, +4.8 and -10.9 mV for
codes +16, +31 and -31). A bank with the full ``nb_trim`` unit saturated near
+23 mV. A current acts on the integration nodes only for the 10 to 15 ps before
regeneration, so it moves little charge, and the wide branches drew a charge
from ``xp`` or ``xn`` that depended on the state their floating source node
was left in during precharge. No current on these nodes could give +-45 mV. The
trim now acts as a voltage on a second input pair, which integrates for as long
as the main pair does. A first trial with a 4-fin pair and 25 kOhm (7.2 mV a
code at the trim gates) was monotonic but compressed from 2.8 mV a code near 0
to 1.5 mV a code between 16 and 31, partly in the trim pair at 200 mV of
differential drive. A 6-fin pair with half the trim voltage is now used.

**Codes +0 and -0 apart at 125 C.** With ``lvt`` bit switches, the off branches
at code 0 leaked into the trim nodes at ss, so the step from code +0 to -1 was
3.1 mV against 2.3 mV from +0 to +1. The bit switches are now ``rvt``.

**Clock-to-q too long.** The first cut with ``lvt`` devices latched both
outputs 66 ps after the clock at tt with 1 mV. With ``slvt`` latch devices and a
20-fin tail it was 39.7 ps at tt and 56.9 ps at ss, most of it in the second
NAND, which charged the 4 fF of ``q``. The NAND gates now drive an inverter
each, and the inverters drive the pins.
This is still a miss at ss. With the buffers, the output follows the first
latch node by 12.8 ps at ss instead of 20 ps, but the StrongARM itself became
slower (first output 47 ps at ss with 1 mV, against 36.7 ps before), because
the trim pair adds drain capacitance on ``xp`` and ``xn`` and the bench now
drives the input at the ss common mode of 0.47 V through 160 Ohm. Clock-to-q
at ss is 60.3 ps with 1 mV (59.9 ps before the park reset) against about
40 ps. A faster latch core (more tail current, or a smaller trim pair with a
larger trim voltage) is the next step, within the supply current of about
0.1 mA.

**Metastable latches in the idle lane.** With ``pd`` high and the clocks held
low, the lane's operating point found each SR latch at its unstable balance,
with ``qi`` and ``qbi`` near 0.34 V at tt, so the NAND gates and the output
buffers conducted. The four slicers drew 491.5 uA at tt, and the idle lane drew
6.3 % of its active supply current at tt and 5.8 % at ss against 2 %. The
slicer now has a ``park`` input that resets the latch, and the idle lane draws
0.38 % at tt and 0.50 % at ss (figures below).

**Park by overpowering the latch.** The first park device was an NMOS from
``qi`` to ``vss`` on ``park``, which has to overpower ``Npset_b`` in a set
latch. In a transient from a set latch, 1 fin failed at every corner, and 2
fins flipped the latch at tt and ss but left ``qi`` at 0.46 V at ff with the slicer
drawing 155 uA. With 3 fins it flipped at ff as well. A PMOS from ``vdd`` to ``qbi`` on
the complement of ``park`` (1 or 2 fins) failed at every corner, alone or with
a 1-fin pull-down on ``qi``. ``park`` now cuts the holder from ``vdd`` instead,
so a 1-fin pull-down meets no opposition. The cut costs no measurable
clock-to-q (59.9 ps at ss with ``Nphold`` alone), and the drain of ``Npark`` on
``qi`` costs 0.4 ps at ss.

**Trim range spread by mirror mismatch.** With every threshold shifted by
σ(Vth) = 30 mV/√(nfin), the trim range of the 20 seeds of bench ``slicer``
ran from 12 to 121 mV at tt, and the smallest range was 12.1 mV at tt,
17.9 mV at ss and 7.9 mV at ff against the 40 mV row. The seeds with the
smallest ranges could not reach their offsets of about 30 mV, so the residual
was 18.1 mV at tt and 22.7 mV at ff against 12 mV. The cause was the trim
unit. Its 10 uA, 1 uA and 0.1 uA mirrors work in weak inversion, where a
threshold shift moves the current exponentially, and most of them had 1 fin.
Shifting the devices of one group at a time and reading the DC trim voltages
at codes +31, -31 and 0 gives the spread of the trim voltage (sigma of its
logarithm over the seeds, tt): 0.76 with every device shifted, 0.79 with the
mirror devices alone, 0.12 with the bank devices alone and 0.003 with the
switches alone. Of the mirror devices, ``Nptref_m`` gave 0.52, ``Ntrim_d``
0.26, ``Nptrim_d`` 0.25, ``Ntrim_m`` 0.21, ``Nptref_d`` 0.19 and ``Ntref``
0.18.

Three sizings were tried on the same DC reading, which predicted the bench's
smallest range within 1 mV (11.4 against 12.1 mV at tt, 8.0 against 7.9 mV
at ff). The input-referred figures below scale the DC trim voltage by the
bench's nominal ratio at the corner, so they are estimates, and they ignore
the trim pair's compression at large codes. The last two columns are from
bench ``slicer`` (schematic). The first row's were run on the first design,
and the third row's are those of the widened mirror design, from
``python3 benches/slicer.py --corner CORNER --table
lanemodel/corners/slicer_residual.json`` (535 CPU s at tt, 496 at ff).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sigma of log, tt and ff
     - Smallest range, tt and ff (estimate)
     - ``trim_range_mv``, tt and ff (bench)
     - ``residual_mv``, tt and ff (bench)
   * - First design
     - 0.76 and 0.91
     - 11.4 and 8.0 mV
     - 12.1 and 7.9 mV
     - 18.1 and 22.7 mV
   * - Mirror and bank devices 4 times wider, same currents
     - 0.48 and 0.59
     - 27 and 23 mV
     -
     -
   * - Mirror and bank devices 16 times wider, same currents (applied, then replaced)
     - 0.30 and 0.37
     - 47 and 45 mV
     - 45.4 and 42.6 mV
     - 5.7 and 5.3 mV
   * - As above, with ``Ntref`` and ``Nptref_d`` 4 times wider again (30 uA
       more a slicer)
     - 0.24 and 0.31
     - 54 and 50 mV
     -
     -

The mirror and bank devices were then made 16 times wider at the same
currents, which gave a smallest range of 45.4, 61.9 and 42.6 mV and a residual of 5.7,
5.3 and 5.3 mV at tt, ss and ff, with no calibration failure over the 20
seeds. Its smallest step was 1.38 mV at tt and 1.25 mV at ff, against the
design target of 1.45 mV, and its smallest range at ff was under the 45 mV
target. The sizing put 496 fins in each bank and 160 in ``Ntrim_d`` on nodes
that carried 0.1 to 1 uA. The trim voltages then settled within a quarter step 7.25 ns after a code change and 10.9 ns after
``pd`` falls at ss, inside the 16 ns and 13 ns that the logic gives, but not
at tt and ff (next entry).

**Trim slow to settle after pd falls.** With the mirror and banks widened
16 times, the trim voltages at codes +31 and -31 took 27.25 ns at tt and
23.5 ns at ff (``slicer_settle.sp``, nominal slicer) to come within a quarter
step after ``pd`` falls, and seed 13 of bench ``slicer`` took 30 ns or more at
tt, against the 13 ns that ``bias_wait`` and the divider release give before
the first decision. ss met it (10.9 ns). The cause was ``ptrim``, the gate line
of the PMOS bank, whose 16-fin diode carried one 0.1 uA unit and had to pull
down the gates of 512 fins when ``pd`` fell. Running ``Ntrim_m`` and
``Nptrim_d`` at 1 uA brought seed 13 to 12.0 ns at tt but was not applied. The
resistor-referenced DAC (next entries) has no such node and settles in 5 to
6 ns over every seed and corner.

**Trim range short of the offsets' tails.** The mirror design met the 40 mV
row, but its ranges spread from about 43 to 112 mV over the 20 seeds, so a
normal fitted to them and one to the offsets before trim put the probability
that an offset lies beyond the range in its direction far above 1e-5. The
trim was therefore rebuilt as a DAC whose full-scale current is a resistor
ratio (the design above). The attempts on the way are listed below. The
screens use the trip search of bench ``slicer`` on its 20 seed copies at codes
0, +31 and -31 only, and compute the probability as the bench does, with
``build/venv/bin/python3 benches/design/slicer_screen.py --corner CORNER --out
FOLDER`` on the netlist of each attempt (``--netlist``), and ``--shift REGEX``
to shift one group of devices only (about 45 CPU s a screen on two ngspice
runs). A screen finds code 0 to 0.625 mV and the bench to 0.125 mV, so their
figures differ a little (3.6e-6 against 6.5e-6 at ss on the applied design).
All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Offset sigma
     - Range, positive and negative (mean and sigma)
     - Probability
   * - 6-fin trim pair, 25 kOhm, ``vc`` at 0.60 V, one source resistor for all banks, 2 fins a unit
     - tt
     - 23.3 mV
     - 127.2 and 16.2, 125.9 and 15.6 mV
     - 7.5e-6
   * - 8-fin trim pair on a 16-fin tail, 14 kOhm
     - tt
     - 25.9 mV
     - 127.4 and 14.8, 127.0 and 16.4 mV
     - 2.9e-5
   * - As above, 18 kOhm
     - tt, ss, ff
     - 25.9, 27.1, 26.1 mV
     - 158.8 and 21.9, 156.0 and 22.0 mV at tt, 155.7 and 20.4, 154.5 and 23.8 mV at ss
     - 3.9e-6, 1.2e-5, 7.2e-7
   * - As above, 20 kOhm
     - ss
     - 27.1 mV
     - 165.6 and 24.1, 165.5 and 26.0 mV
     - 7.9e-6
   * - As above with ``vc`` 0.03 V higher (``Rtop`` 3 kOhm), 18 kOhm
     - ss
     - 27.9 mV
     - 155.1 and 20.5, 153.1 and 24.4 mV
     - 2.2e-5

With the 6-fin pair and 25 kOhm, shifting one group of devices at a time gave
a range sigma of 2.4 to 2.8 mV from the trim unit, 10.3 to 13.1 mV from the
trim pair and its tail, 8.1 to 9.0 mV from the input pair and its tail and 3.0
to 3.2 mV from the cross pairs and precharge devices, so the mirror's spread
was gone and the two pairs' gain now sets the range's spread.

**Bank split in weak inversion.** The first cut of the new DAC had one source
resistor for all five banks at 2 fins a unit (20 kOhm trim resistors, 8-fin
trim pair). Its full scale held, but the split between the banks followed
each bank's threshold exponentially, as in the mirror design, because every
bank ran at 0.2 uA a fin. Bench ``slicer`` at tt gave a residual of 13.3 mV
(seed 8 ended at code -5, with code -6 beyond its offset) against the 12 mV
row, with an untrimmable probability of 2.0e-6 and a worst settling of
3.90 ns (``python3 benches/slicer.py --corner tt``, 172.5 CPU s). Each bank now
has its own source resistor, carrying the replica's 0.2 V, at 4 fins a unit.
At tt that gave a residual of 5.94 mV and 2.8e-6 (186.5 CPU s), but at ss the
probability was 2.0e-5, with a range sigma of 26 to 28 mV on a mean of 165 mV
(pos and neg ranges correlated by 0.8, so a gain spread), and the middle code
was 6.9 steps above 16/31.

**Range spread from the pairs' gain at ss.** At ss the input pair works at a
small overdrive, so at trip points of about 165 mV its transfer compresses and
every gain error of the trim path is magnified. One group of devices at a time
at ss (20 kOhm, 8-fin trim pair) gave a range sigma of 21 mV from the trim pair,
21 mV from the input pair, 16 mV from the cross pairs and precharge devices,
11 mV from the trim unit and 7.5 mV from the latch, and more range only
raised the spread with it (23 kOhm: 1.2e-5, 26 kOhm: 1.1e-5). What helped was a
smaller offset before trim and a better replica:

.. list-table::
   :header-rows: 1

   * - Attempt at ss
     - Offset sigma
     - Range, positive and negative (mean and sigma)
     - Probability
   * - Cross NMOS 12 fins and PMOS 9 fins
     - 25.9 mV
     - 165.8 and 20.4, 170.1 and 29.8 mV
     - 8.0e-6
   * - Replica 32 fins
     - 27.0 mV
     - 162.3 and 24.4, 163.4 and 25.9 mV
     - 1.0e-5
   * - Both, 23 kOhm
     - 25.9 mV
     - 177.2 and 21.9, 182.1 and 28.9 mV
     - 1.4e-6
   * - Cross NMOS 12 and PMOS 6 fins, replica 32 fins, 23 kOhm
     - 25.6 mV
     - 178.4 and 24.4, 179.0 and 27.4 mV
     - 1.1e-6
   * - Cross NMOS 10 and PMOS 6 fins, replica 32 fins, 23 kOhm (applied)
     - 26.0 mV
     - 175.3 and 26.5, 177.3 and 28.9 mV
     - 3.6e-6

The cross PMOS at 9 fins left the slicer undecided at 1 mV at ss in
``slicer_dynamic.sp`` (``ln`` still at 0.25 to 0.3 V when ``q`` was read), and
with the cross NMOS at 12 fins clock-to-q at 1 mV rose from 59.7 to 68.4 ps at
ss. With 10 fins it is 60.3 ps, as before the trim was replaced, so the
applied design has 10 NMOS and 6 PMOS fins in the cross pairs.

**Precharge short at ss with doubled wire loads.** With the cross NMOS at 10
fins and the trim pair at 8, the clean-clone CI run at commit e905c4b stopped
bench ``timing`` at ss with ``wire_scale`` 2: at the nominal clock shift the
slicer never gave a 1, at 1 mV and at 8 mV alike. Its waveforms showed ``ln``
back at only 0.57 V and ``xp`` and ``xn`` at 0.47 and 0.52 V when the clock
rose again, so the node left lower by the last decision won the next one,
and the slicer repeated its decision. The precharge devices, 4 fins on ``lp``
and ``ln`` and 2 on ``xp`` and ``xn``, had been sized for the smaller cross
pair. With 6 and 3 fins the same deck gave the pattern at 1 mV, and they are
applied.

Figures
-------

All figures are from the schematic. The first table is of the present
design. The tables after it and the park figures were measured on the mirror
design, with a 6-fin trim pair on a 12-fin tail and 8-fin cross NMOS, and were
not run again except where a row says so. The benches drive each input through
160 Ohm with 12 fF at the pin, at the CTLE common mode of the corner (0.50 V at
tt, 0.47 V at ss, 0.53 V at ff), clock each slicer from a pulse source through
1 kOhm and three inverters, and load ``q`` with 4 fF (one demux input and 3 fF
of wire) and ``qb`` with 0.15 fF. ``slicer_four.sp`` instead drives four
slicers at codes 0, +31, -31 and +5 from one 150 Ohm source at 0.5 V and one
clock. Clock-to-q is from ``clk`` at ``vdd/2`` to the later of ``q`` and ``qb``
at ``vdd/2``, worst of both decisions, with data toggling every period. The
trip point is found by bisection over noiseless transient runs on the decision
of the third clock edge, with ``q`` low from the edge before. Each deck is run
at one corner with ``build/venv/bin/python3 -m imphase.spice
benches/design/DECK.sp --corner CORNER``.

.. list-table:: Present design (``slicer_dynamic.sp`` about 3 CPU s a run, DC operating point of four slicers on one bench line, trip search of bench ``slicer`` on the nominal slicer, bench ``slicer`` runs of ``doc/notes/slicer_bench.rst``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Before the trim was replaced
   * - Clock edge at ``clk``, 20-80 %
     - 8.8 ps
     - 14.4 ps
     - 5.7 ps
     - 8.6, 14.1 and 5.6 ps
   * - Clock-to-q, 1 mV
     - 40.9 ps
     - 60.3 ps
     - 29.8 ps
     - 41.8, 60.3 and 30.4 ps
   * - Clock-to-q, 10 mV
     - 37.2 ps
     - 53.6 ps
     - 26.9 ps
     - 37.7, 54.4 and 27.2 ps
   * - Clock-to-q, 100 mV
     - 33.6 ps
     - 48.2 ps
     - 24.2 ps
     - 34.0, 48.8 and 24.5 ps
   * - First output, 1 mV
     - 33.7 ps
     - 48.1 ps
     - 24.9 ps
     - 34.7, 47.7 and 25.6 ps
   * - Supply current, 8 GHz, toggling data, 1 mV
     - 101 uA
     - 99 uA
     - 112 uA
     - 91, 89 and 100 uA
   * - Trim voltage ``v(vtb) - v(vta)`` at codes +16 and +31 (DC)
     - 148.6 and 284.5 mV
     - 151.2 and 282.2 mV
     - 150.8 and 289.9 mV
     -
   * - Trip point at codes +16 and -16, nominal
     - +106.3 and -106.9 mV
     - +107.2 and -106.3 mV
     - +106.3 and -106.9 mV
     -
   * - Trip point at codes +31 and -31, nominal
     - +186.3 and -186.9 mV
     - +186.9 and -186.3 mV
     - +200.0 and -200.7 mV
     - +56.9 and -58.2, +58.1 and -60.8, +59.2 and -60.0 mV
   * - Trip point at code 0, nominal
     - +0.31 mV
     - -0.31 mV
     - +0.31 mV
     - -0.44, -0.51 and -0.31 mV
   * - Sampling instant after the clock crossing, bench ``slicer``
     - 1.07 ps
     - -0.15 ps
     - 0.97 ps
     - 1.49, 0.92 and 1.07 ps

.. list-table:: Trip points of the present design (``slicer_trip.sp``, bisection over +-280 mV in 13 steps, input at -300 mV on the two edges before, 79 to 116 CPU s a run)
   :header-rows: 1

   * - Trip point
     - tt
     - ss
     - ff
   * - Code 0
     - -0.44 mV
     - +0.79 mV
     - -0.24 mV
   * - Codes +1 and -1
     - +6.32 and -7.42 mV
     - +8.03 and -6.80 mV
     - +6.39 and -7.08 mV
   * - Codes +4 and -4
     - +26.69 and -27.86 mV
     - +29.36 and -29.09 mV
     - +26.63 and -27.31 mV
   * - Codes +8 and -8
     - +53.63 and -55.13 mV
     - +57.05 and -58.69 mV
     - +53.63 and -54.45 mV
   * - Codes +16 and -16
     - +105.72 and -108.32 mV
     - +106.54 and -114.95 mV
     - +107.43 and -108.59 mV
   * - Codes +31 and -31
     - +181.94 and -187.61 mV
     - +167.58 and -191.92 mV
     - +193.08 and -195.13 mV
   * - Step, codes 16 to 31
     - 5.08 and 5.29 mV
     - 4.07 and 5.13 mV
     - 5.71 and 5.77 mV
   * - Step, code 0 to +1 and -1
     - 6.77 and 6.97 mV
     - 7.25 and 7.59 mV
     - 6.63 and 6.84 mV

The deck was widened for this design (its window was +-70 mV and its input
before the test edge -25 mV) and given the 1 GOhm shunts of the other decks,
without which its operating point failed at ff. With 300 mV at the input on the
edges before, code +31 at ss trips 19 mV lower than in the bench's search,
which alternates about the trip point (+186.9 mV). The likely cause, not
checked, is the kick of the trim pair on ``vta`` and ``vtb``, which depends on
the input of the last few edges and decays with the trim nodes' 1 ns time
constant at ss. The widened mirror design gives +85.1 mV at code +31 at ss in
the same deck. Near code 0, where calibrated slicers sit, the two searches
agree within about 1 mV.

The trip points of the nominal slicer are found to 0.625 mV. The supply
current rose by about 10 uA, the trim unit's full-scale current, which now
flows at every code, together with the larger trim tail. Clock-to-q is within
1 ps of its value before the trim was replaced.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Deck
   * - Four slicers, one source and clock
     - converge, run
     - converge, run
     - converge, run
     - ``slicer_four.sp``
   * - Clock edge at ``clk``, 20-80 %
     - 8.6 ps
     - 14.1 ps
     - 5.6 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 1 mV
     - 41.8 ps
     - 60.3 ps
     - 30.4 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 10 mV
     - 37.7 ps
     - 54.4 ps
     - 27.2 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 100 mV
     - 34.0 ps
     - 48.8 ps
     - 24.5 ps
     - ``slicer_dynamic.sp``
   * - First output, 1 mV
     - 34.7 ps
     - 47.7 ps
     - 25.6 ps
     - ``slicer_dynamic.sp``
   * - Supply current, 8 GHz, toggling data, 1 mV
     - 91 uA
     - 89 uA
     - 100 uA
     - ``slicer_dynamic.sp``
   * - Sampling instant after the clock crossing, source step
     - 0.2 ps
     - -1.2 ps
     - 0.3 ps
     - ``slicer_sampling.sp``
   * - Sampling instant after the clock crossing, pin step
     - 1.9 ps
     - 0.8 ps
     - 1.7 ps
     - ``slicer_sampling.sp``

The trim figures below are from ``slicer_trip.sp``. A step is the change of the
trip point between neighbouring measured codes, divided by their code
difference. The range is the trip point at code +31 or -31 less that at code 0.

.. list-table::
   :header-rows: 1

   * - Trip point
     - tt
     - ss
     - ff
   * - Code 0
     - -0.44 mV
     - -0.51 mV
     - -0.31 mV
   * - Codes +1 and -1
     - +1.67 and -2.56 mV
     - +1.74 and -2.84 mV
     - +1.88 and -2.43 mV
   * - Codes +2 and -2
     - +3.73 and -4.61 mV
     - +3.93 and -5.09 mV
     - +4.00 and -4.55 mV
   * - Codes +4 and -4
     - +7.83 and -8.72 mV
     - +8.31 and -9.40 mV
     - +8.17 and -8.72 mV
   * - Codes +8 and -8
     - +15.9 and -16.8 mV
     - +16.8 and -18.0 mV
     - +16.4 and -17.1 mV
   * - Codes +16 and -16
     - +31.3 and -32.2 mV
     - +32.7 and -34.3 mV
     - +32.3 and -32.9 mV
   * - Codes +31 and -31
     - +56.9 and -58.2 mV
     - +58.1 and -60.8 mV
     - +59.2 and -60.0 mV
   * - Range from code 0
     - +57.4 and -57.8 mV
     - +58.6 and -60.3 mV
     - +59.5 and -59.7 mV
   * - Smallest step (codes 16 to 31)
     - 1.71 mV
     - 1.69 mV
     - 1.80 mV
   * - Largest step
     - 2.12 mV (0 to +-1)
     - 2.32 mV (0 to -1)
     - 2.19 mV (0 to +1)

Park figures
------------

``slicer_park.sp`` clocks three slicers through three decisions with ``inp``
10 mV above ``inn``, so each latch is set, and then holds ``clk`` low. The first
slicer is parked from a 1 kOhm register output 200 ps later, the second never
parks, and the third is parked with its clock and ``nb_trim`` at ``vss``, as in
an idle lane. Currents are averaged over the last 0.5 ns of the 2 ns run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``q`` falls after the ``park`` source crosses ``vdd/2``
     - 43 ps
     - 59 ps
     - 32 ps
   * - ``q`` and ``qb`` parked
     - 0 and ``vdd``
     - 0 and ``vdd``
     - 0 and ``vdd``
   * - Latch not parked, ``q`` 1.5 ns after the last decision
     - ``vdd``
     - ``vdd``
     - ``vdd``
   * - Supply current, parked, ``nb_trim`` on
     - 16.5 uA
     - 14.3 uA
     - 21.0 uA
   * - Supply current, not parked, clock stopped, ``nb_trim`` on
     - 16.5 uA
     - 14.3 uA
     - 21.0 uA
   * - Supply current, parked, ``nb_trim`` at ``vss``
     - 5.1 uA
     - 4.8 uA
     - 6.6 uA

The idle current of the whole lane below is the operating point that
``imphase.lane.run_idle`` takes (``pd``, ``park`` and ``div_rst`` high) on
the schematic, at data code 22 at tt and 230 at ss with every trim at 0. The
percentage is taken against the mean active supply current of the last lane
runs (8,069 uA at tt and 6,804 uA at ss, in ``doc/notes/lane.rst``).

.. list-table::
   :header-rows: 1

   * - Idle lane
     - tt
     - ss
     - ff
   * - Supply current
     - 30.6 uA
     - 33.9 uA
     - no operating point
   * - Share of the active current
     - 0.38 %
     - 0.50 %
     - no operating point
   * - CPU (s)
     - 100
     - 92
     - 919

Of the idle current at tt, the four slicers draw 20.3 uA (their trim dividers)
and the ``vcm_in`` divider 10 uA, and at ss 19.0 uA and 7.9 uA. The rest is
leakage.

At ff the idle operating point fails as before the park reset (gmin and source
stepping and the transient start fail at ``ibias``), and it fails the same way
with the slicers replaced by their stand-ins, so the slicers are not its cause.

With the widened trim unit, bench ``lane`` takes the idle lane from its start
transient (``signoff sim signoff/imphase.toml lane --corner CORNER``,
schematic) and gave ``vdd`` currents, ``ibias`` not counted, of 32.64 uA
(0.404 %) at tt, 36.19 uA (0.532 %) at ss and 41.26 uA (0.410 %) at ff
against the 2 % row at that step. The present figures, with ``ibias`` counted and not, are in
``doc/notes/lane.rst``, Idle.

The park reset moved the slicer's own figures as below. The earlier figures are
from the same decks on the slicer without ``park``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Without park
     - With park
   * - Clock-to-q, 1 mV
     - tt
     - 41.6 ps
     - 41.8 ps
   * -
     - ss
     - 59.9 ps
     - 60.3 ps
   * -
     - ff
     - 30.2 ps
     - 30.4 ps
   * - First output, 1 mV
     - tt
     - 34.2 ps
     - 34.7 ps
   * -
     - ss
     - 47.1 ps
     - 47.7 ps
   * -
     - ff
     - 25.6 ps
     - 25.6 ps
   * - Sampling instant, pin step
     - tt, ss, ff
     - 1.9, 0.8 and 1.7 ps
     - 1.9, 0.8 and 1.7 ps
   * - Trim range from code 0
     - tt
     - +57.4 and -57.8 mV
     - +57.4 and -57.8 mV
   * -
     - ss
     - +58.5 and -60.4 mV
     - +58.6 and -60.3 mV
   * -
     - ff
     - +59.5 and -59.7 mV
     - +59.5 and -59.7 mV

The trip points at tt and ff are unchanged, and at ss codes 0 and +2 moved by
one bisection step (0.07 mV). Each corner's four trim and timing decks took
440 to 490 CPU s, about 390 of them in ``slicer_trip.sp``.
