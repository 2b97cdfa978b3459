import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, parse_figures, run_bench  # noqa: E402

LOG = """\
VCD info: nothing dumped
FAIL at 1200 ns: trial code 40 for bit 3, expected 44 (hidden code 44)
failures = 2
checks = 129
reset_unknowns = 3
column_logic_tb.sv:206: $finish called at 31155001000 (1ps)
"""


def test_known_answer():
    assert parse_figures(LOG) == {"failures": 2, "checks": 129, "reset_unknowns": 3}


def test_figures_in_any_order():
    lines = LOG.splitlines()
    swapped = "\n".join([lines[4], lines[2], lines[3]])
    assert parse_figures(swapped) == {"failures": 2, "checks": 129, "reset_unknowns": 3}


@pytest.mark.parametrize(
    "bad_line",
    ["failures = two", "failures = -1", "failures = 0.5", "failures = 0 (of 129)", "failures=0", "failures = "],
)
def test_garbled_figure_fails(bad_line):
    with pytest.raises(BenchError, match="garbled"):
        parse_figures(LOG.replace("failures = 2", bad_line))


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_figures(LOG + "checks = 64\n")


@pytest.mark.parametrize("name", ["failures", "checks", "reset_unknowns"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " ="))
    with pytest.raises(BenchError, match="missing"):
        parse_figures(text)


def test_empty_log_fails():
    with pytest.raises(BenchError, match="missing"):
        parse_figures("")


def write_bench(folder, body):
    source = folder / "bench.sv"
    source.write_text(f"module bench;\n  initial begin\n{body}\n  end\nendmodule\n")
    return [source]


def test_bench_run_known_answer(tmp_path):
    sources = write_bench(
        tmp_path,
        '    $display("failures = 0");\n    $display("checks = 64");\n    $display("reset_unknowns = 1");',
    )
    figures, _ = run_bench(sources, "bench", tmp_path)
    assert figures == {"failures": 0, "checks": 64, "reset_unknowns": 1}


def test_compile_error_fails(tmp_path):
    sources = write_bench(tmp_path, '    $display("failures = 0")\n    oops')
    with pytest.raises(BenchError, match="iverilog"):
        run_bench(sources, "bench", tmp_path)


def test_simulation_crash_fails(tmp_path):
    sources = write_bench(
        tmp_path,
        '    $display("failures = 0");\n    $display("checks = 64");\n    $display("reset_unknowns = 0");\n'
        '    $fatal(1, "crash");',
    )
    with pytest.raises(BenchError, match="vvp") as failure:
        run_bench(sources, "bench", tmp_path)
    assert "failures = 0" not in str(failure.value)


def test_script_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module column_logic_tb; initial $display(\"failures = 0\") endmodule\n")
    monkeypatch.setattr(logic_bench, "SOURCES", [str(broken)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() != 0
    printed = capsys.readouterr()
    assert " = " not in printed.out
    assert "failures = 0" not in printed.err
