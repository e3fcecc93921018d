CTLE bench notes
================

ctle
----

``benches/ctle.py`` sends PRBS7 from the bench transmitter (0.45 Vppd, three
periods of 127 bits from 50 ps) through ``benches/parts/channel.sp`` into
``rx_term`` and ``ctle`` with ``cal`` low. The CTLE output carries its real
loads: four ``slicer`` instances with zero trims and ``nb_trim`` from the real
``bias`` block, 12 fF of wire on each output, 8 fF on each CTLE input and 5 fF
on each bias line. ``bias`` takes 20 uA/``res_scale`` into ``ibias``. D0 and E0
are clocked by the true 8 GHz clock and D1 and E1 by its complement. Both come
from one pulse source through 1 kOhm and a chain of CMOS inverters, with an
always-on pass gate in the true branch to match the extra inversion of the
complement. The last inverters (24 n and 30 p fins) are the ``dcdb`` driver
scaled by 1.2, because each drives a second slicer where the lane's driver
drives a demux, so the clock edges are within about 1 ps of the lane's at tt,
ss and ff (``doc/notes/dcdb.rst``). The rising edges land near the tt lock
point, so the slicers' kickback falls where the eye is judged. The CTLE has its
own supply source, so its current reads alone.

The bench refuses a run whose clocks do not swing within 10 % of both rails
after 2 ns, and prints the slower median 20 to 80 % rise and fall of the two
clocks (``clock_rise_ps``, ``clock_fall_ps``).

The eye of ``v(dp) - v(dn)`` is measured by ``imphase.eye.measure`` on every
UI after 2 ns, which is 353 bits. ``crossing_ps`` is the median zero crossing
less the transmitter's bit boundary, modulo one UI, and is the delay that the
model takes from bit boundary to eye crossing. The lock point is half a UI
later.

With ``--cal`` the same deck runs one PRBS7 period with ``cal`` high and the
data still running at the pads. It prints the largest excursion of either CTLE
input gate (``xctle.gp``, ``xctle.gn``) from ``vcm_in`` after 2 ns, the largest
time average of that difference, and the peak and mean differential output.

You can run it outside signoff with::

    python3 benches/ctle.py --corner ss --plot ctle_eye_ss.png
    python3 benches/ctle.py --corner ss --cal

Under signoff it reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and works
in ``$SIGNOFF_DIR``.

No operating point at ss and ff
    The first ss run met a singular matrix at the inner node of an off pmos in
    the clock chain (``n.xclk2.np#t``), which ngspice recovered from by gmin
    stepping but the runner reads as an error. At ff (-40 C) the operating
    point failed outright, with every node at NaN after gmin and source
    stepping. It fails only when the slicers and the clock chain are both in
    the deck, whatever the clock level, and the slicers hold several nodes
    between off devices whose leakage at -40 C is far below gmin. 1 TOhm on
    every node (``rshunt``) cured ss but not ff, and 1 GOhm cures both. It
    draws under 1 nA from any node, which moves no figure of the bench.

CPU time over the budget at a 1 ps step
    A 1 ps step took 46 CPU seconds for 3.6 ns at tt, which projects to over
    300 s for the 24 ns run. The print step stays at 1 ps and the largest
    internal step was set to 4 ps. Breakpoints of the transmitter and the
    clock source hold the step near their own edges. Against a 1 ps step at ss
    the half opening read 1.7 mV low, the crossing 0.25 ps late, and the eye
    height and width agreed to 0.6 mV and 0.001 UI, for about two thirds of
    the CPU time (132 against 201 s, both with the 1 TOhm shunt described
    above). The largest step is now 2 ps (next note).

Timestep too small at ff
    The eye run at ff stopped 117.5 ps into its transient with a timestep too
    small at ``ibias``, and the calibration run at 0.56 ns. ``ibias`` plays no
    part in it. ngspice names the first node of the deck that no source holds,
    and with the reference source moved to the end of the deck it named
    ``padp`` at the same 117.5 ps. At that time the complement clock has just
    risen, and D1 and E1 regenerate from a nearly balanced input. Their latches
    grow with a time constant of 2.0 ps at ff (2.8 ps at tt, 4.1 ps at ss, and
    2.1 ps at ff with every wire load doubled, from the first 160 ps of the
    deck at a 0.25 ps step). A trapezoidal step of twice that constant leaves
    the latch's differential mode without a pivot, and the clock's breakpoints
    lie 25 to 48 ps earlier, at the source, so the solver took its full 4 ps
    there. The Newton iteration diverged, and ngspice then failed at every
    smaller step. Only ff at ``wire_scale`` 1 has a constant below 2 ps, which
    is why the same run with every wire load doubled went through. Gear
    integration, singular at 1.5 constants, and 5 fF on ``ibias`` only moved
    the step sequence, so the stop moved or hid. Both runs now take at most
    2 ps, at most one constant at any corner. The eye now runs at ff, and
    the ss run took 233 CPU s under ``signoff sim``, against 109 to 146 s at
    4 ps.

Bench clock too weak for doubled wire loads
    The first chain ended in 16-fin inverters with equal n and p fins. Its
    edges were 16 ps rising and 13 ps falling at tt and 27 and 19 ps at ss,
    against about 10 ps at tt and 16 ps at ss from the ``dcdb`` driver. At ss
    with every wire load doubled its clocks swung only 0.026 to 0.556 V, so the
    bench refused the run. The last stage is now the ``dcdb`` driver scaled by
    1.2 (24 n, 30 p), the inverters after the first have 5 p fins to 4 n, and
    the pass gate has 2 fins, which puts the rising edges of the two clocks
    within 1.1 ps of half a period apart (2.0 to 2.3 ps before). The chain is
    1.6 ps faster at tt and 3.6 ps at ss, so the slicers sample that much
    earlier in the eye.

Repeated time points
    ``wrdata`` repeats time points at the channel's breakpoints, which the eye
    measurement refuses. The bench drops all but the last value at each
    repeated time and stops on a time axis that runs backwards.

Results
~~~~~~~

Figures are from the schematic, with the 2 ps step and the clock chain
described above. The eye columns are runs of ``signoff sim
signoff/imphase.toml ctle --corner CORNER``, and the calibration rows runs of
``python3 benches/ctle.py --cal --corner CORNER``. The clock edges at ss and
ff were read from the waveforms of those runs with ``clock_edges``, because
the runs predate the bench printing them. CPU time varies by some tens of
percent with the load on the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - tt
     - ss
     - ff
   * - Eye height (mV)
     - ``ctle.py``
     - 311.69
     - 297.63
     - 298.62
   * - Eye width (UI)
     - ``ctle.py``
     - 0.9513
     - 0.9298
     - 0.9639
   * - Half opening over ±12.2 ps (mV)
     - ``ctle.py``
     - 138.42
     - 120.99
     - 137.96
   * - Half opening over ±16.2 ps (mV)
     - ``ctle.py``
     - 122.20
     - 103.31
     - 123.84
   * - Bit boundary to crossing, modulo 1 UI (ps)
     - ``ctle.py``
     - 36.50
     - 40.75
     - 32.10
   * - Clock rise and fall, 20 to 80 % (ps)
     - ``ctle.py``
     - 9.92, 9.33
     - 15.91, 13.97
     - 6.69, 6.50
   * - Output common mode (mV)
     - ``ctle.py``
     - 501.27
     - 470.31
     - 532.07
   * - CTLE supply current (mA)
     - ``ctle.py``
     - 2.484
     - 2.028
     - 3.171
   * - CPU time (s)
     - ``ctle.py``
     - 251
     - 233
     - 292
   * - Largest gate excursion from ``vcm_in``, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 1.86
     - 15.08
     - 2.55
   * - Largest mean gate offset from ``vcm_in``, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 0.047
     - 3.20
     - 0.010
   * - Peak differential output, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 0.75
     - 13.25
     - 0.60
   * - Mean differential output, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 0.027
     - 1.32
     - 0.0004
   * - CPU time, ``cal`` high (s)
     - ``ctle.py --cal``
     - 92
     - 88
     - 87

Calibration with data at the pads
---------------------------------

With ``cal`` high the gates should sit at ``vcm_in`` and the output should be
near zero. At tt and ff they do. At ss, 125 C, the data still running at the pads
reaches the gates through the open series switches. Each gate follows the data
by up to 15 mV, the gates ride up to 3.2 mV off ``vcm_in`` on average, and
the output follows the pad data (correlation 0.96 with the gate difference) by
up to 13 mV. An offset search that runs while the far end still sends data
would read this as offset. Either the transmitter must be idle during
calibration, as the CTLE notes assume, or the series switches must isolate
better at ss.

Half opening with path mismatch
-------------------------------

The bench also prints ``half_opening_mismatch_mv``, the smallest half opening
over ±16.2 ps about the lock point. The window adds to the nominal 12.2 ps the
4 ps of data-to-edge spacing error at 3 sigma that the clock paths are sized
for (``doc/notes/phase_mismatch.rst``). ``signoff sim signoff/imphase.toml ctle
--corner ss`` on the schematic gave 120.99 mV over ±12.2 ps and 103.31 mV
over ±16.2 ps (eye height 297.63 mV, width 0.9298 UI, 232.5 CPU s), against
the design target of 20 mV. With every wire load doubled it gave 118.48 and
100.11 mV (``doc/wire_loads.rst``).
