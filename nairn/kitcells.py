# ----------------------------------------------------------------------------
# kitcells.py : ASAP7 standard cells as bench buffers
# ----------------------------------------------------------------------------
import re
from pathlib import Path

from .corners import pdk_root

LIBRARY = "asap7sc7p5t_28_R.sp"


def extract(names, library=LIBRARY):
    """Subcircuits of the kit's cell netlist, with devices renamed for BSIM-CMG."""
    text = (pdk_root() / "asap7" / "netlist" / library).read_text()
    out, done, todo = [], set(), list(names)
    while todo:
        name = todo.pop()
        if name.lower() in done:
            continue
        done.add(name.lower())
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise RuntimeError(f"no cell {name} in {library}")
        body = match.group(0)
        # parasitic subcircuits, named last on an instance or its continuation
        todo += re.findall(r"^[+xX].*?\s(PM_\S+)\s*$", body, re.M)
        for line in body.splitlines():
            if line[:1] in ("M", "m"):
                # BSIM-CMG under OSDI takes N devices, fins and no W or L
                fields = [f for f in line.split() if not f.startswith("$") and not f.upper().startswith(("W=", "L="))]
                line = "N" + " ".join(fields)[1:]
            out.append(line)
    return "\n".join(out) + "\n"


def write(workdir, names, library=LIBRARY):
    path = Path(workdir) / "kitcells.spice"
    path.write_text(extract(names, library))
    return path
