Lane bring-up
=============

The lane was first closed on the behavioural stand-ins in ``benches/standins/``,
and each stand-in was then replaced by its transistor block, one at a time. Each
step below names the run that checked it (``benches/lane.py`` at tt, with the
stand-ins listed by ``--standin``). Figures from runs on stand-ins are not
results of the design.

Stand-ins throughout
--------------------

The first run hung: ngspice crawled at femtosecond steps before 5 ps of
simulated time. The stand-in slicer's sign detector (an ``adc_bridge`` with its
threshold at exactly 0 V and a 1 fs delay) toggled at every time step while the
transmitter rested at mid level before its first bit, and each toggle forced a
step of 1 fs. A dead band of ±1 mV on that bridge fixed it.

The second run stopped in the eye measurement, because ngspice repeats a time
point at some breakpoints and the waveform reader passed the repeat on. The
reader now keeps the later of two equal time points and refuses a time axis that
runs backwards.

With both fixed, the lane on stand-ins at tt placed its code at 242 in four short
runs, then compared 160 bits with no error, decoding the words with the bit map
of ``imphase/bitmap.py`` (85.9 CPU s in all).
