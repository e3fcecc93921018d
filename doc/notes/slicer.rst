Slicer
======

The slicer is a StrongARM latch followed by a NAND SR latch. The NMOS input
pair integrates on ``xp`` and ``xn`` while ``clk`` is high, the cross-coupled
pair regenerates onto ``lp`` and ``ln``, and every inner node is precharged to
``vdd`` while ``clk`` is low. ``lp`` falls when ``inp`` wins and sets ``q``;
``ln`` falls when ``inn`` wins and resets it. The SR latch holds the decision
while the StrongARM precharges, so ``q`` is valid for a whole clock period.

The offset trim is a sign-magnitude current DAC on the integration nodes. A
local mirror divides the ``nb_trim`` unit (10 uA a fin) by 12 onto ``ntrim``,
which is steered by ``trim5`` to the gates of one of two identical binary
banks (1, 2, 4, 8 and 16 fins), one on ``xp`` and one on ``xn``. ``trim4`` to
``trim0`` switch the branches of both banks, so each integration node sees the
same load whatever the sign. A clocked foot turns the trim current off during
precharge.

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
value of ``v(inp) - v(inn)`` at which ``q`` goes from 0 to 1, moves by
``+T`` steps. A positive code draws its current from ``xn``, so ``inp`` needs
more drive to win.

Design failures
---------------

**Trim unit far too large.** In the first cut, with one fin of the ``nb_trim``
density a unit and series sign switches, codes +1 and -1 moved the trip point
by about 22 mV at tt (the hysteresis below included). A local 1/12 mirror now
feeds the banks. The open entry below shows that the unit size was not the
whole story.

**Hysteresis of 13 mV.** With the ``lp`` and ``ln`` devices on top of the NAND
stacks, their gate load depended on the held state, and the trip point at code
0 was +8.2 mV when ``q`` started low against -5 mV otherwise. The input devices
now sit at the bottom of each stack, and the trip point at code 0 is -0.4 mV
with ``q`` low beforehand.

**Clock-to-q too long.** The first cut with ``lvt`` devices latched both
outputs 66 ps after the clock at tt with 1 mV. The latch core and the NAND
gates are now ``slvt`` with a 20-fin tail, which gives 40 ps at tt and 57 ps
at ss with 1 mV. The ss figure still misses the 40 ps target, mostly in the
second NAND, which must charge the 4 fF of ``q``. This is open.

**Trim transfer compressive and not monotonic.** Open. With the 1/12 unit
(0.83 uA a fin) the trip point at tt moved by +1.9, +3.3, +4.8, +6.6 and
+7.7 mV for codes 1, 2, 4, 8 and 16 (from -0.4 mV at code 0), about 1.5 mV for
each doubling, and code 31 gave only +5.2 mV. A larger decoupling capacitor on
``ntrim``, bit switches scaled with their weight, and moving the sign from
series switches to the bank gates (to equalise the load on ``xp`` and ``xn``)
did not cure it. A shift that grows with the logarithm of the current points
at charge, not current. Over the 10 to 15 ps of integration the unit moves
almost no charge, while the branch nodes of the active bank, whose mirror
conducts into the floating foot during precharge, start each evaluation at a
lower voltage than those of the idle bank and draw a charge from ``xp`` or
``xn`` that depends on the subthreshold current. The next step is a unit of
several microamperes whose branch nodes are reset alike on both sides during
precharge. A run with the full ``nb_trim`` unit (10 uA a fin) on the banks gave
+13.9 mV for code 1 and then saturated near +23 mV (+22.6, +23.4 and +20.5 mV
for codes 4, 16 and 31), so current injected on the integration nodes alone
cannot reach +-45 mV with this latch. The trim may have to act for longer than
the integration, for example on the regeneration nodes or through a second,
trimmed input pair. The checked-in netlist keeps the 1/12 unit.

**Operating point at ff.** Every ff run stops at the first time point with
NaN node voltages, at -40 C only. A two-device probe at ff converges, so the
cause is in the bench or the slicer and is open. No ff figure exists yet.

**Singular matrix warnings.** The bisection deck reruns the operating point
after each ``alter``, and gmin stepping prints singular-matrix warnings for
the bistable SR latch, so the runner voids those runs. The tt trip figures below
were read from the log of such runs. The ss run had no such warning.

Figures
-------

All figures are from the schematic with the bench loads (150 Ohm and 12 fF at
each input, 4 fF on ``q``, 0.5 fF on ``qb``, and the clock from a pulse source through
1 kOhm and three inverters). Clock-to-q is from ``clk`` at ``vdd/2`` to the
later of ``q`` and ``qb`` at ``vdd/2``, worst of both decisions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Deck
   * - Clock edge at ``clk``, 20-80 %
     - 9.0 ps
     - 15.0 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 1 mV
     - 39.7 ps
     - 56.9 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 10 mV
     - 34.5 ps
     - 49.7 ps
     - ``slicer_dynamic.sp``
   * - Clock-to-q, 100 mV
     - 29.9 ps
     - 43.0 ps
     - ``slicer_dynamic.sp``
   * - First output, 1 mV
     - 26.6 ps
     - 36.7 ps
     - ``slicer_dynamic.sp``
   * - Supply current, 8 GHz, toggling data
     - 88 uA
     - 88 uA
     - ``slicer_dynamic.sp``
   * - Supply current, 8 GHz, held data
     - 60 uA
     - 58 uA
     - ``slicer_dynamic.sp``
   * - Differential kickback at the pins, peak
     - 0.40 mV
     - 0.20 mV
     - ``slicer_dynamic.sp``
   * - Common-mode kickback at the pins, peak
     - 2.7 mV
     - 1.6 mV
     - ``slicer_dynamic.sp``
   * - Sampling instant after the clock crossing, source step
     - 1.3 ps
     - 0.4 ps
     - ``slicer_sampling.sp``
   * - Sampling instant after the clock crossing, pin step
     - 2.9 ps
     - 2.3 ps
     - ``slicer_sampling.sp``
   * - Trip point, code 0
     - -0.4 mV
     - -0.04 mV
     - ``slicer_trip.sp``
   * - Trip point, codes +1 and -1
     - +1.5 and -2.3 mV
     - +1.6 and -2.9 mV
     - ``slicer_trip.sp``
   * - Trip point, codes +16, +31 and -31
     - +7.3, +4.8 and -10.9 mV
     - +10.6, +3.3 and -32.3 mV
     - ``slicer_trip.sp``
   * - Trip point, codes +2, +4, +8 and -16
     - +2.9, +4.4, +6.2 and -8.8 mV
     -
     - ``slicer_trip_bits.sp``
