"""Review table tests"""
import re
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "design_review.rst"
PENDING = ROOT / "signoff" / "pending"
FINDINGS = ([f"DR-{k}" for k in range(1, 12)] + [f"R2-{k}" for k in range(1, 4)]
            + [f"L-{k}" for k in range(1, 6)] + [f"R3-{k}" for k in range(1, 7)] + [f"N-{k}" for k in range(1, 5)]
            + [f"P-{k}" for k in range(1, 9)] + [f"C-{k}" for k in range(1, 7)] + ["H-1", "H-2", "H-3"])
SEVERITIES = ("serious", "moderate", "minor")
PENDING_KEY = re.compile(r"\b((?:todo|bandgap|ldo|kit|tool):[A-Za-z0-9_-]+(?::[A-Za-z0-9_-]+)*)")


def table_rows(path):
    """The review table's body rows as lists of cell texts; any docutils warning is an error."""
    if not path.is_file():
        raise AssertionError(f"{path}: review table not found")
    try:
        tree = publish_doctree(path.read_text(), settings_overrides={"halt_level": 2, "report_level": 5})
    except SystemMessage as err:
        raise AssertionError(f"{path}: not valid reStructuredText: {err}") from None
    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        raise AssertionError(f"{path}: expected one table, found {len(tables)}")
    body = next(tables[0].findall(nodes.tbody))
    return [[entry.astext() for entry in row.findall(nodes.entry)] for row in body.findall(nodes.row)]


def pending_keys(path):
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


@pytest.fixture(scope="module")
def rows():
    print(f"reading {TABLE}")
    return table_rows(TABLE)


def test_every_finding_has_one_row(rows):
    assert [row[0] for row in rows] == FINDINGS


def test_every_row_has_a_severity(rows):
    for row in rows:
        assert len(row) == 5, row[0]
        assert row[2].split()[0] in SEVERITIES, f"{row[0]}: severity {row[2]!r}"


def test_every_row_names_its_cover(rows):
    for row in rows:
        finding, case, _, fix, cover = row
        assert case.strip() and fix.strip(), finding
        assert cover.startswith("Done") or PENDING_KEY.search(cover) or "tests/" in cover, f"{finding}: {cover!r}"


def test_named_pending_rows_exist():
    keys = pending_keys(PENDING)
    named = set(PENDING_KEY.findall(TABLE.read_text()))
    assert named, f"{TABLE}: no pending row named"
    missing = sorted(named - keys)
    assert not missing, f"{TABLE} names rows that {PENDING} does not hold: {missing}"


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "bad.rst"
    bad.write_text((ROOT / "tests" / "cases" / "review" / "garbled_table.rst").read_text())
    with pytest.raises(AssertionError, match="not valid reStructuredText"):
        table_rows(bad)


def test_missing_table_fails(tmp_path):
    with pytest.raises(AssertionError, match="absent.rst: review table not found"):
        table_rows(tmp_path / "absent.rst")
