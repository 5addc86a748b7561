"""Loop run at one corner outside signoff, with or without clamped Newton iterates."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PASSIVES = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


def header(name):
    """Model and condition lines of a corner of the locked limits."""
    limits = tomllib.loads((ROOT / "signoff" / "keet.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if name not in corners:
        raise SystemExit(f"loop_run: no corner {name}; the corners are {', '.join(corners)}")
    corner = corners[name]
    return [
        f".lib {KIT}/models/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {KIT}/models/cornerRES.lib res_{PASSIVES[corner.get('res')]}",
        f".lib {KIT}/models/cornerCAP.lib cap_{PASSIVES[corner.get('cap')]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".option method=gear reltol=1e-4",
    ]


def cell_views(config, folder):
    """Netlist of each cell as signoff/keet.toml simulates it: extracted where drawn.

    Each run extracts into its own folder, so runs at several corners can go at once."""
    library = config["library"]
    views = {cell: library["schematic"].format(cell=cell) for cell in library["cells"]}
    for cell in config.get("cell", []):
        if "layout" in cell:
            subprocess.run(["signoff", "extract", "signoff/keet.toml", cell["name"],
                            "--out", str(folder / "extract"), "--to", str(folder)], cwd=ROOT, check=True)
            views[cell["name"]] = str((folder / f"{cell['name']}.spice").relative_to(ROOT))
        elif "schematic" in cell:
            views[cell["name"]] = cell["schematic"]
    return views


def main():
    arguments = sys.argv[1:]
    clamped = "--clamp" in arguments
    arguments = [argument for argument in arguments if argument != "--clamp"]
    corner = arguments[0] if arguments else "tt_1v20_27C"
    folder = ROOT / "build" / ("clamped" if clamped else "plain") / "loop" / corner
    folder.mkdir(parents=True, exist_ok=True)

    # load the kit's models, PSP103 and R3-CMC through the clamp if asked
    osdi = ROOT / "build" / "osdi"
    psp = f"{osdi}/psp103_clamp.osdi" if clamped else f"{KIT}/osdi/psp103.osdi"
    r3 = f"{osdi}/r3_cmc_clamp.osdi" if clamped else f"{KIT}/osdi/r3_cmc.osdi"
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {KIT}/osdi/mosvar.osdi",
        f"osdi {psp}",
        f"osdi {KIT}/osdi/psp103_nqs.osdi",
        f"osdi {r3}",
        "",
    ]))

    # write the loop bench at the corner with its cells
    deck = (ROOT / "bench" / "loop.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    config = tomllib.loads((ROOT / "signoff" / "keet.toml").read_text())
    # the cells go into cells.spice, as in signoff's runs, where the post step's f0 reference finds them
    cells = [f".include {ROOT}/{view}" for view in cell_views(config, folder).values()]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    (folder / "run.sp").write_text("\n".join(deck[:1] + header(corner) + [".include cells.spice"] + deck[1:]) + "\n")

    # simulate, then measure as the bench's post step does
    environment = dict(os.environ, OSDI_CLAMP_LOW="-0.6", OSDI_CLAMP_HIGH="1.9", PDK="ihp-sg13g2")
    print(f"loop_run: simulating {corner} in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
    if simulation.returncode != 0:
        print(f"loop_run: ngspice exited {simulation.returncode}, see {folder}/run.log")
        return 1
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        if " = " in line and line.split(" = ")[0] in ("idd_ua", "vctrl_min_v", "vctrl_max_v", "ota_out_min_v", "ota_out_max_v", "count"):
            print(line.strip())
    return subprocess.run([sys.executable, "-m", "measure.post", "loop", "--folder", str(folder)],
                          cwd=ROOT, env=environment).returncode


if __name__ == "__main__":
    sys.exit(main())
