"""Study table formats."""
import pytest

from uf import study

KEYS = [key for _, column, _ in study.COLUMNS for key in (column if isinstance(column, tuple) else (column,))]


@pytest.mark.parametrize("value", [1e-6, -1e-6, 0.5846, 239.2935, 197.44])
def test_every_column_keeps_four_digits(value):
    found = {key: value for key in KEYS}
    for heading, key, fmt in study.COLUMNS:
        text = study.entry(found, key, fmt)
        print(f"{heading}: {value!r} reads {text}")
        for part in text.split(" to "):
            assert float(part) == pytest.approx(value, rel=5.01e-4), heading


def test_missing_figure_reads_not_available():
    found = {key: 1.0 for key in KEYS if key != "vmax_inner_v"}
    assert study.entry(found, ("vmin_inner_v", "vmax_inner_v"), "{:.4g} to {:.4g}") == "n/a"
    assert study.entry(found, "ned_pct", "{:.4g}") == "1"
