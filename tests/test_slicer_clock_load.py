"""Slicer clock load part against the slicer netlist."""

from pathlib import Path

import pytest

from imphase import mismatch

ROOT = Path(__file__).resolve().parent.parent
PART = ROOT / "benches" / "parts" / "slicer_clock_load.sp"
SLICER = ROOT / "spice" / "slicer.sp"
PORTS = ["inp", "inn", "clk", "vdd", "vss"]


def elements(text):
    """Each transistor, resistor and capacitor line of a subckt by name, without its comment."""
    found = {}
    for line in text.splitlines()[1:-1]:
        words = line.split("$")[0].split()
        if words and words[0][0] in "NRC":
            if words[0] in found:
                raise ValueError(f"{words[0]} appears twice")
            found[words[0]] = words
    return found


def differences(part_text, slicer_text):
    """Every way in which the part departs from the slicer it stands for, one line each."""
    part = elements(part_text)
    slicer = elements(slicer_text)
    problems = []
    for name, words in part.items():
        if name not in slicer:
            problems.append(f"{name} is not in the slicer")
        elif words != slicer[name]:
            problems.append(f"{name} differs: {' '.join(words)} against {' '.join(slicer[name])}")
    for name, words in slicer.items():
        if name[0] == "N" and words[2] == "clk" and name not in part:
            problems.append(f"{name} has its gate on clk and is missing from the part")
    if not any(words[2] == "clk" for name, words in part.items() if name[0] == "N"):
        problems.append("no device of the part has its gate on clk")
    return problems


def part_text():
    return mismatch.subckt_text(PART.read_text(), "slicer_clock_load")


def slicer_text():
    return mismatch.subckt_text(SLICER.read_text(), "slicer")


def test_part_follows_the_slicer():
    print("every device of the part as in spice/slicer.sp, every clk gate of the slicer in the part")
    problems = differences(part_text(), slicer_text())
    assert not problems, "\n".join(problems)


def test_part_ports_and_what_it_leaves_out():
    print("ports of the part, and no latch, buffer or trim switch device in it")
    text = part_text()
    assert text.splitlines()[0].split()[2:] == PORTS
    part = elements(text)
    for name in ("Ntail", "Natail", "Nppre_lp", "Nppre_ln", "Nppre_xp", "Nppre_xn", "Npair_p", "Npair_n",
                 "Naux_p", "Naux_n", "Ncross_p", "Ncross_n", "Npcross_p", "Npcross_n"):
        assert name in part, name
    for name in ("Npset_a", "Nset_a", "Nbuf_q", "Npbuf_qb", "Nen", "Noff", "Non4", "Nsign_a", "Ninv0"):
        assert name not in part, name
    nodes = {node for words in part.values() for node in words[1:5 if words[0][0] == "N" else 3]}
    dac = {"enb", "rtop", "ng", "sr"} | {f"{node}{k}" for node in ("s", "d") for k in range(5)}
    dac |= {f"trim{k}b" for k in range(5)}
    assert nodes <= set(PORTS) | {"tail", "atail", "xp", "xn", "lp", "ln", "vc", "vta", "vtb"} | dac


def test_differences_catch_a_changed_slicer():
    print("a resized, added or reconnected slicer device, or a device dropped from the part, is reported")
    part, slicer = part_text(), slicer_text()
    assert differences(part, slicer) == []

    resized = slicer.replace("Natail atail clk vss vss nmos_slvt l=20n nfin=16",
                             "Natail atail clk vss vss nmos_slvt l=20n nfin=12")
    assert resized != slicer
    assert any(problem.startswith("Natail differs") for problem in differences(part, resized))

    retyped = slicer.replace("Naux_p xp vta atail vss nmos_slvt", "Naux_p xp vta atail vss nmos_lvt")
    assert any(problem.startswith("Naux_p differs") for problem in differences(part, retyped))

    added = slicer.replace(".ends slicer", "Nkeep lp clk vdd vdd pmos_lvt l=20n nfin=1\n.ends slicer")
    assert differences(part, added) == ["Nkeep has its gate on clk and is missing from the part"]

    dropped = "\n".join(line for line in part.splitlines() if not line.startswith("Nppre_xn "))
    assert differences(dropped, slicer) == ["Nppre_xn has its gate on clk and is missing from the part"]

    moved = part.replace("Ntail tail clk vss", "Ntail tail inp vss")
    assert any(problem.startswith("Ntail differs") for problem in differences(moved, slicer))

    renamed = part.replace("Cta vta vss", "Cta2 vta vss")
    assert differences(renamed, slicer) == ["Cta2 is not in the slicer"]


def test_a_missing_part_fails():
    print("a part file without the subckt is refused")
    with pytest.raises(ValueError, match="slicer_clock_load"):
        mismatch.subckt_text(SLICER.read_text(), "slicer_clock_load")
