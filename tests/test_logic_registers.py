"""Register map of pll_logic: reset values, write and read back, read-only addresses."""

import pytest

from logic_sim import compile_bench, run_bench

RESET = {0: 0x0001, 4: 0, 5: 23602, 6: 198, 7: 0, 8: 0, 9: 42778, 10: 46048, 11: 0x2816,
         12: 64, 14: 0, 15: 32 << 8}
PATTERN = 0xA5C0
READ_ONLY = (7, 8, 14)
TABLES = ("reset", "written", "cleared", "searched")


@pytest.fixture(scope="module")
def dumps(tmp_path_factory):
    lines = run_bench(compile_bench(tmp_path_factory.mktemp("registers"), "logic_register_tb"))
    tables = {}
    for line in lines:
        parts = line.split()
        if len(parts) == 3 and parts[0] in TABLES:
            assert parts[1].isdigit() and parts[2].isdigit(), f"garbled line {line!r}"
            tables.setdefault(parts[0], {})[int(parts[1])] = int(parts[2])
        elif len(parts) == 6 and parts[1] == "pins":
            tables.setdefault(parts[0] + "_pins", [int(part) for part in parts[2:]])
    for name in TABLES:
        assert len(tables.get(name, {})) == 16, f"{name} dump is incomplete"
    return tables


def test_reset_values(dumps):
    reset = dumps["reset"]
    print(f"reset values {reset}")
    for address, value in RESET.items():
        assert reset[address] == value, address
    assert dumps["reset_pins"][0] == 0 and dumps["reset_pins"][1:3] == [0, 32]


def test_written_values_read_back(dumps):
    written = dumps["written"]
    assert written[0] == 0x0002 and (written[1] >> 4) & 15 == 11
    assert written[2] == (PATTERN + 2) & 31
    for address in (4, 5, 6, 9, 10, 11):
        assert written[address] == PATTERN + address, address
    # The monitor's write sets its start bit, so a search is running with the first trial tap
    assert written[12] == 0x8000 | ((PATTERN + 12) & 255)
    assert dumps["written_pins"][1:3] == [1, 32]
    assert written[15] & 0x3F3F == 32 << 8


def test_read_only_addresses_ignore_writes(dumps):
    for address in READ_ONLY:
        assert dumps["written"][address] == RESET[address], address
    assert dumps["written"][13] > dumps["reset"][13]


def test_manual_fine_write_loads_the_filter(dumps):
    written_fine = (PATTERN + 3) & 2047
    print(f"fine after the write {dumps['written'][3]}, later {dumps['cleared'][3]}")
    assert written_fine - 40 < dumps["written"][3] < written_fine
    assert dumps["cleared"][3] < dumps["written"][3]


def test_cleared_control_bits(dumps):
    assert dumps["cleared"][0] == 0x0002


def test_monitor_search_ends_with_its_code(dumps):
    searched = dumps["searched"]
    print(f"monitor 0x{searched[12]:04x}, code word 0x{searched[15]:04x}, pins {dumps['searched_pins']}")
    # The comparator is held at 1, so every trial bit is kept
    assert searched[12] == 0x4000 | ((PATTERN + 12) & 255)
    assert searched[15] == 0x8000 | 63 << 8 | 63
    assert dumps["searched_pins"][1:3] == [0, 63]
