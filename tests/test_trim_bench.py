import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def bench(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, value in {"HEADER": "header.spice", "NETLIST": "cells.spice", "DIR": str(tmp_path),
                        "CORNER": "tt", "VDD": "1.2", "TEMP": "27"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return module


def macro(currents, leakage=0.05, baseband=5.0):
    """Decks of a macro whose settled current and EN-low leakage are known."""

    def measure(settings, folder, code, temp=None):
        scale = 1.0 if temp is None else 0.85 if temp < 0 else 1.17
        current = currents[code] * scale
        return {"iq_op": current, "iq_ma": current, "high_ma": baseband + current, "low_ma": baseband + leakage}

    return measure


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_figures_are_the_macro_current(bench, monkeypatch, capsys):
    currents = [25.0 + 0.55 * code for code in range(32)]
    monkeypatch.setattr(bench, "measure", macro(currents))
    assert bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["trim_code"] == "16" and figures["rejected"] == "0"
    assert float(figures["iq_trimmed_ma"]) == pytest.approx(currents[16], abs=1e-4)
    assert float(figures["reading_ma"]) == pytest.approx(currents[16] - 0.05, abs=1e-4)
    assert float(figures["iq_untrimmed_ma"]) == pytest.approx(currents[16], abs=1e-4)
    assert float(figures["iq_drift_pct"]) == pytest.approx(17.0, abs=1e-3)


def test_untrimmed_figure_is_mid_scale(bench, monkeypatch, capsys):
    currents = [22.0 + 0.55 * code for code in range(32)]
    monkeypatch.setattr(bench, "measure", macro(currents))
    assert bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["trim_code"] != "16"
    assert float(figures["iq_untrimmed_ma"]) == pytest.approx(currents[16], abs=1e-4)
    assert float(figures["iq_trimmed_ma"]) == pytest.approx(currents[int(figures["trim_code"])], abs=1e-4)


def test_rejected_part_fails_without_trimmed_figures(bench, monkeypatch, capsys):
    monkeypatch.setattr(bench, "measure", macro([37.0 + 0.55 * code for code in range(32)]))
    assert bench.main() == 1
    output = capsys.readouterr()
    figures = printed(output.out)
    assert figures["rejected"] == "1" and figures["trim_code"] == "0"
    assert "iq_trimmed_ma" not in figures and "iq_drift_pct" not in figures
    assert "above range" in output.err
