"""No limit in seconds."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# A verdict must not depend on the machine's speed, so runs are bounded by count only.
LIMIT = re.compile(r"\btimeout\s*=|\btimeout\s+(-\S+\s+)*\d|_LIMIT_S\b|signal\.alarm", re.I)


def sources():
    files = [ROOT / "Makefile"] + sorted((ROOT / "uf").rglob("*.py")) + sorted((ROOT / "tests").rglob("*.py"))
    return [path for path in files if path != Path(__file__).resolve()]


def test_no_limit_in_seconds():
    found = []
    for path in sources():
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if LIMIT.search(line):
                found.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    print(f"read {len(sources())} files, {len(found)} limits in seconds")
    assert not found, "\n".join(found)


def test_pattern_catches_each_form():
    lines = ["subprocess.run(command, timeout=60)", "RUN_LIMIT_S = 1800", "signal.alarm(120)",
             "\ttimeout 120 make test"]
    missed = [line for line in lines if not LIMIT.search(line)]
    print(f"{len(lines) - len(missed)} of {len(lines)} forms caught")
    assert not missed, missed
