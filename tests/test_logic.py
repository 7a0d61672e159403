import os
import subprocess

import pytest

from benches.logic.search_inputs import TableError, parse_table, read_table, sv_include
from conftest import CASES, ROOT

TABLE = CASES / "logic" / "search_table.txt"


def edited(old, new, count=1):
    text = TABLE.read_text()
    assert old in text
    return text.replace(old, new, count)


def test_known_table():
    corners = read_table(TABLE)
    assert [corners[name]["best_code"] for name in ("typ", "slow", "fast")] == [40, 30, 50]
    assert corners["slow"]["offset_sigma_mv"] == 1.6
    assert corners["fast"]["noise_sigma_mv"] == 0.25
    assert corners["typ"]["gains"][10] == (2.5, 2.52)
    assert "gain[1][63][1] = 5.67;" in sv_include(corners)


def test_comments_and_blank_lines_are_skipped():
    corners = parse_table(edited("gain typ 0 2.0000 2.0200", "\n# note\ngain typ 0 2.0000 2.0200  # first code"))
    assert corners["typ"]["gains"][0] == (2.0, 2.02)


def test_missing_table():
    with pytest.raises(TableError, match="cannot read"):
        read_table(CASES / "logic" / "no_such_table.txt")


@pytest.mark.parametrize("old, new, message", [
    ("gain slow 63 5.6500 5.6700\n", "", "63 gain lines"),
    ("gain typ 7 2.3500 2.3700", "gain typ 7 2.3500 2.37O0", "not a number"),
    ("gain typ 7 2.3500 2.3700", "gain typ 8 2.3500 2.3700", "out of order"),
    ("gain fast 3 1.6500 1.6700", "gain typ 3 1.6500 1.6700", "outside its corner"),
    ("corner fast best_code 50", "corner typ best_code 50", "given twice"),
    ("corner slow best_code 30", "corner slow best_code 36", "best code 36"),
    ("noise_sigma_mv 0.3\n", "noise_sigma_mv -0.3\n", "negative"),
    ("gain typ 0", "gian typ 0", "unknown record"),
])
def test_garbled_tables_fail(old, new, message):
    with pytest.raises(TableError, match=message):
        parse_table(edited(old, new))


def test_missing_corner():
    text = TABLE.read_text()
    with pytest.raises(TableError, match="no corner fast"):
        parse_table(text[:text.index("corner fast")])


@pytest.mark.parametrize("table", ["no_such_table.txt", "garbled.txt"])
def test_bench_stops_on_a_bad_table(tmp_path, table):
    (tmp_path / "garbled.txt").write_text(edited("gain typ 7", "gain typ seven"))
    run = subprocess.run(["sh", "benches/logic/run_logic.sh", str(tmp_path / table)], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "failures =" not in run.stdout
