import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def with_bench(monkeypatch, case):
    monkeypatch.setitem(logic_run.SIMULATIONS, "logic_bench", ([CASES / case], "logic.failures"))


def test_figure_is_read(monkeypatch, tmp_path):
    with_bench(monkeypatch, "logic_prints_figure.sv")
    assert logic_run.simulate("logic_bench", tmp_path) == ("logic.failures", 3)


@pytest.mark.parametrize("case", ["logic_no_figure.sv", "logic_garbled.sv", "missing.sv"])
def test_bench_without_figure_fails(monkeypatch, tmp_path, case):
    with_bench(monkeypatch, case)
    with pytest.raises(SystemExit):
        logic_run.simulate("logic_bench", tmp_path)
