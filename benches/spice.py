# Slarix bench runs: ngspice, corner files and deck fragments

import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAME = pathlib.Path(sys.argv[0]).stem
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MEASURE = ROOT / "build/model/slarix-measure"
COSIM = ROOT / "build/cosim/ctrl_cosim.so"

REF_FREQUENCY = 50e6
REF_PERIOD = 1 / REF_FREQUENCY
RATIO = 16
VCTRL_MIN = 0.40
VCTRL_MAX = 1.30
VMID_RATIO = 0.47

# The band that the search leaves at each corner (highest not counting fast at vmid),
# from the ring bench's preset_band through signoff sim. The bench checks that the band
# still sits within one step below the fast count, and searches at a corner that is not listed.
PRESET_BANDS = {"tt": 23, "ss_hot": 27, "ff_cold": 18}


class BenchError(Exception):
    pass


def say(text):
    print(f"{NAME}: {text}", file=sys.stderr, flush=True)


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff ({', '.join(missing)} unset)")
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def kit_cells(netlist, top):
    """Subcircuits of kit cells that the top uses and the block netlist lacks."""
    have = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", top.read_text())) - have
    text = KIT_CELLS.read_text()
    found = []
    for name in sorted(wanted):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise BenchError(f"kit cell {name} not found in {KIT_CELLS}")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


def run_spice(deck, folder, name, cosim=False, may_fail=()):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ)
    if cosim:
        # d_cosim hands a bare file name to dlopen
        environment["LD_LIBRARY_PATH"] = f"{COSIM.parent}:{environment.get('LD_LIBRARY_PATH', '')}"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.search(r"(?i)\bmeas\b.*\bfailed", line)
              and not any(re.search(rf"(?i)\bmeas\w*\s+tran\s+{word}\b", line) for word in may_fail)]
    errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*error\b", line) and "measure" not in line.lower()
              or "simulation(s) aborted" in line] + failed
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {errors[:3]}")
    return text


def buffer_nodesets(prefix=""):
    """Start the eight phase buffers' input gates at mid-rail in the operating point.

    Each gate's only DC path is its 66 kohm feedback, and without a guess an operating point
    at ff and 125 C put one at 258 V, held there by the gate's own leakage, with the buffer stuck.
    """
    return ".nodeset " + " ".join(f"v({prefix}xpb{k}.ga)={{vdd/2}} v({prefix}xpb{k}.gb)={{vdd/2}}" for k in range(8))


def figure(text, name):
    match = re.search(rf"(?im)^{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


def transient(site, stop):
    """The transient line of the decks that run the ring on transistors."""
    # Below 0 C a step over about 20 ps that spans a slow edge still fails Newton now and
    # then, and each failure costs 100 iterations. In the 80 ns ff_cold fit deck at vmid
    # (phase buffers' nfets at L 0.18) no cap gave 1168 rejected points, 62100 iterations
    # and 272 s of CPU, a 20 ps cap 1, 24500 and 140 s, a 15 ps cap none, 27100 and 156 s,
    # with the ring at 788.09, 787.86 and 788.19 MHz. With the buffers' nfets at L 0.15 the
    # cap had to be 10 ps (214 s there).
    if site["temp"] < 0:
        return f"tran 1n {stop:.4e} 0 20p"
    return f"tran 1n {stop:.4e}"


def pwl_text(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu_seconds():
    """CPU time of the simulators and of this script together."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return cpu_seconds() + own.ru_utime + own.ru_stime



def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable value")
    return columns


def crossings(times, values, level=0.0, rising=True):
    """Times at which values cross level in one direction, interpolated linearly."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def drivers(vdd, **levels):
    """Static control inputs through kit buffers, as the logic drives them."""
    lines = []
    for name, level in levels.items():
        lines += [f"vsource_{name} {name}_source 0 {vdd if level else 0}",
                  f"xdrive_{name} {name}_source 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines)


def block_preamble(site, extra, title, *supplies):
    return "\n".join([
        title,
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {extra}",
        *(f"vsup_{group} vdd_{group} 0 {{vdd}}" for group in ("logic",) + supplies),
        "",
    ])


def control_start():
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def main(bench, arguments):
    """Run one bench function, and turn a BenchError into the bench's FAILED line."""
    try:
        bench(*arguments)
    except BenchError as error:
        print(f"{NAME}: FAILED: {error}", file=sys.stderr)
        return 1
    return 0
