"""Running ngspice decks for the benches, under signoff or by hand at one corner."""

import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# same corners as the locked limits file
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.20, temp=25),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=125),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, temp=-40),
}

# crossed corners, for hand runs only (make crossed); signoff never sees them
# The diodes follow the transistors' process, as in signoff's own headers.
CROSSED = {
    "slow_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=-40),
    "fast_hot_low": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.14, temp=125),
    "slow_bcs": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ss", vdd=1.14, temp=125),
    "fast_wcs": dict(mos="mos_ff", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ff", vdd=1.26, temp=-40),
}
CORNERS.update(CROSSED)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("PIRWAVE_CORNER", "tt")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD") or CORNERS[corner_name()]["vdd"])


def temp():
    return float(os.environ.get("SIGNOFF_TEMP") or CORNERS[corner_name()]["temp"])


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ


def run_folder(bench):
    """$SIGNOFF_DIR under signoff, else build/bench/CORNER/BENCH."""
    if under_signoff():
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "bench" / corner_name() / bench
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(folder):
    """The models and corner parameters: signoff's own header, or one written the same way."""
    if under_signoff():
        return Path(os.environ["SIGNOFF_HEADER"])
    name = corner_name()
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name}")
    c = CORNERS[name]
    models = pdk_root() / MODELS
    lines = [f"* {name}"]
    lines += [f".lib {models}/cornerMOSlv.lib {c['mos']}", f".lib {models}/cornerMOShv.lib {c['mos']}",
              f".lib {models}/cornerRES.lib {c['res']}", f".lib {models}/cornerCAP.lib {c['cap']}",
              f".lib {models}/cornerHBT.lib {c['hbt']}", f".lib {models}/cornerDIO.lib {c['dio']}",
              f".include {models}/sg13g2_bondpad.lib",
              ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(folder, schematic_cells=()):
    """The leaf cells: signoff's netlist of the bench's cells, or every file in cells/.

    Under signoff, SCHEMATIC_CELLS names the blocks that the bench's configuration does not list (the drawn
    pair's own bench lists only the pair); their schematics from cells/ are added behind signoff's netlist.
    """
    if under_signoff():
        given = Path(os.environ["SIGNOFF_NETLIST"])
        if not schematic_cells:
            return given
        text = given.read_text()
        defined = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
        for cell in schematic_cells:
            if cell.lower() in defined:
                raise SpiceError(f"{cell} is in signoff's netlist already; list it in one place only")
            source = ROOT / "cells" / f"{cell}.sp"
            if not source.is_file():
                raise SpiceError(f"no schematic {source} for {cell}")
            text += source.read_text()
        path = folder / "cells.spice"
        path.write_text(text)
        return path
    path = folder / "cells.spice"
    path.write_text("".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.sp"))))
    return path


def extracted_cells(netlist_text):
    """Names of the subcircuits that a netlist gives from an extracted layout (signoff heads each with
    a comment line '* NAME, extracted by ...'), for the titles of plots and logs."""
    return sorted({m.lower() for m in re.findall(r"^\*\s*(\S+), extracted\b", netlist_text, re.M)})


def _environment(folder):
    env = dict(os.environ)
    if under_signoff():
        return env
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    init = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {p}" for p in osdi),
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    env["SPICE_USERINIT_DIR"] = str(folder)
    env["PDK"] = "ihp-sg13g2"
    return env


ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|Timestep too small|simulation\(s\) aborted"
                        r"|no such command|Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)


# CPU seconds of every ngspice run of this process, so a bench that fails still prints what it spent
_spent = [0.0]
_spent_lock = threading.Lock()


def spent():
    """CPU seconds (user and system) of every ngspice run that run() has made in this process."""
    return _spent[0]


def run(title, body, folder, name="deck", schematic_cells=()):
    """Write TITLE, the header, the cells and BODY to FOLDER/NAME.sp, run ngspice, and return the log text.

    Raises SpiceError on a non-zero exit, an error line or a failed measure, because a half-run deck
    must never pass as a figure.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    stdcells = pdk_root() / STDCELLS
    deck.write_text(f"{title}\n.include {header(folder)}\n.include {stdcells}\n.include {netlist(folder, schematic_cells)}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code, cpu = run_child(["ngspice", "-b", deck.name], folder, out, _environment(folder))
        with _spent_lock:
            _spent[0] += cpu
        out.write(CPU_FORMAT.format(cpu) + "\n")
    text = log.read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"ngspice exited {code} on {deck}: {_tail(text)}")
    bad = [m.group(0).strip() for m in ERROR_LINE.finditer(text) if not FAILED_MEASURE.match(m.group(0))]
    if bad:
        raise SpiceError(f"ngspice reported {bad[0]!r} on {deck}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
    if failed:
        raise SpiceError(f"measure {failed[0]} failed on {deck}")
    return text


def measures(text):
    """The name = value lines of a log, as floats."""
    return {name.lower(): float(value) for name, value in MEASURE.findall(text)}


# ngspice's own "Total analysis time" and "Total elapsed time" are both wall-clock times, so a
# loaded machine would inflate them; run() appends the child's user and system time instead.
CPU_FORMAT = "CPU time of ngspice, user and system (seconds) = {:.3f}"
CPU_LINE = re.compile(r"^CPU time of ngspice, user and system \(seconds\) = (\S+)\s*$", re.M)


def run_child(command, folder, out, env):
    """Exit code and CPU seconds (user and system) of COMMAND.

    There is no wall-clock limit: every deck ends at its own stop time, and a machine shared with
    other runs must not turn a slow run into a failed one.
    """
    process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=env)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def cpu_seconds(text):
    """CPU time (user and system) of the ngspice run whose log is TEXT, as run() recorded it."""
    found = CPU_LINE.findall(text)
    if not found:
        raise SpiceError("no CPU time of ngspice in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise SpiceError(f"CPU time of ngspice is {found[-1]!r}") from None
    if not value >= 0:
        raise SpiceError(f"CPU time of ngspice is {found[-1]}")
    return value


def _tail(text, lines=5):
    return " | ".join(text.strip().split("\n")[-lines:])
