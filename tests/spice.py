"""Hand-run ngspice decks for the project's own block tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
CORNERS = {"typical": ("tt", 1.2, 27), "slow": ("ss", 1.08, 85), "sf": ("sf", 1.08, -20), "fs": ("fs", 1.08, -20)}


def run(tmp_path, body, corner="typical", timeout=300):
    """Run one deck at a locked corner and return its 'name = number' lines as a dict."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    process, vdd, temp = CORNERS[corner]

    # write the init file with the kit's compact models
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError(f"no OSDI models under {MODELS / 'osdi'}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))

    # write the deck around the body
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join([
        "block test",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option method=gear reltol=1e-4",
        body,
        ".end",
    ]) + "\n")

    # run and read the figures
    print(f"running {deck.name} at {corner}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (tmp_path / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^Error", log):
        raise RuntimeError(f"ngspice failed, see {tmp_path / 'run.log'}")
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}


def circuit(name):
    path = ROOT / "circuits" / f"{name}.sp"
    if not path.exists():
        raise FileNotFoundError(path)
    return f".include {path}"


def final_levels(nets):
    """Control lines that echo each net's level at the end of the transient."""
    lines = []
    for net in nets:
        lines += [f"let level = v({net})[length(time)-1]", f"echo {net} = $&level"]
    return lines


def read_sum(figures, nets, supply):
    """The number that the nets spell, least significant first, and the worst distance of a level from its rail."""
    levels = [figures[net.lower()] / supply for net in nets]
    value = sum(1 << bit for bit, level in enumerate(levels) if level > 0.5)
    return value, max(min(level, 1 - level) for level in levels)
