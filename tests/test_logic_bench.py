from pathlib import Path

import pytest

from bleu_quartz import logic_bench
from bleu_quartz.logic_bench import LOGIC, RESET, BenchError

CASES = Path(__file__).resolve().parent / "cases"

GOOD_LOGIC = "xo_trim_tb: checks = 128, failures = 0\n"
GOOD_RESET = "xo_trim_reset_tb: outputs = 64, unknown_outputs = 0\n"


def logic_output(failures):
    lines = [f"FAIL from 0 to {index % 8}: sel = 00000000, expected 00000001"
             for index in range(failures)]
    return "\n".join(lines + [f"xo_trim_tb: checks = 128, failures = {failures}"]) + "\n"


def reset_output(unknown):
    lines = [f"UNKNOWN code {index % 8}: sel6 = x" for index in range(unknown)]
    return "\n".join(lines + [f"xo_trim_reset_tb: outputs = 64, unknown_outputs = {unknown}"]) + "\n"


# PARSING
def test_clean_summaries_parse_to_zero():
    assert logic_bench.parse(LOGIC, GOOD_LOGIC) == 0
    assert logic_bench.parse(RESET, GOOD_RESET) == 0


def test_counts_follow_the_detail_lines():
    assert logic_bench.parse(LOGIC, logic_output(3)) == 3
    assert logic_bench.parse(RESET, reset_output(5)) == 5


@pytest.mark.parametrize("text", [
    "",
    "FAIL from 1 to 2: sel = 00000010, expected 00000100\n",
    "xo_trim_tb: checks = 128, failures = none\n",
    "xo_trim_tb: checks = 128 failures = 0\n",
    "xo_trim_tb: checks = 128, failures = 0, extra\n",
    "xo_trim_reset_tb: outputs = 64, unknown_outputs = 0\n",
    GOOD_LOGIC + GOOD_LOGIC,
    GOOD_LOGIC + "trailing line\n",
])
def test_garbled_or_missing_summary_is_refused(text):
    with pytest.raises(BenchError):
        logic_bench.parse(LOGIC, text)


def test_stray_line_is_refused():
    with pytest.raises(BenchError, match="cannot be parsed"):
        logic_bench.parse(LOGIC, "VCD info: dumpfile opened\n" + GOOD_LOGIC)


def test_short_run_is_refused():
    with pytest.raises(BenchError, match="expected 128"):
        logic_bench.parse(LOGIC, "xo_trim_tb: checks = 64, failures = 0\n")


def test_summary_must_agree_with_detail_lines():
    with pytest.raises(BenchError, match="printed 2"):
        logic_bench.parse(LOGIC, logic_output(2).replace("failures = 2", "failures = 3"))
    with pytest.raises(BenchError, match="printed 1"):
        logic_bench.parse(RESET, reset_output(1).replace("unknown_outputs = 1", "unknown_outputs = 0"))


# FIGURES
def test_each_figure_is_printed_under_its_own_name(tmp_path, monkeypatch, capsys):
    outputs = {LOGIC.top: logic_output(2), RESET.top: reset_output(5)}
    monkeypatch.setattr(logic_bench, "run_bench", lambda bench, rtl, folder: outputs[bench.top])
    assert logic_bench.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 2\nunknown_outputs = 5\n"


def test_work_folder_comes_from_signoff_dir(tmp_path, monkeypatch, capsys):
    outputs = {LOGIC.top: GOOD_LOGIC, RESET.top: GOOD_RESET}
    folders = []

    def fake_run(bench, rtl, folder):
        folders.append(folder)
        return outputs[bench.top]

    monkeypatch.setattr(logic_bench, "run_bench", fake_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 0
    assert folders == [tmp_path.resolve()] * 2


def test_no_work_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) != 0
    assert capsys.readouterr().out == ""


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_unparsable_bench_fails_without_figures(tmp_path, monkeypatch, capsys):
    outputs = {LOGIC.top: "xo_trim_tb: checks = 128\n", RESET.top: GOOD_RESET}
    monkeypatch.setattr(logic_bench, "run_bench", lambda bench, rtl, folder: outputs[bench.top])
    assert logic_bench.main([str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


# ICARUS RUNS
def test_project_decoder_passes(tmp_path):
    assert logic_bench.measure(logic_bench.RTL, tmp_path) == (0, 0)


def test_swapped_codes_are_failures(tmp_path):
    failures, unknown_outputs = logic_bench.measure(CASES / "xo_trim_swapped.sv", tmp_path)
    assert failures > 0
    assert unknown_outputs == 0


def test_undriven_select_is_an_unknown_output(tmp_path):
    failures, unknown_outputs = logic_bench.measure(CASES / "xo_trim_unknown.sv", tmp_path)
    assert unknown_outputs > 0
    assert failures > 0


def test_decoder_that_does_not_compile_fails(tmp_path, capsys):
    broken = tmp_path / "xo_trim.sv"
    broken.write_text((CASES / "xo_trim_swapped.sv").read_text().replace("endmodule", ""))
    assert logic_bench.main([str(tmp_path), "--rtl", str(broken)]) != 0
    assert capsys.readouterr().out == ""
