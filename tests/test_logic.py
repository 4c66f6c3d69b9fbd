"""Known answers for the logic bench's readers of Icarus and Verilator output."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada import logic  # noqa: E402
from cicada.logic import BENCH_FIGURES, LogicError, count_lint_warnings, read_figures  # noqa: E402

BENCH_OUTPUT = """\
FAIL at 144.00 ns: after HOP rising, expected 10000 (BAND=11 RST_N=1 HOP=1, outputs 10001)
checks = 219
failures = 3
hop_logic_tb.sv:268: $finish called at 2194000 (1ps)
"""

LINT_OUTPUT = """\
%Warning-UNUSEDSIGNAL: rtl/hop_logic.sv:6:30: Bits of signal are not used: 'BAND'[1]
                                           : ... note: In instance 'hop_logic'
    6 |     input  logic [1:0] BAND,
      |                              ^
                       ... For warning description see https://verilator.org/warn/UNUSEDSIGNAL?v=5.046
%Warning-WIDTHEXPAND: rtl/hop_logic.sv:21:24: Operator EQ expects 2 bits
- V e r i l a t i o n   R e p o r t: Verilator 5.046 2026-02-28 rev conda-forge build 0
"""


def test_figures_read_from_bench_output():
    assert read_figures(BENCH_OUTPUT, BENCH_FIGURES) == {"checks": 219, "failures": 3}


def test_missing_line_is_an_error():
    text = BENCH_OUTPUT.replace("failures = 3\n", "")
    with pytest.raises(LogicError, match="no line for failures"):
        read_figures(text, BENCH_FIGURES)


def test_empty_output_is_an_error():
    with pytest.raises(LogicError):
        read_figures("", BENCH_FIGURES)


@pytest.mark.parametrize("garbled", ["failures = ", "failures = x", "failures = -1", "failures: 0",
                                     "failures = 0.5", "failures = 0 of 219"])
def test_garbled_line_is_an_error_not_a_zero(garbled):
    text = BENCH_OUTPUT.replace("failures = 3", garbled)
    with pytest.raises(LogicError, match="unreadable"):
        read_figures(text, BENCH_FIGURES)


def test_repeated_line_is_an_error():
    with pytest.raises(LogicError, match="twice"):
        read_figures(BENCH_OUTPUT + "failures = 0\n", BENCH_FIGURES)


def test_longer_names_are_not_taken_for_the_figure():
    text = BENCH_OUTPUT.replace("failures = 3", "failures_total = 0\nfailures = 3")
    assert read_figures(text, BENCH_FIGURES)["failures"] == 3


def test_lint_warnings_counted_once_each():
    assert count_lint_warnings(LINT_OUTPUT) == 2
    assert count_lint_warnings("- V e r i l a t i o n   R e p o r t: Verilator 5.046\n") == 0


def test_lint_error_is_not_a_count():
    with pytest.raises(LogicError, match="syntax error"):
        count_lint_warnings("%Error: rtl/hop_logic.sv:20:5: syntax error, unexpected always_comb\n")


def test_missing_tool_is_an_error(tmp_path):
    with pytest.raises(LogicError, match="not installed"):
        logic.run_tool(["no-such-verilator", "--lint-only"], tmp_path, "lint.log")


def test_bench_that_checked_nothing_is_an_error(tmp_path, monkeypatch):
    answers = {logic.BENCH: {"checks": 0, "failures": 0},
               logic.RESET_BENCH: {"reset_samples": 504, "reset_unknowns": 0}}
    monkeypatch.setattr(logic, "simulate", lambda bench, *rest, **options: dict(answers[bench]))
    with pytest.raises(LogicError, match="without checking"):
        logic.run_benches(logic.RTL, tmp_path)
