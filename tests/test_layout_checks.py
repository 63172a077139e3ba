"""Tests of the drawn core's own checks: metal over resistor bodies and mirror moments."""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import checks  # noqa: E402
import corbit_core  # noqa: E402
import wire_resistance  # noqa: E402
from checks import LayoutError  # noqa: E402

BODY = (66, 13)
MET1 = (68, 20)
MET2 = (69, 20)


def cell_with(*shapes):
    cell = gdstk.Cell("cell")
    for (layer, datatype), corner, far in shapes:
        cell.add(gdstk.rectangle(corner, far, layer=layer, datatype=datatype))
    return cell


def two_bodies(*metal):
    return cell_with((BODY, (0, 0), (2, 6)), (BODY, (4, 0), (6, 6)), *metal)


# cover of a body


def test_cover_of_a_half_covered_body():
    bodies, cover = checks.body_cover(two_bodies((MET2, (0, 0), (1, 6)), (MET2, (0.5, 0), (1, 3))))
    assert bodies == [((0, 0), (2, 6)), ((4, 0), (6, 6))]
    # overlapping shapes count once
    assert cover["met2"] == pytest.approx([0.5, 0.0])
    assert cover["met1"] == [0.0, 0.0]


def test_equal_cover_below_met2_passes():
    metal = [(MET1, (0, 0), (2, 1)), (MET1, (4, 5), (6, 6)), (MET1, (3, 0), (3.5, 6))]
    checks.check_body_cover(*checks.body_cover(two_bodies(*metal)))


def test_bodies_of_two_sizes_are_compared_within_each_size():
    cell = two_bodies((MET1, (0, 0), (2, 1)), (MET1, (4, 0), (6, 1)),
                      (BODY, (8, 0), (8.35, 20)), (BODY, (9, 0), (9.35, 20)))
    bodies, cover = checks.body_cover(cell)
    assert cover["met1"] == pytest.approx([1 / 6, 1 / 6, 0, 0])
    checks.check_body_cover(bodies, cover)
    cell.add(gdstk.rectangle((9, 0), (9.35, 1), layer=68, datatype=20))
    with pytest.raises(LayoutError, match="met1 covers 0.0% to 5.0% of the 0.35 by 20"):
        checks.check_body_cover(*checks.body_cover(cell))


@pytest.mark.parametrize("metal, words", [
    ([(MET1, (0, 0), (2, 1))], "met1 covers 0.0% to 16.7% of the 2 by 6"),
    ([(MET2, (0, 3), (6, 3.5))], "met2 crosses 2 of 2 bodies"),
])
def test_unequal_or_crossed_bodies_fail(metal, words):
    with pytest.raises(LayoutError, match=words):
        checks.check_body_cover(*checks.body_cover(two_bodies(*metal)))


def test_a_layout_without_bodies_or_with_a_bent_one_is_refused():
    with pytest.raises(LayoutError, match="no resistor body"):
        checks.body_cover(cell_with((MET1, (0, 0), (1, 1))))
    bent = gdstk.Cell("bent")
    bent.add(gdstk.Polygon([(0, 0), (2, 0), (2, 6), (1, 6), (1, 3), (0, 3)], layer=66, datatype=13))
    with pytest.raises(LayoutError, match="not a rectangle"):
        checks.body_cover(bent)


# mirror moments


def plan_places(rows):
    places = {}
    for row, assignment in enumerate(rows):
        for net, spots in assignment.items():
            places.setdefault(net, []).extend((spot, row) for spot in spots)
    return places


def test_five_rows_give_pm1_a_smaller_second_moment():
    five = [corbit_core.MIRROR_ROWS[index] for index in (0, 1, 2, 3, 4)]
    five[3:] = [{"va": (2, 3, 7), "vb": (1, 5, 6), "vref": (0, 4, 8)},
                {"va": (0, 4, 8), "vb": (2, 3, 7), "vref": (1, 5, 6)}]
    found = checks.moments(plan_places(five))
    assert [round(found[net][2]) for net in ("va", "vb", "vref")] == [106, 88, 106]
    with pytest.raises(LayoutError, match="second moments differ"):
        checks.check_moments(plan_places(five))


def test_six_rows_give_every_device_every_place_twice():
    found = checks.check_moments(plan_places(corbit_core.MIRROR_ROWS))
    for values in found.values():
        assert values == pytest.approx((0, 0, 120, 52.5))


def test_an_off_centre_device_fails_in_either_order():
    spots = {"a": [(0, 0), (1, 0)], "b": [(2, 0), (3, 0)]}
    for order in (("a", "b"), ("b", "a")):
        with pytest.raises(LayoutError, match=f"{order[0]} is off the common centroid"):
            checks.check_moments({name: spots[name] for name in order})


def test_unequal_counts_and_no_places_fail():
    with pytest.raises(LayoutError, match="places"):
        checks.check_moments({"a": [(0, 0)], "b": [(1, 0), (2, 0)]})
    with pytest.raises(LayoutError, match="no places"):
        checks.moments({"a": [], "b": []})


# R1's channels


def test_links_that_cannot_pass_are_refused():
    crossing = [(2, (3, False), (9, False)), (2, (5, True), (7, True)), (2, (4, False), (8, True))]
    with pytest.raises(SystemExit, match="band 2"):
        corbit_core.assign_channels(crossing)
    two = corbit_core.assign_channels(crossing[:2])
    assert sorted(upper for _, upper in two) == [False, True]


def test_the_drawn_core_passes_its_checks(tmp_path, capsys):
    corbit_core.main(["corbit_core.py", str(tmp_path / "core.gds")])
    printed = capsys.readouterr().out
    assert "resistor bodies: 163, alike within each size" in printed
    assert (tmp_path / "core.gds").stat().st_size > 0


# wire resistance of R1's path

WIRES = Path(__file__).parent / "cases" / "extracted" / "wires.spice"


def wire_figures(lines):
    figures = wire_resistance.r1_path(*wire_resistance.read(lines))
    return {name: round(value, 4) for name, value in figures.items()}


def test_each_part_of_the_path_has_its_known_resistance():
    figures = wire_figures(WIRES.read_text().splitlines())
    # vb is read at the gate, whose own 10 ohm carry no current
    assert figures["vb_ohm"] == pytest.approx(3.0)
    assert figures["r1_links_ohm"] == pytest.approx(1.5)
    # the two D1 emitters share the current
    assert figures["vd1_ohm"] == pytest.approx(2.0)
    assert figures["va_ohm"] == pytest.approx(0.5)
    assert figures["r1_path_ohm"] == pytest.approx(6.0)
    assert figures["r2_link_mean_ohm"] == pytest.approx(2.0)


@pytest.mark.parametrize("old, new, words", [
    ("R1 vb.n1 vb.t1 3", "R1 vb.n1 vb.t1 3x", "not a resistance"),
    ("R3 n1.t0 n1.t1 1.5", "R3 n1.t0 vd1.t1 1.5", "between nets"),
    ("R3 n1.t0 n1.t1 1.5", "L3 n1.t0 n1.t1 1.5", "unexpected element"),
    ("X5 n1.t1 vd1.t0 VSS", "X5 n2.t1 vd1.t0 VSS", "net n1 has 0 further"),
    ("R8 va.n1 va.t1 0.5", "R8 va.n1 va.n2 0.5", "not joined"),
])
def test_a_garbled_or_broken_extraction_is_refused(old, new, words):
    text = WIRES.read_text()
    assert old in text
    with pytest.raises(wire_resistance.WireError, match=words):
        wire_figures(text.replace(old, new).splitlines())


def test_a_layout_that_magic_cannot_read_fails(tmp_path):
    with pytest.raises(SystemExit, match="wire_resistance"):
        wire_resistance.main(["wire_resistance.py", str(tmp_path / "absent.gds")])
