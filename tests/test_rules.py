import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import rules  # noqa: E402


def fill(layout, cell, shapes, texts):
    for pair, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))
    for pair, string, x, y in texts:
        cell.shapes(layout.layer(*pair)).insert(db.DText(string, x, y))


def draw(path, shapes, texts=(), child=None):
    """shapes: (layer pair, x1, y1, x2, y2) in um; texts: (layer pair, string, x, y);
    child: (shapes, texts) of a cell placed once at the origin"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    fill(layout, cell, shapes, texts)
    if child:
        block = layout.create_cell("block")
        fill(layout, block, *child)
        cell.insert(db.DCellInstArray(block.cell_index(), db.DTrans()))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2), (rules.CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


M1, M3, TM2 = rules.METALS["Metal1"], rules.METALS["Metal3"], rules.METALS["TopMetal2"]
M2 = rules.METALS["Metal2"]
LAYERS = dict(rules.STACK)

# the rules these tests were written for; the VSS.metal tests come after them
EARLIER = [rule for rule in rules.RULES if rule != "VSS.metal"]


def check(path):
    return rules.check(path, only=EARLIER)


def label(pair, x, y):
    return [((pair[0], 25), "VSS", x, y)]


def violated(results):
    return {rule for rule, result in results.items() if result["count"]}


def test_clean(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5)] + tie(12, 0)
    shapes += [(M1, 0, 10, 1, 20), (M1, 1.3, 10, 1.5, 20)]
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == set()


def test_tie_too_far(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5)] + tie(30, 0)
    results = check(draw(tmp_path / "a.gds", shapes))
    assert violated(results) == {"LU.b"}
    assert results["LU.b"]["worst"] > 0


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5)] + tie(8, 0)[:2]
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == {"LU.b"}


def test_n_plus_in_well_needs_no_tie(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 5, 5), (rules.NWELL, -1, -1, 6, 6)] + tie(40, 0)
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == set()


def test_tie_at_19_9_and_20_2_um(tmp_path):
    # the far corner of the N+ square sets the distance
    near = [(rules.ACTIV, 0, 0, 1, 1)] + tie(19.9, 0)
    far = [(rules.ACTIV, 0, 0, 1, 1)] + tie(20.2, 0)
    assert violated(check(draw(tmp_path / "near.gds", near))) == set()
    assert violated(check(draw(tmp_path / "far.gds", far))) == {"LU.b"}


@pytest.mark.parametrize("gap, expected", [(0.20, {"M1.wide"}), (0.22, set())])
def test_metal1_wide(tmp_path, gap, expected):
    shapes = [(M1, 0, 0, 0.5, 2), (M1, 0.5 + gap, 0, 0.7 + gap, 2)]
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == expected


def test_metal1_narrow_pair_is_no_case(tmp_path):
    shapes = [(M1, 0, 0, 0.25, 2), (M1, 0.45, 0, 0.7, 2)]
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == set()


def test_metal1_short_run_is_no_case(tmp_path):
    shapes = [(M1, 0, 0, 0.5, 5), (M1, 0.7, 0, 0.9, 0.8)]
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == set()


def test_metal3_wide(tmp_path):
    shapes = [(M3, 0, 0, 0.5, 2), (M3, 0.73, 0, 0.93, 2)]
    results = check(draw(tmp_path / "a.gds", shapes))
    assert violated(results) == {"Mx.wide"}
    assert results["Mx.wide"]["worst"] == pytest.approx(0.23)


def test_huge_metal(tmp_path):
    shapes = [(M1, 0, 0, 12, 12), (M1, 12.5, 0, 12.8, 12)]
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == {"M1.huge"}


def test_top_metal2(tmp_path):
    shapes = [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 60)]
    assert violated(check(draw(tmp_path / "a.gds", shapes))) == {"TM2.wide"}
    shapes = [(TM2, 0, 0, 6, 60), (TM2, 11, 0, 13, 60)]
    assert violated(check(draw(tmp_path / "b.gds", shapes))) == set()


def test_worst_in_both_orders(tmp_path):
    first = [(M1, 0, 0, 0.5, 2), (M1, 0.68, 0, 0.9, 2)]
    second = [(M1, 0, 10, 0.5, 12), (M1, 0.7, 10, 0.9, 12)]
    for name, shapes in (("a.gds", first + second), ("b.gds", second + first)):
        results = check(draw(tmp_path / name, shapes))
        assert results["M1.wide"]["count"] == 2
        assert results["M1.wide"]["worst"] == pytest.approx(0.18)


def test_missing_layout():
    with pytest.raises(rules.RuleError):
        rules.check("no/such.gds")


def test_garbled_layout(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(rules.RuleError):
        rules.check(str(tmp_path / "bad.gds"))


def strapped_tie(x, y):
    """a tie under a Metal1 square that carries the VSS label"""
    return tie(x, y) + [(M1, x, y, x + 1, y + 1)], label(M1, x + 0.5, y + 0.5)


def test_command_exit_codes(tmp_path):
    shapes, texts = strapped_tie(12, 0)
    clean = draw(tmp_path / "clean.gds", [(rules.ACTIV, 0, 0, 5, 5)] + shapes, texts)
    shapes, texts = strapped_tie(30, 0)
    far = draw(tmp_path / "far.gds", [(rules.ACTIV, 0, 0, 5, 5)] + shapes, texts)
    command = [sys.executable, str(ROOT / "scripts" / "rules.py")]
    assert subprocess.run(command + [clean], capture_output=True).returncode == 0
    run = subprocess.run(command + [far], capture_output=True, text=True)
    assert run.returncode == 1 and "LU.b: violated" in run.stdout and "VSS.metal: clean" in run.stdout
    assert subprocess.run(command + [str(tmp_path / "none.gds")], capture_output=True).returncode == 2


# VSS.metal: two tie strips at y = 0 and 10, their Metal1 straps reaching a Metal2 strip at x = 5..6


def strip(y, via=True):
    shapes = [(rules.ACTIV, 0, y, 4, y + 1), (rules.PSD, -0.2, y - 0.2, 4.2, y + 1.2), (M1, 0, y, 6, y + 1)]
    shapes += [(rules.CONT, x + 0.4, y + 0.42, x + 0.56, y + 0.58) for x in (0, 1, 2)]
    if via:
        shapes.append((LAYERS["Via1"], 5.4, y + 0.4, 5.59, y + 0.59))
    return shapes


GROUND_STRIP = [(M2, 5, -1, 6, 12)]
GROUND_LABEL = label(M2, 5.5, 11)


def ground(results):
    return results["VSS.metal"]


def test_ground_clean(tmp_path):
    path = draw(tmp_path / "a.gds", strip(0) + strip(10) + GROUND_STRIP, GROUND_LABEL)
    assert violated(rules.check(path)) == set()


def test_ground_strap_cut(tmp_path):
    path = draw(tmp_path / "a.gds", strip(0) + strip(10, via=False) + GROUND_STRIP, GROUND_LABEL)
    results = rules.check(path)
    assert violated(results) == {"VSS.metal"}
    assert ground(results)["count"] == 1
    assert ground(results)["worst"] == 3
    assert ground(results)["where"] == "first at (0.480, 10.500) um"


def test_ground_joined_by_substrate_only(tmp_path):
    # one p+ strip, a contact at either end; only the left one has metal to VSS
    shapes = [(rules.ACTIV, 0, 0, 20, 1), (rules.PSD, -0.2, -0.2, 20.2, 1.2)]
    shapes += [(rules.CONT, 0.4, 0.42, 0.56, 0.58), (rules.CONT, 19.4, 0.42, 19.56, 0.58)]
    shapes += [(M1, 0, 0, 6, 1), (LAYERS["Via1"], 5.4, 0.4, 5.59, 0.59), (M1, 19, 0, 20, 1)]
    results = rules.check(draw(tmp_path / "a.gds", shapes + GROUND_STRIP, GROUND_LABEL), only=["VSS.metal"])
    assert (ground(results)["count"], ground(results)["worst"]) == (1, 1)
    assert ground(results)["where"] == "first at (19.480, 0.500) um"


def test_ground_ignores_what_is_no_tie(tmp_path):
    # unstrapped contacts on N+, on p+ in a well, and p+ without a contact
    shapes = strip(0) + GROUND_STRIP
    shapes += [(rules.ACTIV, 10, 0, 11, 1), (rules.CONT, 10.4, 0.4, 10.56, 0.56)]
    shapes += tie(20, 0) + [(rules.NWELL, 19, -1, 22, 2)]
    shapes += tie(30, 0)[:2]
    results = rules.check(draw(tmp_path / "a.gds", shapes, GROUND_LABEL), only=["VSS.metal"])
    assert ground(results)["count"] == 0


def test_ground_without_label(tmp_path):
    path = draw(tmp_path / "a.gds", strip(0) + strip(10) + GROUND_STRIP)
    with pytest.raises(rules.RuleError, match="no VSS label"):
        rules.check(path)


@pytest.mark.parametrize("texts", [label(M2, 8, 11), label(M1, 5.5, 5), [(M2, "VSS", 5.5, 11)]])
def test_ground_label_on_no_metal(tmp_path, texts):
    # beside the strip, on the Metal1 label layer over Metal2 only, on the drawing layer
    path = draw(tmp_path / "a.gds", strip(0) + strip(10) + GROUND_STRIP, texts)
    with pytest.raises(rules.RuleError, match="VSS label"):
        rules.check(path)


def test_ground_label_in_child_only(tmp_path):
    block = (strip(0) + strip(10) + GROUND_STRIP, GROUND_LABEL)
    with pytest.raises(rules.RuleError, match="no VSS label"):
        rules.check(draw(tmp_path / "a.gds", [], child=block))
    # the child's shapes count once the top cell has a label of its own
    path = draw(tmp_path / "b.gds", [], GROUND_LABEL, child=(block[0], []))
    assert violated(rules.check(path)) == set()


def stack(leave_out=None):
    """a tie, then every metal and via of the stack above it up to TopMetal2"""
    shapes = tie(0, 0)
    for name, pair in rules.STACK[1:]:
        if name != leave_out:
            shapes.append((pair, -0.5, -0.5, 1.5, 1.5) if name in rules.METALS else (pair, 0.4, 0.4, 0.6, 0.6))
    return shapes


def test_ground_through_via_stack(tmp_path):
    path = draw(tmp_path / "a.gds", stack(), label(TM2, 0.5, 0.5))
    assert violated(rules.check(path)) == set()


@pytest.mark.parametrize("leave_out", [name for name, _ in rules.STACK[1:-1]])
def test_ground_via_stack_broken(tmp_path, leave_out):
    path = draw(tmp_path / "a.gds", stack(leave_out), label(TM2, 0.5, 0.5))
    assert ground(rules.check(path, only=["VSS.metal"]))["count"] == 1


def test_ground_command(tmp_path):
    command = [sys.executable, str(ROOT / "scripts" / "rules.py")]
    cut = draw(tmp_path / "cut.gds", strip(0) + strip(10, via=False) + GROUND_STRIP, GROUND_LABEL)
    run = subprocess.run(command + [cut], capture_output=True, text=True)
    assert run.returncode == 1
    line = "VSS.metal: violated, 1 places, worst 3 contacts off VSS on one tie, first at (0.480, 10.500) um"
    assert line in run.stdout
    bare = draw(tmp_path / "bare.gds", strip(0) + GROUND_STRIP)
    run = subprocess.run(command + [f"{bare}:top"], capture_output=True, text=True)
    assert run.returncode == 2 and "no VSS label" in run.stderr and "VSS.metal: clean" not in run.stdout


def test_unknown_rule(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(draw(tmp_path / "a.gds", strip(0)), only=["VSS.wide"])
