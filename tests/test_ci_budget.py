"""CI budget line."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "budget"
SCRIPT = ROOT / ".ci" / "budget.awk"


def budget(case, cpus):
    args = ["awk", "-f", str(SCRIPT), str(CASES / case)]
    if cpus is not None:
        args[1:1] = ["-v", f"cpus={cpus}"]
    result = subprocess.run(args, capture_output=True, text=True)
    print(f"budget {case} on {cpus} CPUs: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def total(result):
    last = result.stdout.strip().splitlines()[-1]
    return float(last.split("cores ")[1].split(" min")[0])


def test_two_cpus_take_the_wall_time():
    # the measured CI of the balance bench: 10.3 minutes of wall time on two cores
    result = budget("ci_measured.txt", 2)
    assert result.returncode == 0
    assert total(result) == pytest.approx(10.30, abs=0.005)


def test_one_cpu_takes_the_wall_time():
    assert total(budget("ci_measured.txt", 1)) == pytest.approx(10.30, abs=0.005)


def test_eight_cpus_against_a_hand_calculation():
    # test stage, W 4.2 and C 6.3 on 8 CPUs: P = 2.1 * 8 / 7 = 2.4, S = 3.9, two cores 3.9 + 1.2 = 5.1
    # install: P = 0.2 * 8 / 7, two cores 1.2 - 0.1143 = 1.0857; signoff: P = 5.6, 4.4 + 2.8 = 7.2
    result = budget("ci_measured.txt", 8)
    assert "test     on 2 cores   5.10 min" in result.stdout
    assert total(result) == pytest.approx(1.0857 + 5.1 + 7.2, abs=0.01)


def test_never_less_than_the_wall_time():
    assert total(budget("cpu_below_wall.txt", 8)) == pytest.approx(2.0)


def test_sixty_minutes_is_within():
    result = budget("at_limit.txt", 2)
    assert result.returncode == 0 and "(within)" in result.stdout


def test_just_past_sixty_minutes_fails():
    result = budget("past_limit.txt", 2)
    assert result.returncode == 1 and "(OVER)" in result.stdout


@pytest.mark.parametrize("case", ["bad_short_line.txt", "bad_not_number.txt", "bad_empty.txt"])
def test_garbled_or_empty_stage_list_fails(case):
    assert budget(case, 2).returncode == 2


def test_missing_cpu_count_fails():
    assert budget("ci_measured.txt", None).returncode == 2
