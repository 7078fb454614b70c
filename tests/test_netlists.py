import re
from collections import defaultdict

from conftest import HERE

ROOT = HERE.parent
SOURCES = ["spice/*.spice", "benches/*.sp", "benches/*.spi", "benches/model/*.sp", "tests/cases/*.sp"]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def definitions():
    found = defaultdict(list)
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            for name in SUBCKT.findall(path.read_text()):
                found[name.lower()].append(str(path.relative_to(ROOT)))
    return found


def test_sources_are_read():
    assert "sram_core" in definitions()


def test_each_subcircuit_defined_once():
    repeated = {name: paths for name, paths in definitions().items() if len(paths) > 1}
    assert not repeated


def test_no_kit_cell_redefined():
    assert not [name for name in definitions() if name.startswith(("sg13g2_", "sg13_"))]
