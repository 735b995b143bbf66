import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rules  # noqa: E402


def draw(path, shapes):
    """shapes: (layer pair, x1, y1, x2, y2) in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for pair, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2), (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


M1, M3, TM2 = rules.METALS["Metal1"], rules.METALS["Metal3"], rules.METALS["TopMetal2"]


def violated(results):
    return {rule for rule, result in results.items() if result["count"]}


def test_clean(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5)] + tie(12, 0)
    shapes += [(M1, 0, 10, 1, 20), (M1, 1.3, 10, 1.5, 20)]
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == set()


def test_tie_too_far(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5)] + tie(30, 0)
    results = rules.check(draw(tmp_path / "a.gds", shapes))
    assert violated(results) == {"LU.b"}
    assert results["LU.b"]["worst"] > 0


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5)] + tie(8, 0)[:2]
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == {"LU.b"}


def test_n_plus_in_well_needs_no_tie(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5), (rules.NWELL, -1, -1, 6, 6)] + tie(40, 0)
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == set()


def test_tie_at_19_9_and_20_2_um(tmp_path):
    # the far corner of the N+ square sets the distance
    near = [(rules.ACTIV, 0, 0, 1, 1)] + tie(19.9, 0)
    far = [(rules.ACTIV, 0, 0, 1, 1)] + tie(20.2, 0)
    assert violated(rules.check(draw(tmp_path / "near.gds", near))) == set()
    assert violated(rules.check(draw(tmp_path / "far.gds", far))) == {"LU.b"}


@pytest.mark.parametrize("gap, expected", [(0.20, {"M1.wide"}), (0.22, set())])
def test_metal1_wide(tmp_path, gap, expected):
    shapes = [(M1, 0, 0, 0.5, 2), (M1, 0.5 + gap, 0, 0.7 + gap, 2)]
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == expected


def test_metal1_narrow_pair_is_no_case(tmp_path):
    shapes = [(M1, 0, 0, 0.25, 2), (M1, 0.45, 0, 0.7, 2)]
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == set()


def test_metal1_short_run_is_no_case(tmp_path):
    shapes = [(M1, 0, 0, 0.5, 5), (M1, 0.7, 0, 0.9, 0.8)]
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == set()


def test_metal3_wide(tmp_path):
    shapes = [(M3, 0, 0, 0.5, 2), (M3, 0.73, 0, 0.93, 2)]
    results = rules.check(draw(tmp_path / "a.gds", shapes))
    assert violated(results) == {"Mx.wide"}
    assert results["Mx.wide"]["worst"] == pytest.approx(0.23)


def test_huge_metal(tmp_path):
    shapes = [(M1, 0, 0, 12, 12), (M1, 12.5, 0, 12.8, 12)]
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == {"M1.huge"}


def test_top_metal2(tmp_path):
    shapes = [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 60)]
    assert violated(rules.check(draw(tmp_path / "a.gds", shapes))) == {"TM2.wide"}
    shapes = [(TM2, 0, 0, 6, 60), (TM2, 11, 0, 13, 60)]
    assert violated(rules.check(draw(tmp_path / "b.gds", shapes))) == set()


def test_worst_in_both_orders(tmp_path):
    first = [(M1, 0, 0, 0.5, 2), (M1, 0.68, 0, 0.9, 2)]
    second = [(M1, 0, 10, 0.5, 12), (M1, 0.7, 10, 0.9, 12)]
    for name, shapes in (("a.gds", first + second), ("b.gds", second + first)):
        results = rules.check(draw(tmp_path / name, shapes))
        assert results["M1.wide"]["count"] == 2
        assert results["M1.wide"]["worst"] == pytest.approx(0.18)


def test_missing_layout():
    with pytest.raises(rules.RuleError):
        rules.check("no/such.gds")


def test_garbled_layout(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(rules.RuleError):
        rules.check(str(tmp_path / "bad.gds"))


def test_command_exit_codes(tmp_path):
    clean = draw(tmp_path / "clean.gds", [(rules.ACTIV, 0, 0, 5, 5)] + tie(12, 0))
    far = draw(tmp_path / "far.gds", [(rules.ACTIV, 0, 0, 5, 5)] + tie(30, 0))
    command = [sys.executable, str(ROOT / "scripts" / "rules.py")]
    assert subprocess.run(command + [clean], capture_output=True).returncode == 0
    run = subprocess.run(command + [far], capture_output=True, text=True)
    assert run.returncode == 1 and "LU.b: violated" in run.stdout
    assert subprocess.run(command + [str(tmp_path / "none.gds")], capture_output=True).returncode == 2
