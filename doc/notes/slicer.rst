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

The offset trim is a second, smaller input pair (6 fins against 10, on its own
clocked tail of 12 fins) whose gates sit on the trim voltages ``vta`` (beside
``inp``) and ``vtb`` (beside ``inn``). Both are tied through 12.5 kOhm to
``vc``, a divider at 0.71 ``vdd`` that follows the CTLE common mode from corner
to corner. A PMOS bank sources the code current into one trim node and an NMOS
bank sinks the same current from the other, so ``vc`` carries no code current
and the common mode of the trim pair stays put. The banks are binary (1, 2, 4, 8
and 16 units), switched by ``trim4`` to ``trim0``, and ``trim5`` steers them. The
unit is ``nb_trim`` (10 uA a fin) divided by 10 twice in a local mirror into
0.1 uA. The mirror and bank devices are wide for their currents (a bank unit
has 16 fins, weight 16 has 256, and the mirror diodes 160), because they work
in weak inversion, where a threshold shift moves the current exponentially.
Because the unit follows 1/``res_scale`` and the resistors follow
``res_scale``, the trim voltage step holds over corners (5.63 mV at the trim
gates at ss), and the trip step is that voltage times the ratio of the two
pairs' gm. The nominal trip step is 2.68 mV at tt, and codes +31 and -31 trip
at +81.0 and -81.0 mV (the trim run of bench ``model`` at tt).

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
     - bias line, 10 uA a fin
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

The trim divider and, while ``nb_trim`` is biased, the trim mirror stay on in
park. They set the trim voltages, which take several nanoseconds to return from
a rail (the divider and its capacitors alone have a time constant of about
3.5 ns), while the lane compares data 1.8 ns after ``park`` falls. With ``pd``
high the bias block holds ``nb_trim`` at ``vss``, so an idle slicer draws its
divider current and leakage only.

Trim settling
-------------

The trim unit runs on 0.1 to 1 uA, and its mirror and bank gates are wide, so
``ptrim`` and ``ntrim`` settle slowly. The logic gives the trim voltages two
intervals (``doc/logic.rst``). After each code change of
calibration the sequencer waits ``cal_settle`` (16 ``clk_ctl`` cycles, 16 ns)
before it asks for the 64 decisions, and the decisions it counts are all taken
later than that less the 4 to 5 ns that they spend in the demux and the word
pipeline. At resume the trims hold their stored codes while ``pd`` is high, and
``nb_trim`` is at ``vss``, so the whole mirror starts from off. ``park`` falls
``bias_wait`` (10 ns) after ``pd``, and ``div_rst`` 3 cycles later, so the
clocks start and the first decision is taken about 13 ns after ``pd`` falls.

``slicer_settle.sp`` measures both. Five slicers on a ``nb_trim`` line
as in bench ``slicer`` (a 2-fin diode on 20 uA/``res_scale``) are clocked at
8 GHz with a zero input and change code 4 ns into the run. Four slicers on the
bias block's ``nb_trim`` hold codes +31, -31, +16 and +1, ``pd`` falls 4 ns into
the run, ``park`` 10 ns later, and their clock starts 13 ns after ``pd``. The
deck averages the differential trim voltage ``v(vtb) - v(vta)`` over each clock
period and gives the time after the event at which it last lay more than a
quarter of a step from its mean over the last 10 ns of the 44 ns run. The
step at the trim gates is 5.63 mV at ss (code +31 gives 174.6 mV).

.. list-table:: Settling to a quarter step at ss (schematic, ``build/venv/bin/python3 -m imphase.spice benches/design/slicer_settle.sp --corner ss``, 936 s on one core)
   :header-rows: 1

   * - Event
     - Settling
     - Interval of the logic
   * - Code 0 to +16 and 0 to -16
     - 7.25 ns
     - 16 ns (``cal_settle``)
   * - Code +16 to +8
     - 4.25 ns
     - 16 ns
   * - Code -16 to -24
     - 5.13 ns
     - 16 ns
   * - Code +30 to +31
     - 0.13 ns
     - 16 ns
   * - ``pd`` falls, codes +31 and -31
     - 10.9 ns
     - 13 ns (``bias_wait`` and 3 cycles)
   * - ``pd`` falls, code +16
     - 9.5 ns
     - 13 ns
   * - ``pd`` falls, code +1
     - 4.9 ns
     - 13 ns

At ss the trims settle within both intervals. ss is not the slowest corner,
however. The deck was run again at every corner with only slicers 0 (code 0
to +16), 5 and 6 (``pd`` falls, codes +31 and -31), both on the nominal
slicer and on seed 13 of bench ``slicer``, whose range is the smallest at ss
and at tt (the seed copy of the bench's run at the corner, about 260 CPU s a
run).

.. list-table:: Settling to a quarter step, slicers 0, 5 and 6 (schematic)
   :header-rows: 1

   * - Slicer
     - Corner
     - Code 0 to +16
     - ``pd`` falls, codes +31 and -31
     - Step at the trim gates
   * - Nominal
     - tt
     - 6.75 ns
     - 27.25 ns
     - 4.90 mV
   * -
     - ss
     - 7.25 ns
     - 10.9 ns
     - 5.63 mV
   * -
     - ff
     - 5.13 ns
     - 23.5 ns
     - 5.18 mV
   * - Seed 13
     - tt
     - 12.4 ns
     - 30 ns or more
     - 2.79 mV
   * -
     - ss
     - 8.25 ns
     - 12.0 ns
     - 4.23 mV
   * -
     - ff
     - 10.0 ns
     - 29.25 ns
     - 2.67 mV

After ``pd`` falls the trims miss the 13 ns interval at tt and ff. 13 ns after
``pd`` falls the nominal slicer at code +31 is still 2.9 steps short at tt
(about 8 mV at the input) and 1.7 steps at ff, and seed 13 is 5.5 and 4.1
steps short. After a code change the nominal slicer settles in at most
7.25 ns, but seed 13 at tt needs 12.4 ns, about as long as the logic's
interval less the pipeline. The slowest cases decay with a time constant of
about 6 ns and are not fully settled when the reference window of the 44 ns
run begins, so their figures are somewhat short. This is the open entry under
Design failures.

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
and the third row's are those of the design now in ``spice/slicer.sp``, from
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
   * - Mirror and bank devices 16 times wider, same currents (applied)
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

The mirror and bank devices are now 16 times wider at the same currents,
which gives a smallest range of 45.4, 61.9 and 42.6 mV and a residual of 5.7,
5.3 and 5.3 mV at tt, ss and ff, with no calibration failure over the 20
seeds (``doc/notes/slicer_bench.rst``). Its smallest step is 1.38 mV at tt
and 1.25 mV at ff, against the design target of 1.45 mV, and its smallest
range at ff is under the 45 mV target. The sizing puts 496 fins in each bank
and 160 in ``Ntrim_d`` on nodes that carry 0.1 to 1 uA. The trim voltages then
settle within a quarter step 7.25 ns after a code change and 10.9 ns after
``pd`` falls at ss, inside the 16 ns and 13 ns that the logic gives, but not
at tt and ff (next entry). A trim whose step comes from resistor ratios rather
than from a current mirror would not depend on the thresholds at all.

**Trim slow to settle after pd falls (open).** With the widened mirror, the
trim voltages at code +31 take 27.25 ns at tt and 23.5 ns at ff to come within
a quarter step after ``pd`` falls, against the 13 ns that ``bias_wait`` and the
divider release give, and seed 13 takes 30 ns at tt (Trim settling, above).
The cause is ``ptrim``, the gate line of the PMOS bank. While ``pd`` is high
the whole mirror is off and ``ptrim`` sits near ``vdd``. When ``pd`` falls its
diode ``Nptrim_d`` carries one unit (0.1 uA) in 16 fins and must pull down the
gates of 512 fins. At 125 C the step of ``ptrim`` is small (it sits 54 mV
below ``vdd`` at ss), but at 25 C and -40 C it is larger, and a seed with a
smaller unit is slower still. The first attempt, not applied yet, runs
``Ntrim_m`` and ``Nptrim_d`` at 1 uA with 160 fins each, so the PMOS bank's
unit is a tenth of the diode and ``ptrim`` is driven by ten times the
current, for 0.9 uA more a slicer. On seed 13 at tt (the same deck, slicers 0,
5 and 6, with the seed copy drawn on the changed netlist) it settles in
12.0 ns after ``pd`` falls and 5.0 ns after the change to +16, against 30 ns
and 12.4 ns before, and it is 0.13 steps short 13 ns after ``pd`` falls. The
nominal slicer with it settles in 6.4 ns after ``pd`` falls and 2.6 ns after
the change to +16 at ff, against 23.5 and 5.1 ns before (260 CPU s a run).
Bench ``slicer`` on a copy of the project with it (``python3 benches/slicer.py
--corner CORNER``, schematic, 454 and 436 CPU s) gives a residual of 5.44 and
5.81 mV and a smallest range of 45.4 and 43.2 mV at tt and ff, with no
calibration failure. It still needs bench ``slicer`` at ss, this deck at every
corner and the lanes to be run again before it is applied. A longer ``bias_wait`` (40 ns) would also cover
the present design, at the cost of 30 ns in every resume.

Figures
-------

All figures are from the schematic. The figures of this section and the park
figures were measured before the trim unit's mirror and bank devices were
widened, which changed no device outside the trim unit. The benches drive each input through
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
schematic) and gives 32.64 uA (0.404 %) at tt, 36.19 uA (0.532 %) at ss and
41.26 uA (0.410 %) at ff against the 2 % row.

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
