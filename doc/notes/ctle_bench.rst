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
complement (0.9 ps of skew at tt). The rising edges land near the tt lock
point, so the slicers' kickback falls where the eye is judged. The CTLE has its
own supply source, so its current reads alone.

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
    internal step is 4 ps. Breakpoints of the transmitter and the clock still
    hold the step near every edge. Against a 1 ps step at ss the half opening
    reads 1.7 mV low, the crossing 0.25 ps late, and the eye height and width
    agree to 0.6 mV and 0.001 UI, for about two thirds of the CPU time (132
    against 201 s, both with the 1 TOhm shunt described above).

Timestep too small in the calibration run at ff
    With ``cal`` high at ff the run at a 4 ps step stopped at 0.56 ns on a
    timestep too small at ``ibias``. Gear integration and 5 fF on ``ibias``
    only moved the stop later. A 2 ps step runs, so the calibration run uses
    it at every corner. The eye run at ff does not meet it.

Repeated time points
    ``wrdata`` repeats time points at the channel's breakpoints, which the eye
    measurement refuses. The bench drops all but the last value at each
    repeated time and stops on a time axis that runs backwards.

Results
~~~~~~~

Figures are from the schematic. Eye figures use the 4 ps step unless the row
says otherwise, and calibration figures the 2 ps step. CPU time varies by some tens of percent with the load on
the machine (tt took 93 s under ``signoff sim`` and 133 to 159 s alone).

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - tt
     - ss
     - ff
   * - Eye height (mV)
     - ``ctle.py``
     - 308.6
     - 294.0
     - 295.7
   * - Eye width (UI)
     - ``ctle.py``
     - 0.951
     - 0.930
     - 0.963
   * - Half opening over 12.2 ps (mV)
     - ``ctle.py``
     - 134.1
     - 117.7
     - 134.9
   * - Bit boundary to crossing, modulo 1 UI (ps)
     - ``ctle.py``
     - 36.76
     - 40.93
     - 32.37
   * - Eye height, width, half opening, crossing at a 1 ps step
     - ``ctle.py``
     -
     - 293.5 mV, 0.930 UI, 119.4 mV, 40.68 ps
     -
   * - Output common mode (mV)
     - ``ctle.py``
     - 501.1
     - 470.1
     - 531.9
   * - CTLE supply current (mA)
     - ``ctle.py``
     - 2.486
     - 2.031
     - 3.173
   * - CPU time (s)
     - ``ctle.py``
     - 159
     - 146
     - 148
   * - Largest gate excursion from ``vcm_in``, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 1.60
     - 16.10
     - 2.27
   * - Largest mean gate offset from ``vcm_in``, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 0.053
     - 3.49
     - 0.009
   * - Peak differential output, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 0.66
     - 14.17
     - 0.62
   * - Mean differential output, ``cal`` high (mV)
     - ``ctle.py --cal``
     - 0.030
     - 1.42
     - 0.001

Calibration with data at the pads
---------------------------------

With ``cal`` high the gates should sit at ``vcm_in`` and the output should be
near zero. At tt and ff they do. At ss, 125 C, the data still running at the pads
reaches the gates through the open series switches. Each gate follows the data
by up to 16 mV, both gates ride 2 to 3.5 mV above ``vcm_in`` on average, and
the output follows the pad data (correlation 0.96 with the gate difference) by
up to 14 mV. An offset search that runs while the far end still sends data
would read this as offset. Either the transmitter must be idle during
calibration, as the CTLE notes assume, or the series switches must isolate
better at ss.

Half opening with path mismatch
-------------------------------

The bench also prints ``half_opening_mismatch_mv``, the smallest half opening
over ±16.2 ps about the lock point. The window adds to the nominal 12.2 ps the
4 ps of data-to-edge spacing error at 3 sigma that the clock paths are sized
for (``doc/notes/phase_mismatch.rst``). ``signoff sim signoff/imphase.toml ctle
--corner ss`` on the schematic, with the parked slicer loads, gave 119.36 mV
over ±12.2 ps and 102.36 mV over ±16.2 ps (eye height 297.88 mV, width
0.9289 UI, 109.1 CPU s), against the design target of 20 mV.
