"""Sampling instant of the slicer after its clock crossing."""

from pathlib import Path

from imphase import spice

DECK = spice.ROOT / "benches" / "design" / "slicer_sampling.sp"
STEPS = 81

# step sweep of the deck, in ps
FIRST_STEP = 280.0
PERIOD = 125.0
SLIDE = 0.5
EDGE = 5.0
RETURN = 90.0


def step_pwl(steps=STEPS):
    """Source line of the deck's differential step, 0.5 ps later each period."""
    points = ["0 -1"]
    for k in range(steps):
        centre = FIRST_STEP + k * (PERIOD + SLIDE)
        back = FIRST_STEP + RETURN + k * PERIOD
        points.append(f"{centre - EDGE / 2:.2f}p -1 {centre + EDGE / 2:.2f}p 1")
        points.append(f"{back:.2f}p 1 {back + EDGE:.2f}p -1")
    return "Vstep step 0 pwl(" + " ".join(points) + ")"


def deck_text(netlist_file, source=DECK):
    """The sampling deck, with the slicer taken from netlist_file."""
    return spice.deck_on_netlist(source, "slicer", Path(netlist_file).resolve())


def parse(log):
    """Delay (s) from the clock crossing to the instant a step at the pins is decided."""
    found = spice.measures(log)
    for name in ("last", "sample_delay_pin_ps"):
        if name not in found:
            raise spice.SpiceError(f"the sampling deck printed no {name}")
    last = found["last"]
    # the decision must flip inside the sweep, or a measure kept a stale value
    if not 0 < last < STEPS - 3:
        raise spice.SpiceError(f"the decision flipped at sweep point {last:g}, outside the sweep")
    return found["sample_delay_pin_ps"] * 1e-12


def sampling_delay(folder, header_file=None, header_text=None, netlist_file=None):
    """Run the sampling deck at one corner and return the delay in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist_file is None:
        netlist_file = spice.ROOT / "spice" / "slicer.sp"
    deck = folder / "slicer_sampling.sp"
    deck.write_text(deck_text(netlist_file))
    log = spice.run([deck], folder, header_text=header_text, header_file=header_file)
    return parse(log)
