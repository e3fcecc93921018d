CTLE design notes
=================

rx_term
-------

Each pad is terminated by 50 Ohm to ``vcm_in`` and carries 150 fF. A 1 Ohm
strap joins each pad to its CTLE wire, because a subcircuit cannot give one node
two port names. ``vcm_in`` comes from a 10 kOhm over 60 kOhm divider (6/7 of
``vdd``, 0.60 V at tt, 10 uA) bypassed by 20 pF, which shunts pad pickup above
1 MHz, where it falls below the divider's 8.6 kOhm. The divider stays on while
the lane idles, so ``vcm_in`` does not move.

The first divider was 1 kOhm over 6 kOhm and drew 100 uA, two thirds of the
idle budget, so it was raised tenfold. With ``cal`` high the gate figures moved
by less than 10 % (``ctle.py --cal``: 1.59 mV and 14.8 mV largest excursion at
tt and ss, against 1.60 and 16.1 mV), and the eye at tt moved by 3 mV.

The first divider set 0.55 V, which left the CTLE tails in triode (see below).
It was raised to 0.60 V.

ctle
----

The stage is an slvt pair of 300 fins a side on split 128-fin lvt tails, with
200 Ohm parallel 400 fF between the sources and 160 Ohm loads. The output
common mode is ``vdd`` less 0.2 V, because the tail current follows
``1/res_scale`` and the loads follow ``res_scale``. When ``cal`` is high the
series transmission gates open and 2-fin gates tie both pair inputs to
``vcm_in``.

Tails in triode at the first common mode
    The first cut used 48 fins a side at a 0.55 V input common mode. The pair
    needed 0.44 V of gate drive at 26 uA a fin, so the tails had 0.11 V and
    the stage drew 1.97 mA instead of 2.5 mA. The input common mode was raised
    to 0.60 V and the pair widened to 300 fins (4.2 uA a fin, 0.27 V), which
    leaves the tails 0.33 V and gives 2.50 mA.

Too little boost
    With 48 to 150 fins the pair ran at a gm/Id near 10, and since the load
    drop is pinned at 0.2 V by the slicer common mode, the high-frequency gain
    gm RL could not pass 1.7 and the peaking stayed at 2 to 4 dB. Widening the
    pair to 300 fins raised gm/Id to 14.8 and the peaking to 7.0 dB. The gate
    adds only 5.4 fF, because the degenerated source follows the gate.

Series switch pole below 50 GHz
    A 16-fin p switch had 460 Ohm on and put the gate pole at 30 GHz. At a
    0.6 V common mode the n half of the gate has 0.1 V of drive and carries
    almost nothing, so the p half was widened to 96 fins and the n half cut to
    4. The pole from the ac transfer, inp to gate, is 68 GHz at ss.

Leakage through the open switches
    At ss and 125 C the open series switches let 0.5 mV of a 22 mV pad
    difference through to the gates while ``cal`` is high. The transmitter is
    idle during calibration, so this is left as it is.

Eye bench fails to converge at ff
    With the four clocked slicers on the output, the operating point of
    ``ctle_eye.sp`` fails at ff (-40 C) with "timestep too small", whatever
    the gmin, source stepping or node set. One slicer alone converges, and four
    slicers on fixed inputs fail as well, so the fault is in the slicer
    netlist at that corner and not in the CTLE. The ff eye was taken with
    capacitive slicer loads until the slicer converges.

Bench notes
    The runner puts the corner header first, so a deck's title must be a
    comment line. The channel's delay line makes ``wrdata`` repeat time points
    at breakpoints, so ``ctle_eye.py`` drops repeated points before measuring.

Results
~~~~~~~

All figures are from the schematic. Gains are from the CTLE input pins
(``inp - inn``) to the output, with four slicer gate loads (6 fF) and 12 fF of
wire on each output. Eyes are PRBS7 through ``benches/parts/channel.sp``,
0.45 Vppd at the transmitter with 15 ps edges (20 to 80 %), with four clocked
slicers from ``spice/slicer.sp`` on the output, 234 bits after 1.5 ns. The
delay is from the start of a bit at the transmitter source to the lock point
where that bit is decided, 200 ps of channel included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - tt
     - ss
     - ff
   * - Gain at dc (dB)
     - ``ctle_ac.sp``
     - -0.36
     - -1.71
     - 0.28
   * - Gain at 8 GHz (dB)
     - ``ctle_ac.sp``
     - 6.26
     - 4.25
     - 6.24
   * - Peaking (dB), at (GHz)
     - ``ctle_ac.sp``
     - 6.96 at 12.0
     - 5.96 at 8.7
     - 7.47 at 18.2
   * - Output common mode (V)
     - ``ctle_ac.sp``
     - 0.499
     - 0.466
     - 0.533
   * - CTLE supply current (mA)
     - ``ctle_ac.sp``
     - 2.50
     - 2.07
     - 3.16
   * - Divider current (mA)
     - ``ctle_ac.sp``
     - 0.100
     - 0.079
     - 0.131
   * - Series switch pole, ac (GHz)
     - ``ctle_ac.sp``
     - 93
     - 68
     - 113
   * - Series switch pole, Ron (gate + 8 fF) (GHz)
     - ``ctle_ac.sp``
     - 155
     - 96
     - 222
   * - Eye height (mV)
     - ``ctle_eye.sp``
     - 308
     - 292
     - 296 (a)
   * - Eye width (UI)
     - ``ctle_eye.sp``
     - 0.95
     - 0.93
     - 0.96 (a)
   * - Half opening over 12.2 ps (mV)
     - ``ctle_eye.sp``
     - 136
     - 122
     - 136 (a)
   * - Bit boundary to lock point (ps)
     - ``ctle_eye.sp``
     - 255.1
     - 259.4
     - 251.2 (a)
   * - Peak differential output (mV)
     - ``ctle_eye.sp``
     - 208
     - 201
     - 187 (a)
   * - Gate offset from ``vcm_in`` with ``cal`` high (mV)
     - ``ctle_cal.sp``
     - 0.003
     - 0.29
     - 0.0001

(a) With 1.5 fF a slicer input in place of the clocked slicers, because the
deck's operating point fails at ff (see below).

You can rerun an eye with ``python3 benches/design/ctle_eye.py --corner ss
--png eye.png``, which runs ``ctle_eye.sp`` and prints the figures above. An eye
run takes about 340 CPU seconds with the clocked slicers.
