"""Supply energy against ngspice's own integral."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

from uf import metrics

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "metrics_ngspice" / "pulse.cir"
VDD = 1.2
# 1.2 V times 200 uA times 350 ps, the pulse's area with its 50 ps edges
E_HAND_J = 84e-15


def simulate(folder):
    shutil.copy(DECK, folder / DECK.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (folder / "charge.txt").read_text()
    charge = float(re.search(r"charge_c\s*=\s*(\S+)", text).group(1))
    return folder / "supply.txt", charge


def test_cycle_energy_matches_meas_integ(tmp_path):
    supply, charge = simulate(tmp_path)
    time, current = metrics.read_supply(supply)
    first = metrics.windows(time, 2.3e-9, source=str(supply))[0]
    energy = metrics.charge_energy(time, current, VDD, first)
    print(f"E of {first.label}: uf.metrics {energy * 1e15:.4f} fJ, "
          f"ngspice integ {-VDD * charge * 1e15:.4f} fJ, closed form {E_HAND_J * 1e15:.4f} fJ")
    assert charge < 0
    assert abs(energy - (-VDD * charge)) < 1e-3 * E_HAND_J
    assert abs(energy - E_HAND_J) < 1e-3 * E_HAND_J


def test_command_line_on_ngspice_output(tmp_path):
    supply, _ = simulate(tmp_path)
    result = subprocess.run([sys.executable, "-m", "uf.metrics", str(supply), "--vdd", str(VDD)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    mean = float(re.search(r"^e_mean_fj = (\S+)$", result.stdout, re.M).group(1))
    assert abs(mean - E_HAND_J * 1e15) < 0.1
