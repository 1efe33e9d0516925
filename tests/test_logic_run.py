"""Tests of the logic bench's reading of its closing lines."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic_run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)

CASE = "tests/cases/example_normal.txt"


def test_closing_line_read():
    text = f"logic_tb: {CASE}: 45 records\nlogic_tb: {CASE} checks=90 failures=2\n"
    assert logic_run.closing_line(text, CASE) == (90, 2)


def test_missing_closing_line():
    text = f"logic_tb: {CASE}: 45 records\nlogic_tb: mismatch at 5 ns: gap_mv expected 1 got 2\n"
    assert logic_run.closing_line(text, CASE) is None
    assert logic_run.unknown_outputs("logic_reset_tb: reset released\n") is None


def test_closing_line_of_another_case():
    assert logic_run.closing_line("logic_tb: other.txt checks=9 failures=0\n", CASE) is None


def test_run_without_closing_line_fails(tmp_path, monkeypatch, capsys):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "cut.txt").write_text("p 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic_run, "ROOT", tmp_path)
    monkeypatch.setattr(logic_run, "CASES", cases)
    monkeypatch.setattr(logic_run, "sources", lambda: [])
    monkeypatch.setattr(logic_run, "compile_bench", lambda *arguments: None)
    monkeypatch.setattr(logic_run, "simulate",
                        lambda image, arguments, log: "logic_reset_tb: unknown_outputs=0\n")
    assert logic_run.main() == 1
    assert "failures = 1" in capsys.readouterr().out
