# ============================================================================
# block.py    Block testbench runner at one locked corner
# ============================================================================
import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "outgap.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def corners():
    """Locked corners, then the crossings, by name."""
    found = {}
    for path in (LIMITS, CROSSINGS):
        if path.is_file():
            for corner in tomllib.loads(path.read_text()).get("corner", []):
                found[corner["name"]] = corner
    return found


def header(corner, models):
    passive = {key: corner.get(key, "typ") for key in ("res", "cap")}
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{passive['res']}",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}",
        f".temp {corner['temp']}",
        f".param vdd = {corner['vdd']}",
        ".options method=gear reltol=1e-4",
    ])


def main():
    parser = argparse.ArgumentParser(description="Run one block testbench at one corner")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=None)
    arguments = parser.parse_args()

    table = corners()
    if arguments.corner not in table:
        sys.exit(f"no corner {arguments.corner}; known: {', '.join(table)}")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOSlv.lib").is_file():
        sys.exit(f"no ihp-sg13g2 models under {kit}")

    deck = arguments.deck.resolve()
    folder = arguments.out or ROOT / "build" / "blocks" / f"{deck.stem}_{arguments.corner}"
    folder.mkdir(parents=True, exist_ok=True)

    # One thread a run, kit models found by name
    init = [f"osdi '{kit / 'osdi' / name}'" for name in OSDI]
    init += ["set num_threads=1", f"setcs sourcepath = ( $sourcepath {ROOT} {ROOT / 'cells'} )"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    text = deck.read_text().splitlines()
    title, body = text[0], text[1:]
    run = "\n".join([title, header(table[arguments.corner], kit / "models"), *body]) + "\n"
    (folder / "run.sp").write_text(run)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text(errors="replace")
    for line in log_text.splitlines():
        if " = " in line and not line.startswith(("*", "Warning")):
            print(line)
    if result.returncode != 0 or "error" in log_text.lower():
        sys.exit(f"{folder / 'run.log'}: ngspice failed (exit {result.returncode})")


if __name__ == "__main__":
    main()
