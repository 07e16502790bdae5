import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# The process and resistor corners that the corner table does not pair, at both ends of temperature.
CROSSINGS = {
    "ss_bcs_cold": ("ss", "bcs", -40, 1.08),
    "ss_bcs_hot": ("ss", "bcs", 85, 1.08),
    "ff_wcs_cold": ("ff", "wcs", -40, 1.32),
    "ff_wcs_hot": ("ff", "wcs", 85, 1.32),
}
CELLS = ("inbias", "quad", "load", "buffer", "replica", "celtam")


def deck_for(bench, process, resistor, temperature, supply):
    """The bench deck with the crossing's models, temperature and supply in place of the typical ones."""
    text = Path(bench).read_text()
    text = re.sub(r"^\.lib cornerMOSlv\.lib \S+", f".lib cornerMOSlv.lib mos_{process}", text, flags=re.M)
    text = re.sub(r"^\.lib cornerRES\.lib \S+", f".lib cornerRES.lib res_{resistor}", text, flags=re.M)
    text = re.sub(r"^\.lib cornerCAP\.lib \S+", f".lib cornerCAP.lib cap_{resistor}", text, flags=re.M)
    text = re.sub(r"^\.lib cornerDIO\.lib \S+", ".lib cornerDIO.lib dio_tt", text, flags=re.M)
    root = Path(__file__).resolve().parent.parent
    for cell in CELLS:
        text = text.replace(f".include ../spice/{cell}.spice", f".include {root}/spice/{cell}.spice")
    lines = text.splitlines()
    lines.insert(1, f".temp {temperature}\n.param vdd={supply}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m celtam.crossings BENCH.sp", file=sys.stderr)
        return 2
    bench = Path(argv[1])
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    failed = 0
    for name, (process, resistor, temperature, supply) in CROSSINGS.items():
        folder = Path("build/crossings") / bench.stem / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        (folder / "run.sp").write_text(deck_for(bench, process, resistor, temperature, supply))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.parent)})
        (folder / "run.log").write_text(done.stdout + done.stderr)
        figures = re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.M)
        if done.returncode != 0 or not figures or re.search(r"^Error", done.stdout + done.stderr, flags=re.M):
            print(f"{name}: failed, see {folder}/run.log")
            failed += 1
            continue
        print(f"{name}: " + ", ".join(f"{key}={float(value):.4g}" for key, value in figures))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
