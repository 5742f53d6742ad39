import math

import numpy as np
import pytest

from rigor_vref import nodesets
from rigor_vref.nodesets import feature_expressions, features, fit, macro_names, nodeset_lines
from rigor_vref.spice import SpiceError


def deck_terms(shift, temp, supply, code):
    """The nodeset file's terms, evaluated as ngspice would from its parameters."""
    names = {"ns_t": (temp - 42.5) / 82.5, "ns_u": (supply - 4.1) / 1.4, "ns_p": shift}
    for bit in range(6):
        names[f"ns_b{bit}"] = math.floor(code / 2 ** bit) - 2 * math.floor(code / 2 ** (bit + 1))
    return [eval(expression, {}, names) for expression in feature_expressions()]


@pytest.mark.parametrize("point", [(0.0, 27.0, 5.0, 32), (1.0, -40.0, 2.7, 63), (-1.0, 125.0, 5.5, 21),
                                   (1.0, 5.0, 3.3, 0)])
def test_deck_terms_are_the_fitted_terms(point):
    assert deck_terms(*point) == pytest.approx(features(*point), abs=1e-12)


def test_bits_follow_the_code():
    # bit 0 is the least significant, bit 5 the most
    terms = features(0.0, 42.5, 4.1, 0b100001)
    bits = terms[30:36]
    assert bits == [1.0, 0.0, 0.0, 0.0, 0.0, 1.0]


def walk(shift, corner, node_law):
    points = []
    for temp in (-40.0, 0.0, 27.0, 60.0, 125.0):
        for supply in (2.7, 3.5, 4.5, 5.5):
            for code in (0, 1, 2, 4, 8, 16, 32, 63):
                points.append([temp, supply, code, {"xdut.xmacro.na": node_law(shift, temp, supply, code),
                                                    "vref": 1.2}])
    return {"corner": corner, "shift": shift, "points": points}


def test_fit_recovers_a_node_that_follows_its_terms():
    def law(shift, temp, supply, code):
        return 0.73 - 1.9e-3 * (temp - 27) + 0.01 * shift + 0.002 * (supply - 5) + 1.2e-3 * (code & 1) + 0.04 * (code >> 5)

    walks = [walk(0.0, "tt", law), walk(1.0, "ss_cold", law), walk(-1.0, "ff_hot", law)]
    nodes, coefficients, worst, asked = fit(walks)
    assert asked is None
    assert nodes == ["vref", "xdut.xmacro.na"]
    assert worst.max() < 1e-9
    column = coefficients[:, 1]
    for point in [(1.0, -12.0, 3.1, 33), (-1.0, 90.0, 5.2, 6)]:
        assert np.dot(features(*point), column) == pytest.approx(law(*point), abs=1e-3)
    # a constant node keeps one term
    line = nodeset_lines(nodes, coefficients, lambda node: [node])[0]
    assert line == ".nodeset v(vref)={1.2}"


def test_loop_bench_names_follow_the_broken_loops():
    assert macro_names("xdut.vtop") == ["core_x", "core_y"]
    assert macro_names("xdut.vpre") == ["vpre"]
    assert macro_names("xdut.ga") == ["pre_x", "pre_y"]
    assert macro_names("xdut.xmacro.xota.tail") == ["xdut.xota.tail"]
    assert macro_names("vref") == ["vref"]


def test_fit_without_walks_fails_clearly(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(nodesets, "WALK_FOLDER", tmp_path)
    assert nodesets.main(["fit", "--out", str(tmp_path)]) == 2
    assert "no usable walk" in capsys.readouterr().err
    (tmp_path / "tt.json").write_text("{garbled")
    assert nodesets.main(["fit", "--out", str(tmp_path)]) == 2
    assert not (tmp_path / "nodeset.spice").exists()


def test_walk_outside_signoff_fails_clearly(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert nodesets.main(["walk"]) == 2
    assert "run this through signoff" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    assert nodesets.main(["walk"]) == 2
    assert "no shift" in capsys.readouterr().err


def test_inner_nets_of_the_drawn_cells_get_no_nodeset():
    assert not nodesets.macro_node("xdut.xmacro.xcore.net_93_13_56_95")
    assert not nodesets.macro_node("xdut.xmacro.xtrim.x1")
    assert nodesets.macro_node("xdut.xmacro.na")
    assert nodesets.macro_node("xdut.xmacro.xprereg.x")
    assert nodesets.macro_node("vref")
    assert not nodesets.macro_node("vsrc")


def test_dropout_points_get_terms_of_their_own():
    def vpre(shift, temp, supply, code):
        return min(2.2 + 0.0069 * code + 0.0005 * temp, supply - 0.009)

    def gate(shift, temp, supply, code):
        return 0.12 if supply - vpre(shift, temp, supply, code) < 0.02 else 1.8 + 0.1 * (supply - 2.7)

    walks = []
    for shift, corner in ((0.0, "tt"), (1.0, "ss_cold"), (-1.0, "ff_hot")):
        base = walk(shift, corner, lambda *point: 0.73)
        for temp, supply, code, voltages in base["points"]:
            voltages["xdut.vpre"] = vpre(shift, temp, supply, code)
            voltages["xdut.ga"] = gate(shift, temp, supply, code)
        walks.append(base)
    nodes, coefficients, worst, asked = fit(walks, dropout=True)
    assert asked is not None
    # the regulating points keep their smooth surface, and the one dropout point of each walk is met
    column = coefficients[:, nodes.index("xdut.ga")]
    for shift in (0.0, 1.0, -1.0):
        terms = features(shift, 125.0, 2.7, 63)
        headroom = 2.7 - float(np.dot(terms, asked))
        share = float(nodesets.dropout_share(headroom))
        value = np.dot(terms + [share, shift * share, shift * shift * share], column)
        assert value == pytest.approx(0.12, abs=1e-6)
    assert nodesets.dropout_share(0.05) == 0.0
    assert nodesets.dropout_share(0.0) == 1.0
