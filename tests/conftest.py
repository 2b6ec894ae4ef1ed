import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# repo root on the path, so plain pytest finds cemgen too
sys.path.insert(0, str(ROOT))


def misses() -> dict[str, str]:
    """miss:AREA:CASE rows of signoff/pending: own cases that fail and stay in. The product's reader, so that
    a garbled row fails here as it fails cemgen.char.second."""
    from cemgen.char.second import pending_misses
    return pending_misses(ROOT / "signoff" / "pending")


def pytest_collection_modifyitems(config, items):
    # a listed miss runs and must still fail (strict), so a mended case drops its row
    rows = misses()
    for item in items:
        area = Path(str(item.fspath)).stem.removeprefix("test_")
        key = f"miss:{area}:{item.name}"
        if key in rows:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {rows[key]}", strict=True))


def pytest_terminal_summary(terminalreporter):
    rows = misses()
    if rows:
        terminalreporter.write_line(f"listed misses in signoff/pending: {len(rows)}")
        for key, why in rows.items():
            terminalreporter.write_line(f"  {key}  {why}")
