Channel, transmitter and reference
==================================

Channel
-------

The channel (``benches/parts/channel.sp``) is the project's own model of a
package and a short route to a neighbouring retimer. It holds two uncoupled
single-ended lines, ``inp`` to ``outp`` and ``inn`` to ``outn``, each designed
for 50 Ohm. It is a bench part, so its values carry no ``res_scale`` or
``cap_scale`` and it is the same at every corner.

Each line is an RLGC ladder of 20 symmetric T sections followed by a lossless
``T`` line of 150 ps (``rel=10``). The pure delay is kept out of the ladder, so
the ladder is short (about 59 ps at 8 GHz) and its sections are small enough to
stay accurate to 40 GHz. LTRA stalls here, and TXL and CPL have no valid ac
analysis, which is why the loss lives in lumped branches.

The loss at 8 GHz is split into 0.15 dB of dc resistance, 3.4 dB of skin loss
rising as the square root of frequency and 2.6 dB of dielectric loss rising
linearly. For a matched line the loss in nepers is R/(2 Z0) + G Z0/2, which
gives the totals of the ladder at 8 GHz (1.73 Ohm dc, 39.1 Ohm skin, 12.0 mS
dielectric). The skin resistance is a chain of parallel R-L sections with
corners a factor of 4 apart from 50 MHz to 205 GHz, and the dielectric
conductance is a set of shunt series R-C branches with corners a factor of 4
apart from 100 MHz to 102 GHz. The resistances of both were fitted to their
targets between 0.1 and 40 GHz by non-negative least squares, with relative
weighting. The fit is within 1.9 % for the skin resistance and 4.3 % for the
dielectric conductance over that band. The losses were then scaled by 0.995
to put the insertion loss at 6.15 dB, and every value was rounded to three
digits.

.. list-table:: Values of one section (the two end arms are half of a series arm)
   :header-rows: 1

   * - Arm
     - Branch
     - Corner
     - R
     - L or C
   * - series
     - dc and outer inductance
     -
     - 0.0863 Ohm
     - 125 pH
   * - series
     - skin 1 to 7
     - 50 MHz to 205 GHz
     - 0.220, 0.153, 0.406, 0.748, 1.57, 2.68, 11.0 Ohm
     - 699, 122, 80.7, 37.2, 19.6, 8.32, 8.56 pH
   * - shunt
     - capacitance
     -
     -
     - 40 fF
   * - shunt
     - dielectric 1 to 6
     - 100 MHz to 102 GHz
     - 95.7k, 44.5k, 9.00k, 2.45k, 586, 110 Ohm
     - 16.6, 8.95, 11.1, 10.1, 10.6, 14.1 fF

A section of 2.5 ps would take 50 fF with 125 pH. The shunt capacitance is
40 fF instead, because the dielectric branches add their own capacitance in
band and the skin branches add inductance, and 40 fF puts the input impedance
at 49.3 - j1.4 Ohm at 8 GHz.

Bench
-----

``benches/channel.py`` runs one line between 50 Ohm terminations, with the
other line terminated at both ends. The ac sweep runs from 10 MHz to 40 GHz in
steps of 10 MHz, and the loss is -20 log10 of S21 = 2 v(outp)/v(src). The
script fails if the loss is not strictly rising over the sweep. The transient
drives one 62.5 ps pulse (25 ps ramps from 0 to 100 %) through the same
terminations, and the script compares it with the inverse Fourier series of
the ac transfer times the pulse's spectrum. The pulse error is the largest
difference over 2 ns as a percentage of the peak, and the script fails above
5 %. A third run drives both lines differentially from 50 Ohm a side into
``rx_term`` (the netlist that signoff supplies, or ``spice/rx_term.sp``) and
prints the differential loss at 8 GHz to the pads as ``loss_pads_db``, which
includes the 150 fF pad capacitance. ``--plot`` writes
``doc/img/channel_loss.png``.

.. list-table:: Figures from the schematic, ``benches/channel.py`` (deck ``channel_tb.sp``), tt header
   :header-rows: 1

   * - Figure
     - Value
   * - loss at 10 MHz
     - 0.17 dB
   * - loss at 1 GHz
     - 1.62 dB
   * - loss at 4 GHz
     - 3.83 dB
   * - loss at 8 GHz (``loss_db``)
     - 6.148 dB
   * - loss at 16 GHz
     - 10.23 dB
   * - loss at 20 GHz
     - 12.19 dB
   * - loss at 40 GHz
     - 21.94 dB
   * - differential loss at 8 GHz into ``rx_term`` (``loss_pads_db``)
     - 6.274 dB
   * - return loss, worst below 4 GHz (near 1 GHz)
     - 20.3 dB
   * - return loss, worst from 4 to 40 GHz
     - 25.4 dB
   * - group delay at 8 GHz
     - 209 ps
   * - pulse peak, ac and transient
     - 341.9 and 342.1 mV
   * - ``pulse_error_pct``
     - 0.14
   * - ``cpu_s``
     - 4.3 to 5.0

The ss and ff headers give the same loss and pulse error, as they should for
a part with no corner. The return loss was measured once with a separate ac
deck that reads v(inp).

Transmitter
-----------

``imphase.prbs.tx_lines`` writes the bench transmitter. Two PWL sources carry
the true and complement PRBS, each behind 50 Ohm with 150 fF of pad
capacitance, then 100 nF coupling capacitors into the channel. The swing is
0.45 Vppd across a matched 100 Ohm differential load, so each open-circuit
source swings 0.45 V peak to peak around 0 V. Edges are linear ramps of 15 ps
from 20 to 80 % (25 ps from 0 to 100 %), centred on the bit boundaries at
16 Gb/s. The wave rests at its middle level until the first bit, so the
coupling capacitors start with no offset. Through the channel into 50 Ohm
loads, 400 bits of PRBS7 reach 0.204 V of differential peak at the far end.

``imphase.prbs.prbs7`` gives x^7 + x^6 + 1, with each new bit the XOR of the
two oldest state bits. From the all-ones seed the sequence begins
``000000100000110000101``.

Reference
---------

``benches/parts/refclk.sp`` drives ``ri_p``, ``ri_n``, ``rq_p`` and ``rq_n``
with trapezoids behind 50 Ohm, 0.45 V common mode, 0.25 V peak to peak on each
pin (0.5 Vppd), 20 ps edges from 20 to 80 % and a 50 % duty cycle at 8 GHz. Q
lags I by 31.25 ps. The parameter ``tdel`` moves all four, and ``ri_p``
crosses 50 % rising at ``tdel`` + 16.7 ps. A check into 15 fF loads measured
a lag of 31.25 ps, edges of 20.0 ps, a differential of +-0.250 V and a common
mode of 0.450 V.

Failures met
------------

Deck title after the header
  The first ac deck began with a plain title line. ngspice reads the corner
  header and the deck as one netlist, so the title became an element line and
  the run failed with "could not find a valid modelname". Every deck now
  begins its title with ``*``.

Skin fit at the bottom of the band
  The first skin chain began at 150 MHz and missed the square-root target by
  29 % at 100 MHz. Starting the corners at 50 MHz, a factor of 4 apart, brings
  the fit within 1.9 %. The dielectric set needed corners from 100 MHz for the
  same reason.

Impedance low in band
  With the 50 fF of a plain 2.5 ps section, the dielectric branches' in-band
  capacitance pulled the line below 50 Ohm. A chain-matrix model of the
  sections gave a return loss of 22 dB at 40 GHz and 27 dB at 8 GHz. Reducing the shunt capacitance to 40 fF gives
  better than 25 dB from 4 to 40 GHz. Below 4 GHz the return loss is 20.3 dB
  at worst, set by the series resistance against the small inductance of the
  short ladder. That is the price of taking the delay out of the ladder.

Pulse check on many cores
  The inverse transform ran on several BLAS threads and the script used 13 s
  of CPU for 4 s of wall time. The script now holds numpy to one thread, and
  it uses about 4 s of CPU.

Line breakpoints
  The T line ran without ``rel=10`` and gave the same pulse error. With
  ``rel=10`` a 25 ns PRBS transient through the channel took 8.1 s of CPU
  instead of 9.1 s, so it is kept.

Bench not reading the netlist
  ``signoff sim`` refused the first bench because it never read
  ``$SIGNOFF_NETLIST``, so its figures were not tied to the circuit. The bench
  now runs the channel into that ``rx_term`` netlist as well and reports the
  loss to the pads, and the row ``channel_loss`` is met at tt (6.148 dB).

Measures in a control block
  In the reference check, ``meas ... when v(ri_p,ri_n)=0`` inside
  ``.control`` failed with "no such vector". A ``let`` of the difference is
  measured instead.
