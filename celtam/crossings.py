import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/celtam.toml"
OUTPUT = "doc/crossings.md"
COMMAND = "make crossings"


# CROSSINGS

@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    bipolar: str
    supply: float
    temperature: float

    def about(self):
        return (f"{self.process}, res/cap {self.passives}, hbt {self.bipolar}, {self.supply:.2f} V, "
                f"{self.temperature:g} C")


# The HBTs are transistors, so they stay with the MOS corner where the passives cross it (slow is wcs).
CROSSINGS = (
    Crossing("ss_typ_cold", "ss", "typ", "typ", 1.08, -40),
    Crossing("ff_typ_hot", "ff", "typ", "typ", 1.08, 85),
    Crossing("ss_bcs_cold", "ss", "bcs", "wcs", 1.08, -40),
    Crossing("ss_bcs_hot", "ss", "bcs", "wcs", 1.08, 85),
    Crossing("ff_wcs_cold", "ff", "wcs", "bcs", 1.32, -40),
    Crossing("ff_wcs_hot", "ff", "wcs", "bcs", 1.32, 85),
    # MOS against HBT: the corner's supply and passives with the junctions of the other extreme
    Crossing("ss_hbt_bcs_cold", "ss", "wcs", "bcs", 1.08, -40),
    Crossing("ss_hbt_bcs_hot", "ss", "wcs", "bcs", 1.08, 85),
    Crossing("ff_hbt_wcs_cold", "ff", "bcs", "wcs", 1.32, -40),
    Crossing("ff_hbt_wcs_hot", "ff", "bcs", "wcs", 1.32, 85),
)


# BENCHES

@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    deck: str | None = None
    post: str | None = None
    # run by `signoff sim` on a configuration of the crossings, for a command bench or one of the whole macro
    signoff: bool = False


BENCHES = (
    Bench("network", "celtam_inbias", "benches/network.sp"),
    Bench("transfer", "celtam_quad", "benches/transfer.sp"),
    Bench("node", "celtam_load", "benches/node.sp"),
    Bench("buffer", "celtam_buffer", "benches/buffer.sp"),
    Bench("replica", "celtam_replica", "benches/replica.sp"),
    Bench("loop", "celtam_replica", "benches/loop.sp", post="loop"),
    Bench("startup", "celtam_replica", "benches/startup.sp", post="startup"),
    Bench("refloop", "celtam_replica", "benches/refloop.sp", post="refloop"),
    Bench("sim", "celtam", signoff=True),
    Bench("linear", "celtam", signoff=True),
)


class CrossingError(RuntimeError):
    pass


# DECK MAKING

MODELS = ("cornerMOSlv", "cornerRES", "cornerCAP", "cornerHBT", "cornerDIO")


def model_sections(crossing):
    """The kit library sections of a crossing; the diodes follow the MOS process as in signoff's corners."""
    passives = crossing.passives
    return {
        "cornerMOSlv": f"mos_{crossing.process}",
        "cornerRES": f"res_{passives}",
        "cornerCAP": f"cap_{passives}",
        "cornerHBT": f"hbt_{crossing.bipolar}",
        "cornerDIO": f"dio_{crossing.process}",
    }


def cell_files(config=CONFIG, root=ROOT, extracted="build/extracted"):
    """The netlist of every [[cell]] in the configuration, by absolute path, as signoff gives them to a deck.

    A drawn cell (one with a layout) comes from its extraction, which `signoff extract` writes, or from the project's
    own extraction where the cell names one, as in the corner runs."""
    files = []
    for cell in read_toml(Path(root) / config).get("cell", []):
        name = cell.get("name")
        if cell.get("extracted"):
            path = (Path(root) / cell["extracted"]).resolve()
            if not path.is_file():
                raise CrossingError(f"no extraction of {name!r} at {path}; make layout writes it")
            files.append(path)
            continue
        if cell.get("layout"):
            path = (Path(root) / extracted / f"{name}.spice").resolve()
            if not path.is_file():
                raise CrossingError(f"no extraction of {name!r} at {path}; run signoff extract {config} {name}")
            files.append(path)
            continue
        schematic = cell.get("schematic")
        if not schematic:
            raise CrossingError(f"cell {name!r} has no schematic")
        for path in [schematic] if isinstance(schematic, str) else schematic:
            path = (Path(root) / path).resolve()
            if not path.is_file():
                raise CrossingError(f"the schematic {path} of cell {name!r} does not exist")
            files.append(path)
    if not files:
        raise CrossingError(f"{config} lists no cells")
    return list(dict.fromkeys(files))


def schematic_files(config=CONFIG, root=ROOT):
    """Every schematic file of the configuration's cells, drawn ones too. The cells' netlists go in ahead of the
    first of them that a deck includes, since ngspice keeps the first definition of a subcircuit and ignores the
    rest; a drawn cell's schematic stays behind them for the children that a bench places alone."""
    files = []
    for cell in read_toml(Path(root) / config).get("cell", []):
        schematic = cell.get("schematic") or []
        files += [(Path(root) / path).resolve() for path in ([schematic] if isinstance(schematic, str) else schematic)]
    return files


def deck_for(text, crossing, deck_folder, cells, replaced=()):
    """The bench deck with the crossing's models, temperature and supply, and the cells by absolute path.

    As signoff does, the deck's own includes of project cells give way to every cell of the configuration,
    so that a block added to the configuration reaches a deck that does not name it yet.
    """
    cells = [Path(cell).resolve() for cell in cells]
    dropped = set(cells) | {Path(path).resolve() for path in replaced}
    sections = model_sections(crossing)
    lines = text.splitlines()
    if not lines:
        raise CrossingError("the deck is empty")
    title, body = lines[0], lines[1:]
    made = []
    placed = set()
    last_model = None
    cells_at = None
    for line in body:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) >= 2:
            library = Path(words[1]).stem
            if library in sections:
                # a second copy of a library would load two corners at once
                if library not in placed:
                    made.append(f".lib {library}.lib {sections[library]}")
                    placed.add(library)
                last_model = len(made)
                continue
            if library.startswith("corner"):
                raise CrossingError(f"no crossing section for {line.strip()!r}")
        if keyword == ".temp":
            continue
        if keyword == ".param" and re.search(r"(?i)\bvdd\s*=", line):
            line = re.sub(r"(?i)\s*\bvdd\s*=\s*\S+", "", line)
            if len(line.split()) < 2:
                continue
        if keyword == ".include" and len(words) >= 2:
            path = Path(words[1].strip("'\""))
            if not path.is_absolute():
                path = (deck_folder / path).resolve()
            if not path.is_file():
                raise CrossingError(f"the deck includes {words[1]}, which does not exist")
            if path in dropped and cells_at is None:
                cells_at = len(made)
            if path in cells:
                continue
            made.append(f".include {path}")
            continue
        made.append(line)
    where = cells_at if cells_at is not None else (last_model if last_model is not None else 0)
    made[where:where] = [f".include {cell}" for cell in cells]
    missing = [f".lib {library}.lib {sections[library]}" for library in MODELS if library not in placed]
    where = last_model if last_model is not None else 0
    made[where:where] = missing
    settings = [f".temp {crossing.temperature:g}", f".param vdd={crossing.supply:g}", ".option seed=1"]
    if not re.search(r"(?im)^\.option.*\bnum_threads\s*=\s*1\b", text):
        settings.append(".option num_threads=1")
    return "\n".join([title, *settings, *made]) + "\n"


# CONFIGURATION OF THE CROSSINGS

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"can not write {value!r} into a configuration")


def table_lines(header, entries):
    lines = []
    for entry in entries:
        lines += ["", header] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    return lines


def crossing_config(crossings, benches, config=CONFIG, root=ROOT):
    """A configuration of kind models whose corners are the crossings, with the cells, benches and spice
    settings of the project's own, so that `signoff sim` runs a bench there as at a corner."""
    data = read_toml(Path(root) / config)
    kit = data.get("kit")
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        kit = kit or read_toml(Path(root) / path).get("kit")
    if not kit:
        raise CrossingError(f"{config} names no kit")
    lines = ['kind = "models"', f"kit = {toml_value(kit)}", "", "[models]",
             'no_liberty = "crossing runs of the project\'s benches, judged by celtam/crossings.py"']
    corners = []
    for crossing in crossings:
        corner = {"name": crossing.name, "process": crossing.process, "vdd": crossing.supply,
                  "temp": crossing.temperature}
        if crossing.passives != "typ":
            corner.update(res=crossing.passives, cap=crossing.passives)
        if crossing.bipolar != "typ":
            corner["hbt"] = crossing.bipolar
        corners.append(corner)
    lines += table_lines("[[corner]]", corners)
    if "library" in data:
        lines += table_lines("[library]", [data["library"]])
    lines += table_lines("[[cell]]", data.get("cell", []))
    wanted = {bench.name for bench in benches}
    found = [bench for bench in data.get("bench", []) if bench.get("name") in wanted]
    missing = wanted - {bench["name"] for bench in found}
    if missing:
        raise CrossingError(f"{config} has no bench {', '.join(sorted(missing))}")
    lines += table_lines("[[bench]]", found)
    if "spice" in data:
        lines += table_lines("[spice]", [data["spice"]])
    return "\n".join(lines) + "\n"


def figure_value(name, text):
    """A printed figure's value; a garbled or infinite one fails."""
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CrossingError(f"{name} is not finite: {text!r}")
    return value


def signoff_figures(output, bench, corner):
    """The figures of the line that `signoff sim` prints for a bench at a corner: BENCH CORNER: a=1, b=2."""
    prefix = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if not lines:
        raise CrossingError(f"signoff printed no figures of {bench} at {corner}")
    figures = {}
    for part in lines[-1][len(prefix):].split(","):
        name, equals, text = part.strip().partition("=")
        if not equals or not name:
            raise CrossingError(f"unparsed figure {part.strip()!r}")
        figures.setdefault(name, []).append(figure_value(name, text))
    return figures


# FIGURES

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EMPTY = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*$")
TROUBLE = re.compile(r"(?im)^\s*(?:stderr\s+)?error\b.*$|^.*(?:timestep too small|simulation\(s\) aborted"
                     r"|\bmeas(?:ure)?\b.*\bfailed).*$")


def figures_of(log, required=True):
    """Figures printed as name = number; an ngspice error, a garbled value or, where required, no figure fails."""
    trouble = TROUBLE.search(log)
    if trouble:
        raise CrossingError(trouble.group(0).strip())
    empty = EMPTY.search(log)
    if empty:
        raise CrossingError(f"{empty.group(1)} is printed without a value")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        figures.setdefault(name, []).append(figure_value(name, text))
    if required and not figures:
        raise CrossingError("no figures printed")
    return figures


# LIMITS

@dataclass(frozen=True)
class Limit:
    row: str
    minimum: float | None
    maximum: float | None
    stretch: bool

    def words(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts) + (" (stretch)" if self.stretch else "")

    def broken_by(self, value):
        if self.minimum is not None and value < self.minimum:
            return True
        if self.maximum is not None and value > self.maximum:
            return True
        # signoff fails a figure that meets a lone max only by being negative
        return self.minimum is None and self.maximum is not None and value < 0


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def spec_rows(config, root=ROOT):
    """Every [[spec]] of the configuration and of the files it includes."""
    data = read_toml(Path(root) / config)
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += spec_rows(path, root)
    return rows


def applies(row, crossing):
    """Rows named for corners and statistics of samples do not hold for one run at a crossing."""
    if "corners" in row or "statistic" in row:
        return False
    for key, wanted in row.get("at", {}).items():
        values = wanted if isinstance(wanted, list) else [wanted]
        have = {"temp": crossing.temperature, "vdd": crossing.supply}.get(key)
        if have is None or not any(math.isclose(have, float(v)) for v in values):
            return False
    return True


def limits_for(rows, crossing):
    """The limits at a crossing, by figure BENCH.NAME."""
    limits = {}
    for row in rows:
        if "figure" not in row or "." not in row["figure"]:
            raise CrossingError(f"spec row {row.get('name')!r} has no BENCH.NAME figure")
        if "min" not in row and "max" not in row:
            raise CrossingError(f"spec row {row['name']!r} has neither min nor max")
        if not applies(row, crossing):
            continue
        limit = Limit(row["name"], row.get("min"), row.get("max"), bool(row.get("stretch", False)))
        limits.setdefault(row["figure"], []).append(limit)
    return limits


# RUNS

@dataclass
class Result:
    bench: Bench
    crossing: Crossing
    figures: dict
    failure: str | None = None
    seconds: float = 0.0


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_signoff(bench, crossing, build, timeout, config):
    """One `signoff sim` run of a bench at a crossing of the generated configuration, in its own folder."""
    start = time.monotonic()
    folder = Path(build) / bench.name / crossing.name
    result = Result(bench, crossing, {})
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        command = ["signoff", "sim", str(config), bench.name, "--corner", crossing.name, "--samples", "0",
                   "--out", str(folder)]
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
                                  env={**os.environ, "OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise CrossingError(f"signoff sim timed out after {timeout} s") from None
        (folder / "signoff.log").write_text(done.stdout + done.stderr)
        # signoff sim also exits non-zero on a missed row, so the figures decide
        result.figures = signoff_figures(done.stdout, bench.name, crossing.name)
    except (CrossingError, OSError) as error:
        result.failure = str(error)
    result.seconds = time.monotonic() - start
    return result


def run_one(bench, crossing, build, timeout, cells, python=sys.executable):
    """One ngspice run of a bench at a crossing, in its own folder, then its post function."""
    if bench.signoff:
        return run_signoff(bench, crossing, build, timeout, Path(build) / "crossings.toml")
    start = time.monotonic()
    folder = Path(build) / bench.name / crossing.name
    result = Result(bench, crossing, {})
    try:
        deck = ROOT / (bench.deck or "")
        if not bench.deck or not deck.is_file():
            raise CrossingError(f"{bench.deck} does not exist")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        kit = kit_folder()
        shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        (folder / "run.sp").write_text(deck_for(deck.read_text(), crossing, deck.parent, cells, schematic_files()))
        environment = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.parent), "OMP_NUM_THREADS": "1"}
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                  env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise CrossingError(f"ngspice timed out after {timeout} s") from None
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode != 0:
            raise CrossingError(f"ngspice exit {done.returncode}")
        # a deck with a post function may leave every figure to it
        result.figures = figures_of(log, required=not bench.post)
        if bench.post:
            environment.update({"SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_CORNER": crossing.name,
                                "SIGNOFF_PROCESS": crossing.process, "SIGNOFF_VDD": f"{crossing.supply:g}",
                                "SIGNOFF_TEMP": f"{crossing.temperature:g}"})
            done = subprocess.run([python, "-m", "celtam.post", bench.post], cwd=ROOT, capture_output=True,
                                  text=True, env=environment, timeout=timeout)
            (folder / "post.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                said = (done.stderr.strip().splitlines() or ["no message"])[-1]
                raise CrossingError(f"post {bench.post} exit {done.returncode}: {said}")
            for name, values in figures_of(done.stdout).items():
                result.figures.setdefault(name, []).extend(values)
    except (CrossingError, OSError) as error:
        result.failure = str(error)
    result.seconds = time.monotonic() - start
    return result


def run_all(benches, crossings, build, jobs, timeout, cells, runner=run_one):
    """Every bench at every crossing through a pool of at most jobs runs at once."""
    pairs = [(bench, crossing) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(runner, bench, crossing, build, timeout, cells) for bench, crossing in pairs]
        results = []
        for future in futures:
            result = future.result()
            state = f"failed: {result.failure}" if result.failure else "ok"
            print(f"{result.bench.name} {result.crossing.name}: {state} ({result.seconds:.0f} s)", flush=True)
            results.append(result)
    return results


# TABLE

def cell_text(text):
    return text.replace("|", "/").replace("\n", " ")


def number(value):
    return f"{value:.4g}"


def drawn_cells(config=CONFIG, root=ROOT):
    return [cell["name"] for cell in read_toml(Path(root) / config).get("cell", []) if cell.get("layout")]


def table(results, crossings, rows, command=COMMAND, drawn=("celtam_core",)):
    """The doc page: benches by crossings, each figure, with misses and failures marked; and the failure count."""
    failures = misses = stretch_misses = 0
    by_pair = {(r.bench.name, r.crossing.name): r for r in results}
    benches = list(dict.fromkeys(r.bench for r in results))
    limits = {c.name: limits_for(rows, c) for c in crossings}
    lines = [
        f"Generated by celtam/crossings.py with `{command}`. The drawn blocks ({', '.join(drawn) or 'none'}) are "
        "simulated from their extracted layouts and the other blocks from their schematics.",
        "",
        "# Crossings",
        "",
        "Each block's shortest bench, and the sim and linear benches of the whole macro, run once at the crossings "
        "of supply, temperature and process that the signoff corners do not pair, and at the MOS against HBT skews. A cell reads the figure, **miss** where it breaks a gating row of "
        "signoff/celtam.toml at that crossing, `stretch miss` where it breaks only stretch rows, which gate nothing, each "
        "with the rows it breaks, and `failed` where the run gave no figure.",
        "",
        "| crossing | models and supply |",
        "|---|---|",
    ]
    lines += [f"| {c.name} | {c.about()} |" for c in crossings]
    lines += ["", "| bench | block | figure | limit | " + " | ".join(c.name for c in crossings) + " |",
              "|---|---|---|---|" + "---|" * len(crossings)]
    for bench in benches:
        runs = [by_pair[(bench.name, c.name)] for c in crossings]
        state = []
        for run in runs:
            if run.failure:
                failures += 1
                state.append(f"failed: {cell_text(run.failure)}")
            else:
                state.append("ok")
        lines.append(f"| {bench.name} | {bench.block} | run | | " + " | ".join(state) + " |")
        printed = [name for run in runs for name in run.figures]
        limited = [figure.split(".", 1)[1] for c in crossings for figure in limits[c.name]
                   if figure.split(".", 1)[0] == bench.name]
        for name in dict.fromkeys(printed + limited):
            figure = f"{bench.name}.{name}"
            words = dict.fromkeys(limit.words() for c in crossings for limit in limits[c.name].get(figure, []))
            cells = []
            for run in runs:
                if run.failure:
                    cells.append("failed")
                    continue
                if name not in run.figures:
                    failures += 1
                    cells.append("failed: not printed")
                    continue
                marks = []
                for value in run.figures[name]:
                    broken = [limit for limit in limits[run.crossing.name].get(figure, []) if limit.broken_by(value)]
                    gating = [limit.row for limit in broken if not limit.stretch]
                    stretch = [limit.row for limit in broken if limit.stretch]
                    mark = number(value)
                    if gating:
                        misses += 1
                        mark += f" **miss** ({', '.join(gating + stretch)})"
                    elif stretch:
                        stretch_misses += 1
                        mark += f" stretch miss ({', '.join(stretch)})"
                    marks.append(mark)
                cells.append(", ".join(marks))
            lines.append(f"| | | {name} | {'; '.join(words)} | " + " | ".join(cells) + " |")
    lines += ["", f"{len(results)} runs, {failures} failed cells, {misses} misses of gating rows, "
              f"{stretch_misses} misses of stretch rows alone."]
    return "\n".join(lines) + "\n", failures


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m celtam.crossings",
                                     description="each block's shortest bench at the crossings and MOS against HBT skews, into a table")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--timeout", type=int, default=1800, help="seconds before one run counts as failed")
    parser.add_argument("--build", default="build/crossings", help="run folders")
    parser.add_argument("--output", default=OUTPUT, help="the generated table")
    parser.add_argument("--bench", action="append", help="one bench of the table (repeatable); default all")
    parser.add_argument("--crossing", action="append", help="one crossing (repeatable); default all")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    benches = BENCHES
    if options.bench:
        known = {bench.name: bench for bench in BENCHES}
        unknown = [name for name in options.bench if name not in known]
        if unknown:
            parser.error(f"unknown bench {', '.join(unknown)}; known: {', '.join(known)}")
        benches = tuple(known[name] for name in options.bench)
    crossings = CROSSINGS
    if options.crossing:
        known = {crossing.name: crossing for crossing in CROSSINGS}
        unknown = [name for name in options.crossing if name not in known]
        if unknown:
            parser.error(f"unknown crossing {', '.join(unknown)}; known: {', '.join(known)}")
        crossings = tuple(known[name] for name in options.crossing)
    try:
        rows = spec_rows(CONFIG)
        limits_for(rows, CROSSINGS[0])
        cells = cell_files()
    except (OSError, tomllib.TOMLDecodeError, CrossingError) as error:
        print(f"error: {CONFIG} can not be read: {error}", file=sys.stderr)
        return 1
    signed = [bench for bench in benches if bench.signoff]
    if signed:
        try:
            build = ROOT / options.build
            build.mkdir(parents=True, exist_ok=True)
            (build / "crossings.toml").write_text(crossing_config(crossings, signed))
        except (OSError, tomllib.TOMLDecodeError, CrossingError) as error:
            print(f"error: no configuration of the crossings: {error}", file=sys.stderr)
            return 1
    start = time.monotonic()
    results = run_all(benches, crossings, ROOT / options.build, options.jobs, options.timeout, cells)
    command = COMMAND if not (options.bench or options.crossing) else "python3 -m celtam.crossings " + " ".join(
        [f"--bench {name}" for name in options.bench or []] + [f"--crossing {name}" for name in options.crossing or []])
    text, failures = table(results, crossings, rows, command, drawn_cells())
    output = ROOT / options.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {options.output}: {len(results)} runs, {failures} failed cells, {time.monotonic() - start:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
