"""Reset test of pll_logic: every output bit and register read defined."""

import re

from logic_sim import compile_bench, run_bench


def test_no_unknown_outputs(tmp_path):
    lines = run_bench(compile_bench(tmp_path, "pll_logic_reset_tb"))
    for line in lines:
        print(line)
    results = [re.fullmatch(r"unknown_outputs = (\d+)", line) for line in lines]
    values = [int(match.group(1)) for match in results if match]
    assert len(values) == 1, "the reset test printed no single unknown_outputs line"
    assert values[0] == 0
    assert len([line for line in lines if "unknown output bits" in line]) == 2
