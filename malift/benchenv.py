"""Bench environment from signoff"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from malift.char.corners import PROCESSES


class BenchEnvError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    process: str
    vdd: float
    vddh: float
    temp: float
    netlist: Path
    header: Path
    folder: Path


def number(environ, key):
    text = environ.get(key)
    if text is None or not text.strip():
        raise BenchEnvError(f"{key} is not set; run the bench through signoff")
    try:
        value = float(text)
    except ValueError:
        raise BenchEnvError(f"{key}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchEnvError(f"{key}={text!r} is not a finite number")
    return value


def existing(environ, key, directory=False):
    text = environ.get(key)
    if not text:
        raise BenchEnvError(f"{key} is not set; run the bench through signoff")
    path = Path(text)
    if directory:
        path.mkdir(parents=True, exist_ok=True)
    elif not path.is_file():
        raise BenchEnvError(f"{key}={text} is not a file")
    return path


def read(environ=None, netlist=True):
    """The corner, supplies, netlist and run folder that signoff gives a command bench."""
    environ = os.environ if environ is None else environ
    process = environ.get("SIGNOFF_PROCESS", "")
    if process not in PROCESSES:
        raise BenchEnvError(f"SIGNOFF_PROCESS={process!r} is not one of {', '.join(PROCESSES)}")
    vdd = number(environ, "SIGNOFF_VDD")
    vddh = number(environ, "SIGNOFF_VDDH")
    if not 0 < vdd < vddh:
        raise BenchEnvError(f"supplies VDD {vdd:g} V and VDDH {vddh:g} V are not 0 < VDD < VDDH")
    return Run(
        corner=environ.get("SIGNOFF_CORNER") or f"{process}_{vdd:g}V_{vddh:g}V",
        process=process, vdd=vdd, vddh=vddh, temp=number(environ, "SIGNOFF_TEMP"),
        netlist=existing(environ, "SIGNOFF_NETLIST") if netlist else None,
        header=existing(environ, "SIGNOFF_HEADER") if netlist else None,
        folder=existing(environ, "SIGNOFF_DIR", directory=True),
    )


def netlist_only(environ=None):
    """The netlist and run folder of a bench that runs its own corners."""
    environ = os.environ if environ is None else environ
    return existing(environ, "SIGNOFF_NETLIST"), existing(environ, "SIGNOFF_DIR", directory=True)


def cores():
    """The cores that this process may use."""
    return sorted(os.sched_getaffinity(0))


def check_header(text, run):
    """The header's MOS sections and temperature must be the run's."""
    processes = set(re.findall(r"^\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_(\w+)", text, re.MULTILINE | re.IGNORECASE))
    if processes != {run.process}:
        raise BenchEnvError(f"header sets MOS sections {sorted(processes) or 'none'}, the run is {run.process}")
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    try:
        values = {float(temp) for temp in temps}
    except ValueError:
        raise BenchEnvError(f"header has a garbled .temp line: {temps}") from None
    if values != {run.temp}:
        raise BenchEnvError(f"header sets .temp {temps or 'nowhere'}, the run is at {run.temp:g} C")
