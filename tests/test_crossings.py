import pytest

from celtam import crossings
from celtam.crossings import Bench, Crossing, CrossingError, Limit, Result

DECK = """Celtam test deck
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../spice/quad.spice
.param vdd=1.2 ax=0.05
.temp 27
.option num_threads=1
vdd vdd 0 {vdd}
.end
"""
COLD = Crossing("ss_bcs_cold", "ss", "bcs", "wcs", 1.08, -40)
HOT = Crossing("ff_wcs_hot", "ff", "wcs", "bcs", 1.32, 85)


def project(tmp_path):
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    for cell in ("quad", "reference", "other"):
        (tmp_path / f"spice/{cell}.spice").write_text(f".subckt celtam_{cell} a\n.ends\n")
    return tmp_path / "benches"


def cells(tmp_path):
    return [tmp_path / "spice/quad.spice", tmp_path / "spice/reference.spice"]


# DECK MAKING

def test_deck_takes_crossing_models_temperature_and_supply(tmp_path):
    deck = crossings.deck_for(DECK, COLD, project(tmp_path), cells(tmp_path))
    lines = deck.splitlines()
    assert lines[0] == "Celtam test deck"
    assert ".lib cornerMOSlv.lib mos_ss" in lines
    assert ".lib cornerRES.lib res_bcs" in lines
    assert ".lib cornerCAP.lib cap_bcs" in lines
    assert ".lib cornerDIO.lib dio_ss" in lines
    assert "mos_tt" not in deck and "_typ" not in deck and "dio_tt" not in deck
    assert [line for line in lines if line.startswith(".temp")] == [".temp -40"]
    assert [line for line in lines if "vdd=" in line] == [".param vdd=1.08"]
    assert ".param ax=0.05" in lines


def test_deck_adds_hbt_line_once(tmp_path):
    deck = crossings.deck_for(DECK, HOT, project(tmp_path), cells(tmp_path))
    assert deck.count("cornerHBT") == 1
    assert ".lib cornerHBT.lib hbt_bcs" in deck.splitlines()
    assert ".lib cornerRES.lib res_wcs" in deck.splitlines()
    with_hbt = DECK.replace(".lib cornerDIO", ".lib cornerHBT.lib hbt_typ\n.lib cornerDIO")
    again = tmp_path / "again"
    assert crossings.deck_for(with_hbt, HOT, project(again), cells(again)).count("cornerHBT") == 1


def test_deck_includes_every_cell_by_absolute_path(tmp_path):
    other = DECK.replace(".include ../spice/quad.spice", ".include ../spice/quad.spice\n.include ../spice/other.spice")
    lines = crossings.deck_for(other, COLD, project(tmp_path), cells(tmp_path)).splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f".include {tmp_path / 'spice/quad.spice'}", f".include {tmp_path / 'spice/reference.spice'}",
                        f".include {tmp_path / 'spice/other.spice'}"]
    assert lines.index(".lib cornerHBT.lib hbt_wcs") < lines.index(includes[0])


CONFIGURATION = """
[[cell]]
name = "celtam_core"
layout = "build/gds/celtam_core.gds"
schematic = ["spice/core.spice", "spice/quad.spice"]

[[cell]]
name = "celtam_buffer"
schematic = "spice/buffer.spice"
"""


def drawn_project(tmp_path, extracted=True):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/own.toml").write_text(CONFIGURATION)
    (tmp_path / "spice").mkdir()
    for name in ("core", "quad", "buffer"):
        (tmp_path / f"spice/{name}.spice").write_text(f".subckt celtam_{name}\n.ends\n")
    if extracted:
        (tmp_path / "build/extracted").mkdir(parents=True)
        (tmp_path / "build/extracted/celtam_core.spice").write_text(".subckt celtam_core\n.ends\n")
    return tmp_path


def test_cell_files_take_the_drawn_cell_from_its_extraction(tmp_path):
    root = drawn_project(tmp_path)
    files = crossings.cell_files("signoff/own.toml", root)
    assert files == [root / "build/extracted/celtam_core.spice", root / "spice/buffer.spice"]


def test_cell_files_without_extraction_fail(tmp_path):
    root = drawn_project(tmp_path, extracted=False)
    with pytest.raises(CrossingError, match="no extraction"):
        crossings.cell_files("signoff/own.toml", root)


def test_cell_files_of_project_configuration_name_real_files():
    for cell in crossings.read_toml(crossings.ROOT / crossings.CONFIG)["cell"]:
        if not cell.get("layout"):
            paths = [cell["schematic"]] if isinstance(cell["schematic"], str) else cell["schematic"]
            assert all((crossings.ROOT / path).is_file() for path in paths)


def test_deck_with_missing_include_fails(tmp_path):
    with pytest.raises(CrossingError, match="does not exist"):
        crossings.deck_for(DECK.replace("quad.spice", "gone.spice"), COLD, project(tmp_path), cells(tmp_path))


def test_deck_with_unknown_corner_library_fails(tmp_path):
    with pytest.raises(CrossingError):
        crossings.deck_for(DECK.replace("cornerRES", "cornerMOShv"), COLD, project(tmp_path), cells(tmp_path))


# FIGURES

LOG = """Circuit: celtam
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 211
x_v = 7.8986105564e-01
loss_x_db           =  1.346127e-01
a_v = 0.145793
u_v = -0.00624706
"""


def test_figures_of_log():
    figures = crossings.figures_of(LOG)
    assert figures == {"x_v": [0.78986105564], "loss_x_db": [0.1346127], "a_v": [0.145793], "u_v": [-0.00624706]}


def test_log_of_deck_with_post_may_print_nothing():
    assert crossings.figures_of("Circuit: celtam\nNo. of Data Rows : 211\n", required=False) == {}
    with pytest.raises(CrossingError):
        crossings.figures_of(LOG + "Error: no such vector\n", required=False)


@pytest.mark.parametrize("log", [
    "",
    "Circuit: celtam\nNo. of Data Rows : 211\n",
    LOG + "f3db_ghz = 1.3x\n",
    LOG + "f3db_ghz = nan\n",
    LOG + "f3db_ghz = \n",
    LOG + " meas ac f3db when gain=0.6 fall=1 failed!\n",
    LOG + "Error: measure  f3db  when(WHEN) : out of interval\n",
    LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
])
def test_garbled_or_empty_log_fails(log):
    with pytest.raises(CrossingError):
        crossings.figures_of(log)


# LIMITS

ROWS = [
    {"name": "overdrive_low", "figure": "replica.a_v", "min": 0.1305, "stretch": True},
    {"name": "overdrive_high", "figure": "replica.a_v", "max": 0.1595, "stretch": True},
    {"name": "startup", "figure": "startup.settle_ns", "max": 2000},
    {"name": "supply_tt", "figure": "supply.idd_ma", "max": 4.2, "corners": ["tt"]},
    {"name": "offset", "figure": "supply.offset_mv", "max": 20, "samples": 10, "statistic": "3sigma"},
    {"name": "noise_hot", "figure": "noise.out_uvrms", "max": 300, "at": {"temp": 85}},
]


def test_limit_marks_both_directions():
    low = Limit("low", 0.1305, None, True)
    high = Limit("high", None, 0.1595, True)
    assert low.broken_by(0.1178) and not low.broken_by(0.145)
    assert high.broken_by(0.1618) and not high.broken_by(0.145)
    assert high.broken_by(-1.0)


def test_limits_at_a_crossing():
    cold = crossings.limits_for(ROWS, COLD)
    hot = crossings.limits_for(ROWS, HOT)
    assert [limit.row for limit in cold["replica.a_v"]] == ["overdrive_low", "overdrive_high"]
    assert "supply.idd_ma" not in cold and "supply.offset_mv" not in cold
    assert "noise.out_uvrms" not in cold and "noise.out_uvrms" in hot


def test_limits_from_project_configuration():
    rows = crossings.spec_rows(crossings.CONFIG)
    limits = crossings.limits_for(rows, COLD)
    assert any(limit.minimum == 55 for limit in limits["loop.pm_deg"])
    assert any(limit.maximum == 2000 for limit in limits["startup.settle_ns"])
    assert any(limit.stretch for limit in limits["replica.u_v"])


def test_limits_without_bound_fail():
    with pytest.raises(CrossingError):
        crossings.limits_for([{"name": "bare", "figure": "replica.a_v"}], COLD)


# TABLE

def test_table_marks_misses_and_failures():
    replica = Bench("replica", "celtam_replica", "benches/replica.sp")
    startup = Bench("startup", "celtam_replica", "benches/startup.sp", post="startup")
    results = [
        Result(replica, COLD, {"a_v": [0.1178], "u_v": [0.01]}),
        Result(replica, HOT, {"a_v": [0.145], "u_v": [0.01]}),
        Result(startup, COLD, {"settle_ns": [2500.0]}),
        Result(startup, HOT, {}, failure="ngspice exit 1 | see log"),
    ]
    text, failures = crossings.table(results, (COLD, HOT), ROWS)
    lines = text.splitlines()
    assert lines[0].startswith("Generated by celtam/crossings.py with `make crossings`")
    assert "schematic" in lines[0]
    assert "| | | a_v | at least 0.1305 (stretch); at most 0.1595 (stretch) | 0.1178 stretch miss (overdrive_low) | 0.145 |" in lines
    assert "| | | u_v |  | 0.01 | 0.01 |" in lines
    assert "| | | settle_ns | at most 2000 | 2500 **miss** (startup) | failed |" in lines
    assert "| startup | celtam_replica | run | | ok | failed: ngspice exit 1 / see log |" in lines
    assert lines[-1] == "4 runs, 1 failed cells, 1 misses of gating rows, 1 misses of stretch rows alone."
    assert failures == 1


def test_table_marks_a_value_under_gating_and_stretch_rows_as_a_miss():
    replica = Bench("replica", "celtam_replica", "benches/replica.sp")
    rows = [{"name": "gating_low", "figure": "replica.a_v", "min": 0.12},
            {"name": "overdrive_low", "figure": "replica.a_v", "min": 0.1305, "stretch": True}]
    text, _ = crossings.table([Result(replica, COLD, {"a_v": [0.1178]}), Result(replica, HOT, {"a_v": [0.125]})],
                              (COLD, HOT), rows)
    assert "| | | a_v | at least 0.12; at least 0.1305 (stretch) | 0.1178 **miss** (gating_low, overdrive_low) | 0.125 stretch miss (overdrive_low) |" in text.splitlines()


def test_table_fails_limited_figure_not_printed():
    startup = Bench("startup", "celtam_replica", "benches/startup.sp", post="startup")
    results = [Result(startup, COLD, {"y_final_v": [0.7]})]
    text, failures = crossings.table(results, (COLD,), ROWS)
    assert "| | | settle_ns | at most 2000 | failed: not printed |" in text.splitlines()
    assert failures == 1


def test_missing_bench_is_failed_run(tmp_path):
    missing = Bench("refloop", "celtam_replica", "benches/no_such_bench.sp", post="refloop")
    result = crossings.run_one(missing, COLD, tmp_path, 10, [])
    assert result.failure == "benches/no_such_bench.sp does not exist"
    assert result.figures == {}


def test_pool_runs_every_pair(tmp_path):
    seen = []

    def runner(bench, crossing, build, timeout, cells):
        seen.append((bench.name, crossing.name))
        return Result(bench, crossing, {"x": [1.0]})

    results = crossings.run_all(crossings.BENCHES[:2], (COLD, HOT), tmp_path, 2, 10, [], runner=runner)
    assert len(results) == 4 and sorted(seen) == sorted((r.bench.name, r.crossing.name) for r in results)


# SIGNOFF BENCHES

SKEW = Crossing("ss_hbt_bcs_hot", "ss", "wcs", "bcs", 1.08, 85)
TYPICAL = Crossing("ff_typ_hot", "ff", "typ", "typ", 1.08, 85)


def own_config(root):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/own.limits.toml").write_text('kind = "models"\nkit = "ihp-sg13g2"\n')
    (root / "signoff/own.toml").write_text(
        'include = "signoff/own.limits.toml"\n\n'
        '[[cell]]\nname = "celtam_core"\nlayout = "build/gds/celtam_core.gds"\n'
        'schematic = ["spice/core.spice", "spice/quad.spice"]\n\n'
        '[[bench]]\nname = "sim"\ndeck = "benches/sim.sp"\npost = "python3 -m celtam.post sim"\n\n'
        '[[bench]]\nname = "linear"\ncommand = "python3 -m celtam.linear"\ncell = ["celtam_core"]\nminutes = 90\n')
    return "signoff/own.toml"


def test_crossing_config_takes_corners_cells_and_benches(tmp_path):
    config = own_config(tmp_path)
    benches = [Bench("linear", "celtam", signoff=True)]
    text = crossings.crossing_config((SKEW, TYPICAL), benches, config, tmp_path)
    data = crossings.tomllib.loads(text)
    assert data["kit"] == "ihp-sg13g2" and data["kind"] == "models"
    skew, typical = data["corner"]
    assert (skew["process"], skew["res"], skew["cap"], skew["hbt"], skew["vdd"], skew["temp"]) == \
        ("ss", "wcs", "wcs", "bcs", 1.08, 85)
    assert "res" not in typical and "hbt" not in typical
    assert data["cell"][0]["layout"] == "build/gds/celtam_core.gds"
    assert [bench["name"] for bench in data["bench"]] == ["linear"]
    assert data["bench"][0]["minutes"] == 90


def test_crossing_config_missing_bench_fails(tmp_path):
    config = own_config(tmp_path)
    with pytest.raises(CrossingError):
        crossings.crossing_config((SKEW,), [Bench("flat", "celtam", signoff=True)], config, tmp_path)


def test_signoff_figures_of_the_bench_line():
    output = ("linear ss_hbt_bcs_hot: runs=6, range_mv=152.72\n"
              "row linear_range, met on the schematic: 152.72 mV (at least 150) at ss_hbt_bcs_hot\n")
    assert crossings.signoff_figures(output, "linear", "ss_hbt_bcs_hot") == {"runs": [6.0], "range_mv": [152.72]}


@pytest.mark.parametrize("output", ["", "linear ss_hbt_bcs_cold: range_mv=150\n",
                                    "linear ss_hbt_bcs_hot: range_mv=nan\n",
                                    "linear ss_hbt_bcs_hot: range_mv=15O.2\n",
                                    "linear ss_hbt_bcs_hot: range_mv\n"])
def test_signoff_figures_missing_or_garbled_fail(output):
    with pytest.raises(CrossingError):
        crossings.signoff_figures(output, "linear", "ss_hbt_bcs_hot")


def test_signoff_bench_without_the_tool_is_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = crossings.run_signoff(Bench("sim", "celtam", signoff=True), SKEW, tmp_path, 10, tmp_path / "none.toml")
    assert result.failure and not result.figures


def test_deck_puts_the_extraction_ahead_of_a_drawn_cell_schematic(tmp_path):
    folder = project(tmp_path)
    extracted = tmp_path / "build/extracted/celtam_quad.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text(".subckt celtam_quad a\n.ends\n")
    deck = crossings.deck_for(DECK, COLD, folder, [extracted, tmp_path / "spice/reference.spice"],
                              [tmp_path / "spice/quad.spice"])
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert includes == [f".include {extracted.resolve()}", f".include {(tmp_path / 'spice/reference.spice').resolve()}",
                        f".include {(tmp_path / 'spice/quad.spice').resolve()}"]
