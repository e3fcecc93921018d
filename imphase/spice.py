"""ngspice runs on ASAP7 at a named corner."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "imphase.limits.toml"

# bench clock chain of the slicer loads, from clk_src to ck_p and ck_n on vclk
BENCH_CLOCK = """\
* bench inverter and always-on transmission gate
.subckt bench_inv a y vdd vss params: n=2 p=2
Nn y a vss vss nmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={p} asej={p*27n*34n} adej={p*27n*34n} psej={2*(p*27n+34n)} pdej={2*(p*27n+34n)}
.ends bench_inv
.subckt bench_pass a y vdd vss params: n=4
Nn a vdd y vss nmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)}
Np a vss y vdd pmos_lvt l=20n nfin={n} asej={n*27n*34n} adej={n*27n*34n} psej={2*(n*27n+34n)} pdej={2*(n*27n+34n)}
.ends bench_pass

* 8 GHz clock through 1 kOhm into the chain
Rclk clk_src clk_in 1k
Xclk1 clk_in clk_b vclk 0 bench_inv n=2 p=2
Xclk2 clk_b clk_c vclk 0 bench_inv n=4 p=5

* true branch, a pass gate in place of an inversion to match the complement's delay
* 2 fins put the rising edges of ck_p and ck_n within 1.1 ps of half a
* period apart at every corner
Xclk3 clk_c clk_t1 vclk 0 bench_pass n=2
Xclk4 clk_t1 clk_t2 vclk 0 bench_inv n=8 p=10
* The last stage is the dcdb driver (20 n, 25 p) scaled by 1.2 for a second
* slicer in place of a demux, so its edges match that driver's (10 ps at tt,
* 16 ps at ss), and it still swings rail to rail at ss with every wire load
* doubled.
Xclk5 clk_t2 ck_p vclk 0 bench_inv n=24 p=30

* complement branch
Xclk6 clk_c clk_c1 vclk 0 bench_inv n=4 p=5
Xclk7 clk_c1 clk_c2 vclk 0 bench_inv n=8 p=10
Xclk8 clk_c2 ck_n vclk 0 bench_inv n=24 p=30
"""

# lines of an ngspice log that void a run
FATAL = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|aborted|"
    r"could not find|unknown subckt|no such vector|fatal|"
    r"simulation\(s\) aborted|cannot open)",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SpiceError("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner, overrides=None, limits=LIMITS):
    """Header text of a corner, in the form that signoff writes."""
    table = corners(limits)
    if corner not in table:
        raise SpiceError(f"no corner '{corner}' in {limits}")
    entry = table[corner]
    process = entry["process"].upper()
    params = dict(entry.get("params", {}))
    overrides = dict(overrides or {})
    title = " ".join([corner] + [f"{key}={value}" for key, value in overrides.items()])

    # temp and vdd replace the corner's own, as signoff's --at does
    try:
        temp = float(overrides.pop("temp", entry["temp"]))
        vdd = float(overrides.pop("vdd", entry["vdd"]))
    except ValueError as exc:
        raise SpiceError(f"temp and vdd must be numbers: {exc}") from exc
    params.update(overrides)
    lines = [
        f"* {title}",
        f".include {pdk_root() / 'asap7' / 'models' / 'ngspice' / f'7nm_{process}.pm'}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    Path(folder, ".spiceinit").write_text(
        f"set num_threads=1\nosdi {osdi}\n"
    )


def check_log(text):
    """Raise on any line that voids a run."""
    match = FATAL.search(text)
    if match:
        start = text.rfind("\n", 0, match.start()) + 1
        end = text.find("\n", match.end())
        raise SpiceError("ngspice: " + text[start:end if end > 0 else None].strip())


def deck_on_netlist(source, block, netlist_file):
    """A design deck's text with its one include of spice/BLOCK.sp pointed at netlist_file."""
    text = Path(source).read_text()
    include = re.compile(rf"^\.include\s+\S*{re.escape(block)}\.sp\s*$", re.MULTILINE)
    if len(include.findall(text)) != 1:
        raise SpiceError(f"{source} does not include {block} exactly once")
    return include.sub(lambda match: f".include {netlist_file}", text)


def run(decks, folder, header_text=None, header_file=None, timeout=3600):
    """Run ngspice in batch on the header and decks, in folder; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if header_file is None:
        header_file = folder / "header.spice"
        header_file.write_text(header_text)
    command = ["ngspice", "-b", str(Path(header_file).resolve())]
    command += [str(Path(deck).resolve()) for deck in decks]
    try:
        result = subprocess.run(
            command, cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"ngspice timed out after {timeout} s") from exc
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode}; see {folder}/ngspice.log")
    check_log(log)
    return log


def measures(log):
    """Values of 'name = number' lines that .meas and print leave in a log."""
    found = {}
    for match in re.finditer(
        r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", log, re.MULTILINE
    ):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def transient_lines(step, stop, probes, waveform_file, max_step=None):
    """Deck lines that run a transient and write the probes for read_table."""
    limit = f" 0 {max_step:.3e}" if max_step else ""
    return [
        f".tran {step:.3e} {stop:.4e}{limit}",
        ".save " + " ".join(probes),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "run",
        f"wrdata {waveform_file} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def read_table(path, names=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise SpiceError(f"garbled waveform file {path}: {exc}") from exc
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise SpiceError(f"waveform file {path} has no data or a bad header")
    table = {name.lower(): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise SpiceError(f"waveform file {path} lacks {', '.join(missing)}")
    if "time" in table:
        # ngspice repeats a time point at some breakpoints; keep the later value
        step = np.diff(table["time"])
        if np.any(step < 0):
            raise SpiceError(f"time runs backwards in {path}")
        keep = np.append(step > 0, True)
        table = {name: column[keep] for name, column in table.items()}
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a deck at a corner")
    parser.add_argument("deck", nargs="+")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args(argv)

    overrides = dict(item.split("=", 1) for item in args.set)
    name = Path(args.deck[-1]).stem
    folder = Path(args.out or ROOT / "build" / "run" / f"{name}-{args.corner}")
    print(f"running {name} at {args.corner} in {folder}", flush=True)
    log = run(args.deck, folder, header(args.corner, overrides))
    for key, value in measures(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
