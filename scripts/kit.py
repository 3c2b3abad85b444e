"""SKY130 model header and corner table"""
import os
import re
import subprocess

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

# Corners, as in the sign-off configuration
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": 105, "res": "low", "cap": "low"},
}


def header(corner):
    """Model includes for one corner, the kit's .lib section spelled out"""
    c = CORNERS[corner]
    nom = {"typical": "nom", "high": "high", "low": "low"}
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{c['process']}.spice",
        f".include {COMBINED}/continuous/parameters_res_{nom[c['res']]}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{nom[c['cap']]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{c['process']}.spice",
        f".include {COMBINED}/corners/{c['process']}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{c['res']}__cap_{c['cap']}.spice",
        f".include {COMBINED}/rescap/res_{c['res']}__cap_{c['cap']}__lin.spice",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, log_path):
    """Run one batch deck on one thread; fail loudly"""
    init = os.path.join(os.path.dirname(deck_path), ".spiceinit")
    with open(init, "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)],
                                cwd=os.path.dirname(deck_path), stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = open(log_path).read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {deck_path}, see {log_path}")
    return text
