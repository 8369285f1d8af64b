# Design list, sign-off list and listed misses

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import conftest
from desta.cli import make

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "spec" / "prims.toml"
SIGNOFF = ROOT / "signoff" / "prims.toml"

SAMPLE = """\
def test_ok():
    pass


def test_bad():
    assert False
"""


def design_prims() -> list:
    entries = tomllib.loads(DESIGN.read_text())["prim"]
    prims = []
    for entry in entries:
        values = dict(entry)
        prims.append(make(values.pop("kind"), values))
    return prims


def signoff_cells() -> list[str]:
    return [cell["name"] for cell in tomllib.loads(SIGNOFF.read_text())["cell"]]


# Design and sign-off lists

def test_every_design_prim_builds(tmp_path):
    prims = design_prims()
    assert prims, f"{DESIGN} lists no [[prim]]"
    for prim in prims:
        print(f"building {prim.name}")
        paths = prim.write_all(tmp_path)
        assert all(path.is_file() for path in paths)


def test_design_and_signoff_list_the_same_cells():
    names = [prim.name for prim in design_prims()]
    cells = signoff_cells()
    assert len(set(names)) == len(names), f"{DESIGN} lists a cell twice"
    assert len(set(cells)) == len(cells), f"{SIGNOFF} lists a cell twice"
    assert sorted(set(names) - set(cells)) == [], f"built but not signed off ({SIGNOFF})"
    assert sorted(set(cells) - set(names)) == [], f"signed off but not built ({DESIGN})"


def test_signoff_includes_limits():
    data = tomllib.loads(SIGNOFF.read_text())
    assert data["include"] == "signoff/prims.limits.toml"


# Pending list parsing

def test_parse_rows_with_and_without_reasons():
    text = (
        "# Open items\n"
        "prims:*                          primitive library not built\n"
        "\n"
        "miss:tests:tests/test_units.py::test_x   fails on purpose\n"
        "unbuilt:prims:Mirror\n"
        "   # indented comment\n"
        "unmet:study:*\treason after a tab\n"
    )
    assert conftest.parse_pending(text) == [
        ("prims:*", "primitive library not built"),
        ("miss:tests:tests/test_units.py::test_x", "fails on purpose"),
        ("unbuilt:prims:Mirror", ""),
        ("unmet:study:*", "reason after a tab"),
    ]


@pytest.mark.parametrize("line", [
    "primitive library not built",
    ":prims reason",
    "   prims:* indented row",
    "prims reason without a colon key",
])
def test_parse_garbled_row(line):
    with pytest.raises(ValueError, match="line 2"):
        conftest.parse_pending(f"prims:* fine\n{line}\n")


def test_listed_misses():
    rows = [
        ("prims:*", "not built"),
        ("miss:tests:*", "an own test case that fails"),
        ("miss:tests:tests/test_a.py::test_b", "known miss"),
        ("miss:other:tests/test_a.py::test_c", "another list"),
    ]
    assert conftest.listed_misses(rows) == {"tests/test_a.py::test_b": "known miss"}


@pytest.mark.parametrize("rows, message", [
    pytest.param([("miss:tests:tests/test_a.py::test_b", "")], "reason", id="no-reason"),
    pytest.param([("miss:tests:", "why")], "no test node id", id="no-node"),
    pytest.param([("miss:tests:tests/test_a.py::test_b", "one"),
                  ("miss:tests:tests/test_a.py::test_b", "two")], "twice", id="twice"),
])
def test_listed_misses_garbled(rows, message):
    with pytest.raises(ValueError, match=message):
        conftest.listed_misses(rows)


def test_own_pending_parses():
    conftest.listed_misses(conftest.parse_pending(conftest.PENDING.read_text()))


# Listed misses in a pytest run

def run_sample(tmp_path, pending: str | None, *args: str) -> subprocess.CompletedProcess:
    """Run pytest on a small project that holds a copy of the conftest."""
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    (tmp_path / "tests").mkdir()
    shutil.copy(conftest.__file__, tmp_path / "tests" / "conftest.py")
    (tmp_path / "tests" / "test_sample.py").write_text(SAMPLE)
    if pending is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "pending").write_text(pending)
    print(f"pytest {' '.join(args)} with pending {pending!r}")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *args],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result


BAD = "miss:tests:tests/test_sample.py::test_bad  fails on purpose\n"


def test_listed_miss_is_xfail(tmp_path):
    result = run_sample(tmp_path, BAD, "tests")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 passed, 1 xfailed" in result.stdout


def test_listed_miss_that_passes_fails(tmp_path):
    result = run_sample(tmp_path, BAD + "miss:tests:tests/test_sample.py::test_ok  listed by mistake\n", "tests")
    assert result.returncode == 1
    assert "XPASS(strict)" in result.stdout
    assert "listed by mistake" in result.stdout


def test_wildcard_row_marks_nothing(tmp_path):
    result = run_sample(tmp_path, "miss:tests:*  any own miss\n", "tests")
    assert result.returncode == 1
    assert "1 failed, 1 passed" in result.stdout


@pytest.mark.parametrize("args", [[], ["tests"]], ids=["no-args", "tests"])
def test_unknown_miss_fails_whole_run(tmp_path, args):
    result = run_sample(tmp_path, BAD + "miss:tests:tests/test_sample.py::test_gone  removed test\n", *args)
    assert result.returncode not in (0, 1), result.stdout
    assert "tests/test_sample.py::test_gone" in result.stdout + result.stderr


def test_unknown_miss_allowed_in_narrow_run(tmp_path):
    pending = BAD + "miss:tests:tests/test_sample.py::test_gone  removed test\n"
    result = run_sample(tmp_path, pending, "tests/test_sample.py::test_ok")
    assert result.returncode == 0, result.stdout + result.stderr


def test_missing_pending_fails(tmp_path):
    result = run_sample(tmp_path, None, "tests")
    assert result.returncode not in (0, 1), result.stdout
    assert "pending is missing" in result.stdout + result.stderr


def test_garbled_pending_fails(tmp_path):
    result = run_sample(tmp_path, BAD + "a row with no key\n", "tests")
    assert result.returncode not in (0, 1), result.stdout
    assert "line 2" in result.stdout + result.stderr
