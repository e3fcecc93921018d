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
and 16 fins), switched by ``trim4`` to ``trim0``, and ``trim5`` steers them. The
unit is ``nb_trim`` (10 uA a fin) divided by 10 twice in a local mirror, about
0.1 uA a fin. Because the unit follows 1/``res_scale`` and the resistors follow
``res_scale``, the trim voltage step (about 3.6 mV at the trim gates) holds
over corners, and the trip step is that voltage times the ratio of the two
pairs' gm.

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

The trim code is ``T = (trim5 ? -1 : +1) * magnitude``. The trip point, the
value of ``v(inp) - v(inn)`` at which ``q`` goes from 0 to 1, moves by ``+T``
steps. A positive code raises ``vtb`` above ``vta``, so ``inp`` needs more drive
to win.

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
clock low, and in the 13-slicer trip deck some starting points needed source
stepping, which succeeded every time.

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
at ss is 59.9 ps with 1 mV against about 40 ps. A faster latch core (more tail
current, or a smaller trim pair with a larger trim voltage) is the next step,
within the supply current of about 0.1 mA.

Figures
-------

All figures are from the schematic. The benches drive each input through
160 Ohm with 12 fF at the pin, at the CTLE common mode of the corner (0.50 V at
tt, 0.47 V at ss, 0.53 V at ff), clock each slicer from a pulse source through
1 kOhm and three inverters, and load ``q`` with 4 fF (one demux input and 3 fF
of wire) and ``qb`` with 0.15 fF. ``slicer_four.sp`` instead drives four
slicers at codes 0, +31, -31 and +5 from one 150 Ohm source at 0.5 V and one
clock. Clock-to-q is from ``clk`` at ``vdd/2`` to the later of ``q`` and ``qb``
at ``vdd/2``, worst of both decisions, with data toggling every period. The
trip point is found by bisection over noiseless transient runs on the decision
of the third clock edge, with ``q`` low from the edge before.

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
     - 41.6 ps
     - 59.9 ps
     - 30.2 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 10 mV
     - 37.5 ps
     - 54.0 ps
     - 27.1 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 100 mV
     - 33.7 ps
     - 48.4 ps
     - 24.3 ps
     - ``slicer_dynamic.sp``
   * - First output, 1 mV
     - 34.2 ps
     - 47.1 ps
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
     - -0.44 mV
     - -0.31 mV
   * - Codes +1 and -1
     - +1.67 and -2.56 mV
     - +1.74 and -2.84 mV
     - +1.88 and -2.43 mV
   * - Codes +2 and -2
     - +3.73 and -4.61 mV
     - +4.00 and -5.09 mV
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
     - +58.5 and -60.4 mV
     - +59.5 and -59.7 mV
   * - Smallest step (codes 16 to 31)
     - 1.71 mV
     - 1.69 mV
     - 1.80 mV
   * - Largest step
     - 2.12 mV (0 to +-1)
     - 2.39 mV (0 to -1)
     - 2.19 mV (0 to +1)
