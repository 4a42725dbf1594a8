"""Wiring-fault mutants and the command line."""

import json

from enqlatch.alg1 import judge, parse_matrix, single_rewirings
from enqlatch.alg1.__main__ import main


def test_every_single_rewiring_is_caught(ldavpm):
    verdicts = [judge(m, 4) for m in single_rewirings(ldavpm)]
    assert len(verdicts) == 22 * 2 * 21
    missed = [v.describe() for v in verdicts if not v.caught]
    assert missed == []


def test_cli_verify_json(cases, tmp_path, capsys):
    out = tmp_path / "r.json"
    assert main(["verify", str(cases / "ldavpm.matrix"), "--max-flips", "5",
                 "--json", str(out)]) == 1
    data = json.loads(out.read_text())
    assert [s["kept"] for s in data["summary"]][:4] == [0, 0, 0, 0]
    assert data["summary"][4]["kept"] == len(data["kept"]) > 0
    assert {"flipped", "closure", "loop"} <= set(data["kept"][0])
    assert main(["verify", str(cases / "ldavpm_extracted.spice")]) == 0
    assert "recovers from every set tried" in capsys.readouterr().out


def test_cli_check_and_matrix(cases, ldavpm, capsys):
    assert main(["check", str(cases / "ldavpm.matrix"), "N1", "N13", "N14", "N15"]) == 0
    assert "closure: N1, N13, N14, N15, N2, N3, N4" in capsys.readouterr().out
    assert main(["matrix", str(cases / "ldavpm.cdl")]) == 0
    printed = parse_matrix(capsys.readouterr().out)
    assert len(printed.nodes) == 22


def test_cli_errors(cases, capsys):
    assert main(["verify", str(cases / "bad_three_inputs.matrix")]) == 2
    assert "exactly two" in capsys.readouterr().err
    assert main(["verify", str(cases / "empty.cdl")]) == 2
    assert "empty netlist" in capsys.readouterr().err
    assert main(["check", str(cases / "ldavpm.matrix"), "N99"]) == 2
    assert "unknown node name" in capsys.readouterr().err
    assert main(["verify", str(cases / "isolated.matrix")]) == 1
    assert "not a good latch" in capsys.readouterr().out
