# Listed misses as strict expected failures

from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
PENDING = ROOT / "signoff" / "pending"
PREFIX = "miss:tests:"


def parse_pending(text: str) -> list[tuple[str, str]]:
    """Rows of a pending list as (key, reason); a row with no key raises ValueError."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *rest = line.split(None, 1)
        if line[0].isspace() or ":" not in key or key.startswith(":"):
            raise ValueError(f"line {number} has no NAME:CHECK key: {line!r}")
        rows.append((key, rest[0].strip() if rest else ""))
    return rows


def listed_misses(rows: list[tuple[str, str]]) -> dict[str, str]:
    """Node id and reason of every miss:tests: row that names one test."""
    misses = {}
    for key, reason in rows:
        if not key.startswith(PREFIX):
            continue
        node = key[len(PREFIX):]

        # A wildcard row permits misses but names none
        if "*" in node:
            continue
        if not node:
            raise ValueError(f"{key}: no test node id after {PREFIX}")
        if not reason:
            raise ValueError(f"{key}: a listed miss needs its reason")
        if node in misses:
            raise ValueError(f"{key}: listed twice")
        misses[node] = reason
    return misses


def read_misses() -> dict[str, str]:
    if not PENDING.is_file():
        raise pytest.UsageError(f"{PENDING} is missing, so the listed misses can't be read")
    try:
        return listed_misses(parse_pending(PENDING.read_text()))
    except ValueError as error:
        raise pytest.UsageError(f"{PENDING}: {error}")


def whole_suite(config: pytest.Config) -> bool:
    """True when the run collects every test, so that each listed miss must be found."""
    if config.getoption("lf", False):
        return False
    base = Path(config.invocation_params.dir)
    return all((base / arg).resolve() in (TESTS, ROOT) for arg in config.args)


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    misses = read_misses()

    # Mark the listed misses
    found = set()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=misses[item.nodeid]))
            found.add(item.nodeid)

    # Fail on a listed miss that no test has
    unknown = sorted(set(misses) - found)
    if unknown and whole_suite(config):
        raise pytest.UsageError(
            f"{PENDING} lists misses that no collected test has: {', '.join(unknown)}")
