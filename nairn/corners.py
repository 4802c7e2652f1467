# ----------------------------------------------------------------------------
# corners.py : corner settings for decks run outside signoff
# ----------------------------------------------------------------------------
import os
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# same values as signoff/lane.limits.toml
CORNERS = {
    "tt":      ("TT", 0.700,  25, 1.0),
    "ss_hot":  ("SS", 0.665, 125, 1.2),
    "ss_cold": ("SS", 0.665, -40, 1.2),
    "ff_hot":  ("FF", 0.735, 125, 0.8),
    "ff_cold": ("FF", 0.735, -40, 0.8),
}

# crossings the specification's ranges also allow, run outside CI
CROSSINGS = {
    "slow_cold_high":     ("SS", 0.735, -40, 1.2),
    "fast_hot_low":       ("FF", 0.665, 125, 0.8),
    "slow_fast_passives": ("SS", 0.665, 125, 0.8),
    "fast_slow_passives": ("FF", 0.735, -40, 1.2),
}

# typical process off its nominal supply or temperature, for the drift of
# unmatched paths after training (design review, DR-7), run outside CI
DRIFT = {
    "tt_low":  ("TT", 0.665,  25, 1.0),
    "tt_cold": ("TT", 0.700, -40, 1.0),
    "tt_hot":  ("TT", 0.700, 125, 1.0),
}


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float
    header: Path
    netlist: Path
    workdir: Path
    seed: int = 1
    extra: dict = field(default_factory=dict)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    models = Path(root) / "asap7" / "models"
    if not (models / "osdi" / "bsimcmg.osdi").is_file():
        raise RuntimeError(f"no ASAP7 models under {models}")
    return Path(root)


def from_signoff():
    """The corner that signoff gives a command bench through its environment."""
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not env.get(key):
            raise RuntimeError(f"{key} is not set; run under signoff or pass --corner")
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    seed = env.get("SIGNOFF_SEED") or "1"
    return Corner(
        name=env["SIGNOFF_CORNER"],
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        res_scale=float(env.get("SIGNOFF_RES_SCALE", "1")),
        cap_scale=float(env.get("SIGNOFF_CAP_SCALE", "1")),
        wire_scale=float(env.get("SIGNOFF_WIRE_SCALE", "1")),
        header=header,
        netlist=netlist,
        workdir=Path(env["SIGNOFF_DIR"]),
        seed=int(seed),
    )


def local(name, workdir, wire_scale=1.0, cells=None):
    """A corner for work outside signoff: writes its own header and cell list."""
    known = {**CORNERS, **CROSSINGS, **DRIFT}
    if name not in known:
        raise KeyError(f"unknown corner {name}")
    card, vdd, temp, scale = known[name]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(
        f"* {name}\n"
        f".include {pdk_root()}/asap7/models/ngspice/7nm_{card}.pm\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".param res_scale={scale}\n"
        f".param cap_scale={scale}\n"
        + (f".param wire_scale={wire_scale}\n" if wire_scale != 1 else "")
    )
    netdir = ROOT / "build" / "netlist"
    files = sorted(netdir.glob("*.spice")) if cells is None else [netdir / f"{c}.spice" for c in cells]
    for path in files:
        if not path.is_file():
            raise RuntimeError(f"missing netlist {path}; run make netlist")
    netlist = workdir / "cells.spice"
    netlist.write_text("* cells\n" + "".join(f'.include "{p}"\n' for p in files))
    return Corner(name, vdd, temp, scale, scale, wire_scale, header, netlist, workdir)
