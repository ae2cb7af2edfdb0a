"""Bench settings study."""
from pathlib import Path

import pytest

from uf import bench, metrics, sequence, step_study

CYCLES = sequence.balance(["A", "B"])[:6]
BASE = {"ned_pct": 4.5, "nsd_pct": 1.5, "ncd_pct": 9.2}
E_FJ = [26.442, 26.442, 26.442, 26.442, 25.845, 27.064]
COARSE = bench.Settings(step_s=100e-12, reltol=1e-5, chgtol=1e-18)
FINE = bench.Settings(step_s=20e-12, reltol=1e-5, chgtol=1e-18)


def result(figures=None, energies_fj=None, cycles=CYCLES, cpu=10.0, settings=bench.SETTINGS, folder="run"):
    report = metrics.Report()
    for name, value in {**BASE, **(figures or {})}.items():
        report.add(name, value)
    energies = [e * 1e-15 for e in (energies_fj or E_FJ)]
    return bench.Result(report, Path(folder), cpu, cpu, 0.0, settings, list(cycles), energies, 1000)


def moved(by, at=0):
    return [e + by if k == at else e for k, e in enumerate(E_FJ)]


# figures

@pytest.mark.parametrize("name", list(step_study.WITHIN_POINTS))
@pytest.mark.parametrize("sense", [1, -1])
def test_figure_just_inside_and_just_past(name, sense):
    limit = step_study.WITHIN_POINTS[name]
    inside = step_study.compare(result(), result({name: BASE[name] + sense * 0.95 * limit}))
    past = step_study.compare(result(), result({name: BASE[name] + sense * 1.05 * limit}))
    print(f"{name} moved {sense * 0.95 * limit:+.5f}: {inside.misses}; {sense * 1.05 * limit:+.5f}: {past.misses}")
    assert inside.misses == [] and inside.moves[name] == pytest.approx(0.95 * limit)
    assert len(past.misses) == 1 and past.misses[0].startswith(name)


def test_unmeasured_figure_fails():
    for side in ("reference", "result"):
        runs = {"reference": result(), "result": result()}
        runs[side] = result({"ncd_pct": None}, folder=side)
        with pytest.raises(bench.BenchError, match=f"ncd_pct not measured in {side}") as err:
            step_study.compare(runs["reference"], runs["result"])
        print(f"{side}: {err.value}")


# cycle energies

@pytest.mark.parametrize("sense", [1, -1])
def test_cycle_energy_just_inside_and_just_past(sense):
    limit = step_study.WITHIN_FJ
    inside = step_study.compare(result(), result(energies_fj=moved(sense * 0.95 * limit, 4)))
    past = step_study.compare(result(), result(energies_fj=moved(sense * 1.05 * limit, 4)))
    print(f"cycle 5 moved {sense * 0.95 * limit:+.5f} fJ: {inside.misses}; "
          f"{sense * 1.05 * limit:+.5f} fJ: {past.misses}")
    assert inside.misses == [] and inside.energy_fj == pytest.approx(0.95 * limit)
    assert past.misses == [f"E of cycle 5 moved {1.05 * limit:.5f} fJ"]


@pytest.mark.parametrize("first, second", [(0.0004, -0.0008), (-0.0008, 0.0004)])
def test_largest_energy_change_is_taken(first, second):
    energies = list(E_FJ)
    energies[1] += first
    energies[5] += second
    agreement = step_study.compare(result(), result(energies_fj=energies))
    print(f"cycle 2 {first:+.4f} fJ, cycle 6 {second:+.4f} fJ: largest {agreement.energy_fj:.4f} fJ "
          f"in cycle {agreement.cycle}")
    assert agreement.energy_fj == pytest.approx(0.0008)
    assert agreement.cycle == (6 if abs(second) > abs(first) else 2)


def test_other_cycles_fail():
    for reference, other in [(result(), result(cycles=CYCLES[:5], energies_fj=E_FJ[:5])),
                             (result(cycles=CYCLES[:5], energies_fj=E_FJ[:5]), result()),
                             (result(), result(energies_fj=E_FJ[:5]))]:
        with pytest.raises(bench.BenchError) as err:
            step_study.compare(reference, other)
        print(err.value)


# choice of settings

def study(cpu, misses, halved_moves=()):
    """Fake results of two cells for the reference, its halved run, COARSE and FINE."""
    pairs = [("uf_dp2lp_or2_1", "typ_1p20V_25C"), ("sg13g2_xor2_1", "typ_1p20V_25C")]
    results = {}
    for pair in pairs:
        results[(*pair, bench.REFERENCE_SETTINGS)] = result(cpu=100.0, settings=bench.REFERENCE_SETTINGS)
        figures = {"ncd_pct": BASE["ncd_pct"] + 0.01} if pair[0] in halved_moves else {}
        results[(*pair, step_study.HALVED)] = result(figures, cpu=1.0, settings=step_study.HALVED)
        for settings in (COARSE, FINE):
            figures = {"nsd_pct": BASE["nsd_pct"] + 0.01} if settings in misses else {}
            results[(*pair, settings)] = result(figures, cpu=cpu[settings], settings=settings)
    return pairs, results


@pytest.mark.parametrize("order", [[COARSE, FINE], [FINE, COARSE]])
@pytest.mark.parametrize("cheaper", ["coarse", "fine"])
def test_cheapest_within_is_chosen(order, cheaper):
    cpu = {COARSE: 30.0, FINE: 40.0} if cheaper == "coarse" else {COARSE: 40.0, FINE: 30.0}
    pairs, results = study(cpu, misses=[])
    lines, chosen, totals, unsettled = step_study.table(pairs, order, results, step_study.HALVED)
    print("\n".join(lines))
    assert chosen == (COARSE if cheaper == "coarse" else FINE)
    assert totals[chosen] == [60.0, True]
    assert unsettled == [] and step_study.HALVED not in totals


@pytest.mark.parametrize("order", [[COARSE, FINE], [FINE, COARSE]])
def test_cheaper_settings_that_miss_are_not_chosen(order):
    pairs, results = study({COARSE: 30.0, FINE: 40.0}, misses=[COARSE])
    lines, chosen, totals, unsettled = step_study.table(pairs, order, results, step_study.HALVED)
    print("\n".join(lines))
    assert chosen == FINE and totals[COARSE][1] is False
    assert any("nsd_pct moved 0.0100 points" in line for line in lines)

    # no settings within
    pairs, results = study({COARSE: 30.0, FINE: 40.0}, misses=[COARSE, FINE])
    assert step_study.table(pairs, order, results)[1] is None


def test_reference_moved_by_halving_is_unsettled():
    pairs, results = study({COARSE: 30.0, FINE: 40.0}, misses=[], halved_moves=["sg13g2_xor2_1"])
    lines, chosen, totals, unsettled = step_study.table(pairs, [COARSE, FINE], results, step_study.HALVED)
    print("\n".join(lines))
    print(unsettled)
    assert unsettled == [("sg13g2_xor2_1", "typ_1p20V_25C", ["ncd_pct moved 0.0100 points"])]
    assert sum("(reference halved)" in line for line in lines) == 2
    assert chosen == COARSE and step_study.HALVED not in totals


# cells and corners

def test_targets():
    pairs = step_study.targets(["uf_dp2lp_or2_1:typ_1p20V_25C,fast_1p32V_m40C", "sg13g2_xor2_1"])
    print(pairs)
    assert pairs == [("uf_dp2lp_or2_1", "typ_1p20V_25C"), ("uf_dp2lp_or2_1", "fast_1p32V_m40C"),
                     ("sg13g2_xor2_1", "typ_1p20V_25C")]


@pytest.mark.parametrize("words", [["no_such_cell"], ["uf_dp2lp_or2_1:nokit_1p20V_25C"], ["uf_dp2lp_or2_1:"],
                                   ["uf_dp2lp_or2_1:typ_1p20V_25C,,fast_1p32V_m40C"],
                                   ["uf_dp2lp_or2_1", "uf_dp2lp_or2_1:typ_1p20V_25C"], []])
def test_garbled_targets_fail(words):
    with pytest.raises(bench.BenchError) as err:
        step_study.targets(words)
    print(f"{words}: {err.value}")


def test_label_names_what_differs_from_ngspice():
    print(step_study.label(bench.REFERENCE_SETTINGS), "|", step_study.label(COARSE))
    assert step_study.label(bench.REFERENCE_SETTINGS) == "0.625 ps, reltol 1e-06, chgtol 1e-18"
    assert step_study.label(step_study.HALVED) == "0.3125 ps, reltol 1e-06, chgtol 1e-18"
    assert step_study.label(COARSE) == "100 ps, reltol 1e-05, chgtol 1e-18"


def test_candidate_from_the_command_line():
    chosen = step_study.settings("1.25e-12,1e-3,1e-14")
    print(step_study.label(chosen))
    assert chosen == bench.Settings(step_s=1.25e-12)


@pytest.mark.parametrize("text", ["1.25e-12,1e-3", "1.25e-12,1e-3,1e-14,7", "1.25ps,1e-3,1e-14", "0,1e-3,1e-14", ""])
def test_garbled_candidate_fails(text):
    with pytest.raises(bench.BenchError) as err:
        step_study.settings(text)
    print(f"{text!r}: {err.value}")


# command, with the runs stubbed

def fake_run_all(halved_figures):
    """Runs that agree with the reference everywhere but in the halved run's figures."""
    def run_all(pairs, every, root, count=None, workers=None):
        print(f"run_all stub: {pairs}, {len(every)} settings besides the reference")
        assert every[0] == step_study.HALVED and bench.SETTINGS in every
        results = {}
        for pair in pairs:
            results[(*pair, bench.REFERENCE_SETTINGS)] = result(cpu=100.0, settings=bench.REFERENCE_SETTINGS)
            for settings in every:
                figures = halved_figures if settings == step_study.HALVED else {}
                cpu = 10.0 if settings == bench.SETTINGS else 20.0
                results[(*pair, settings)] = result(figures, cpu=cpu, settings=settings)
        return results
    return run_all


@pytest.mark.parametrize("name", list(step_study.WITHIN_POINTS))
@pytest.mark.parametrize("share, code", [(0.95, 0), (1.05, 1)])
def test_command_on_a_reference_moved_by_halving(monkeypatch, capsys, tmp_path, name, share, code):
    moved_by = share * step_study.WITHIN_POINTS[name]
    monkeypatch.setattr(step_study, "run_all", fake_run_all({name: BASE[name] + moved_by}))
    returned = step_study.main(["uf_dp2lp_or2_1", "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out + err)
    print(f"{name} moved {moved_by:.5f} points at half the step: exit {returned}")
    assert returned == code
    if code:
        assert f"not settled: at half its step limit, {name} moved" in out
        assert "leaves the comparison undecided" in err
    else:
        assert "not settled" not in out and err == ""
        assert "are the cheapest that meet every tolerance" in out
