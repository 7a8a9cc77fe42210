import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "drc_markers.py"

RULES = """ <categories>
  <category><name>Ant.b_Metal4</name><description>cumulative Metal4 ratio</description></category>
  <category><name>Ant.e_Metal4</name><description>with diode</description></category>
 </categories>
"""

MARKER = """  <item>
   <category>'Ant.b_Metal4'</category>
   <cell>bias_buffer</cell>
   <values><value>polygon: (0,0;0,1;1,1;1,0)</value></values>
  </item>
"""


def report(folder, categories=RULES, items=""):
    path = folder / "cell_antenna.lyrdb"
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>cell</top-cell>\n'
                    f"{categories} <cells>\n </cells>\n <items>\n{items} </items>\n</report-database>\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_clean_report_passes(tmp_path):
    result = run(report(tmp_path))
    assert result.returncode == 0
    assert "0 DRC markers" in result.stdout


def test_markers_fail_and_are_counted(tmp_path):
    result = run(report(tmp_path, items=MARKER * 3))
    assert result.returncode == 1
    assert "Ant.b_Metal4: 3" in result.stdout


@pytest.mark.parametrize("text", [None, "", "<report-database><items>", "not xml at all"])
def test_missing_or_unreadable_report_fails(tmp_path, text):
    path = tmp_path / "cell_antenna.lyrdb"
    if text is not None:
        path.write_text(text)
    result = run(path)
    assert result.returncode == 1
    assert "no DRC report read" in result.stderr


def test_report_without_rules_fails(tmp_path):
    result = run(report(tmp_path, categories=" <categories>\n </categories>\n"))
    assert result.returncode == 1
    assert "lists no DRC rule" in result.stderr
