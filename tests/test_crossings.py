"""Crossing table tests"""

import tomllib
from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).resolve().parent / "cases"
SIM = (CASES / "crossings_sim.txt").read_text()


def rows():
    return crossings.read_rows([CASES / "crossings_limits.toml"])


def results(cold, hot):
    """Results for every bench and crossing, pumps at the first and last crossing as given."""
    names = [crossing["name"] for crossing in crossings.CROSSINGS]
    table = {(bench, name): ({}, "", 1.0) for bench in crossings.BENCHES for name in names}
    table["pumps", names[0]] = (cold, "", 10.0)
    table["pumps", names[-1]] = (hot, "", 20.0)
    return table


# limits

def test_rows_read_with_their_limits():
    read = rows()
    print(f"rows read: {sorted(read)}")
    assert sorted(read) == ["pumps.leak_pa", "pumps.window_v", "sampler.decisions_fit"]
    window = read["pumps.window_v"][0]
    assert (window["min"], window["max"], window["unit"]) == (0.5, 1.2, "V")
    leak = read["pumps.leak_pa"][0]
    assert (leak["min"], leak["max"]) == (None, 300)
    assert read["sampler.decisions_fit"][0]["corners"] == ["typical"]


def test_project_rows_name_the_crossing_benches():
    read = crossings.read_rows([crossings.ROOT / "signoff/hasp.limits.toml", crossings.ROOT / crossings.CONFIG])
    benches = {figure.split(".")[0] for figure in read}
    print(f"benches with rows: {sorted(benches)}")
    assert {"bias", "pumps", "refloss", "sampler", "prescaler", "kickback", "startpoint", "ring"} <= benches


def test_limit_text_names_each_side():
    read = rows()
    assert crossings.limit_text(read["pumps.window_v"][0]) == "0.5 to 1.2 V"
    assert crossings.limit_text(read["pumps.leak_pa"][0]) == "at most 300 pA"
    assert crossings.limit_text(read["sampler.decisions_fit"][0]) == "at least 1 pass (row held at typical)"


@pytest.mark.parametrize("case", ["crossings_limits_text.toml", "crossings_limits_bare.toml",
                                  "crossings_limits_broken.toml", "crossings_limits_absent.toml"])
def test_garbled_limits_fail(case):
    print(f"limits from {case}")
    with pytest.raises(crossings.CrossingError):
        crossings.read_rows([CASES / case])


# judging

def test_limits_hold_inside_and_fail_outside():
    window = rows()["pumps.window_v"][0]
    assert crossings.holds(window, (0.5, 1.2))
    assert not crossings.holds(window, (0.49, 1.0))
    assert not crossings.holds(window, (1.0, 1.21))


def test_range_is_judged_by_its_worse_end_either_way():
    window = rows()["pumps.window_v"][0]
    assert not crossings.holds(window, (0.42, 1.0))
    assert not crossings.holds(window, (1.0, 1.31))
    assert not crossings.holds(window, (0.42, 1.31))


# figures

def test_figures_read_from_the_sim_line():
    figures, hidden = crossings.read_figures(SIM, "pumps", "ss_cold_1v71")
    print(f"figures: {figures}")
    assert figures == {"window_v": (0.42, 1.31), "leak_pa": (120.5, 120.5), "up_ua": (-0.01, -0.01)}
    assert hidden == 0


def test_figures_of_another_corner_are_not_taken():
    figures, _ = crossings.read_figures(SIM, "pumps", "ff_hot_1v89")
    assert figures == {"window_v": (0.61, 0.61), "leak_pa": (350.0, 350.0)}


def test_hidden_figures_are_counted():
    figures, hidden = crossings.read_figures((CASES / "crossings_sim_more.txt").read_text(), "pumps", "ss_cold_1v71")
    assert figures["window_v"] == (0.13, 0.13)
    assert hidden == 2


def test_row_values_read_from_values_csv():
    values = crossings.read_row_values((CASES / "crossings_values.csv").read_text(), "ss_cold_1v71")
    assert values == {"window": 0.13, "leak": pytest.approx(1.8899994417)}


@pytest.mark.parametrize("text, corner", [
    ((CASES / "crossings_values_garbled.csv").read_text(), "ss_cold_1v71"),
    ((CASES / "crossings_values.csv").read_text(), "ff_hot_1v89"),
    ("value,row\nleak,1\n", "ss_cold_1v71"),
    ("", "ss_cold_1v71"),
])
def test_garbled_values_fail(text, corner):
    with pytest.raises(crossings.CrossingError):
        crossings.read_row_values(text, corner)


def keep_run(folder, sim, values, usage):
    """Lay out one run's log, CPU file and values.csv as run() and signoff sim leave them."""
    base = folder / "runs" / "pumps.ss_cold_1v71"
    (base / "spec").mkdir(parents=True)
    Path(f"{base}.log").write_text(sim)
    Path(f"{base}.cpu").write_text(usage)
    (base / "spec" / "values.csv").write_text(values)


def test_collect_fills_hidden_rows_from_values_csv(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    keep_run(tmp_path, (CASES / "crossings_sim_more.txt").read_text(),
             (CASES / "crossings_values.csv").read_text(), "441.5 0\n")
    figures, error, cpu = crossings.collect("pumps", "ss_cold_1v71", rows())
    print(f"collected {figures}, error '{error}', {cpu} s")
    assert figures["leak_pa"] == (pytest.approx(1.8899994417),) * 2
    assert figures["window_v"] == (0.13, 0.13)
    assert (error, cpu) == ("", 441.5)


def test_collect_reports_a_failed_exit_and_a_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    keep_run(tmp_path, SIM, (CASES / "crossings_values.csv").read_text(), "12 1\n")
    figures, error, _ = crossings.collect("pumps", "ss_cold_1v71", rows())
    assert figures is not None and error == "signoff sim exited 1"
    (tmp_path / "runs" / "pumps.ss_cold_1v71.log").write_text((CASES / "crossings_sim_garbled.txt").read_text())
    figures, error, _ = crossings.collect("pumps", "ss_cold_1v71", rows())
    assert figures is None and "cannot read" in error


def test_collect_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    figures, error, _ = crossings.collect("pumps", "ss_cold_1v71", rows())
    assert figures is None and error


@pytest.mark.parametrize("text, bench, corner", [
    ((CASES / "crossings_sim_garbled.txt").read_text(), "pumps", "ss_cold_1v71"),
    (SIM, "pumps", "ss_cold_1v89"),
    (SIM + SIM, "pumps", "ss_cold_1v71"),
    ("pumps ss_cold_1v71:\n", "pumps", "ss_cold_1v71"),
    ("pumps ss_cold_1v71: leak_pa=1, leak_pa=2\n", "pumps", "ss_cold_1v71"),
    ("pumps ss_cold_1v71: leak_pa=nan\n", "pumps", "ss_cold_1v71"),
    ("pumps ss_cold_1v71: window_v=1.3..0.4\n", "pumps", "ss_cold_1v71"),
])
def test_garbled_or_missing_figures_fail(text, bench, corner):
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(text, bench, corner)


# table

def test_table_marks_misses_at_their_crossing():
    cold, _ = crossings.read_figures(SIM, "pumps", "ss_cold_1v71")
    hot, _ = crossings.read_figures(SIM, "pumps", "ff_hot_1v89")
    body, misses = crossings.table(results(cold, hot), rows())
    print(body)
    lines = {tuple(cell.strip() for cell in line.split("|")[1:4]): line for line in body.splitlines()}
    assert "**0.42 to 1.31** missed" in lines["pumps", "window_v", "0.5 to 1.2 V"]
    assert "**350** missed" in lines["pumps", "leak_pa", "at most 300 pA"]
    assert "| 120.5 |" in lines["pumps", "leak_pa", "at most 300 pA"]
    assert "no row" in lines["pumps", "up_ua", "no row"]
    judged = [miss for miss in misses if " against " in miss]
    assert len(judged) == 2
    assert judged[0].startswith("pumps.window_v at ss_cold_1v71: 0.42 to 1.31")
    assert judged[1].startswith("pumps.leak_pa at ff_hot_1v89: 350")


def test_table_lists_a_failed_run_and_an_unprinted_row():
    table = results(None, {"window_v": (0.6, 0.6)})
    name = crossings.CROSSINGS[0]["name"]
    table["pumps", name] = (None, "no figures", 3.0)
    body, misses = crossings.table(table, rows())
    assert "run failed" in body
    assert f"pumps at {name}: no figures" in misses
    assert any(miss.startswith("pumps.leak_pa at ff_hot_1v89: not printed") for miss in misses)


# configuration

def test_configuration_adds_the_four_crossings(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    data = tomllib.loads(crossings.configuration().read_text())
    corners = {corner["name"]: corner for corner in data["corner"]}
    print(f"corners: {sorted(corners)}")
    assert len(corners) == 4
    assert {(c["process"], c["temp"], c["res"], c["cap"]) for c in corners.values()} == {
        ("ss", -40, "low", "low"), ("ff", 105, "high", "high")}
    assert sorted(c["vdd"] for c in corners.values()) == [1.71, 1.71, 1.89, 1.89]
    assert data["include"] == "signoff/hasp.limits.toml"
