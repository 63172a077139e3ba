"""Tests of the drawn core's own checks: metal over resistor bodies, mirror moments and the
implants' enclosure of diffusion and tap."""

import importlib.util
import shutil
import subprocess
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
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
ROOT = Path(__file__).resolve().parent.parent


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


# implant enclosure of diffusion and tap


def tap_in(left, right, below=0.125, above=0.125):
    """A 2 by 0.5 um n-tap whose nsdm reaches the given distances past each edge."""
    return cell_with((TAP, (0, 0), (2, 0.5)), (NSDM, (-left, -below), (2 + right, 0.5 + above)))


def test_an_enclosed_tap_passes_and_counts_its_shapes():
    assert checks.implant_faults(tap_in(0.125, 0.125)) == (1, [])
    assert checks.implant_faults(tap_in(0.25, 0.25, 0.25, 0.25)) == (1, [])
    assert checks.check_implants(tap_in(0.125, 0.125)) == 1


@pytest.mark.parametrize("left, right, box", [
    (0.125, 0.0, (2.0, -0.125, 2.125, 0.625)),
    (0.0, 0.125, (-0.125, -0.125, 0.0, 0.625)),
    # the ring is round at the corners: 0.108 um beyond the edge where 0.0625 um short
    (0.125, 0.0625, (2.0625, -0.108, 2.125, 0.608)),
])
def test_a_short_end_is_found_on_its_own_side(left, right, box):
    count, faults = checks.implant_faults(tap_in(left, right))
    assert count == 1
    assert [(name, tuple(round(value, 2) for value in found)) for name, found in faults] == \
        [("nsdm", tuple(round(value, 2) for value in box))]


def test_half_the_enclosure_fails_and_twice_the_rule_is_asked_for():
    with pytest.raises(LayoutError, match=r"under 0.125 um .* in 1 places: nsdm at \(-0.108, 0.563\) to \(2.108, 0.625\)"):
        checks.check_implants(tap_in(0.125, 0.125, above=0.0625))
    with pytest.raises(LayoutError, match="in 1 places"):
        checks.check_implants(tap_in(0.125, 0.125), enclosure=0.25)


def test_a_butted_junction_needs_no_enclosure_but_bare_implant_does():
    # n-tap butting p-diffusion at x = 2, each implant stopping at the junction
    butted = [(TAP, (0, 0), (2, 0.5)), (NSDM, (-0.125, -0.125), (2, 0.625)),
              (DIFF, (2, 0), (4, 0.5)), (PSDM, (2, -0.125), (4.125, 0.625))]
    assert checks.implant_faults(cell_with(*butted)) == (2, [])
    # the p-diffusion 0.5 um away, its psdm still reaching x = 2: only the tap's end is short
    apart = butted[:2] + [(DIFF, (2.5, 0), (4, 0.5)), (PSDM, (2, -0.125), (4.125, 0.625))]
    count, faults = checks.implant_faults(cell_with(*apart))
    assert count == 2
    assert [(name, found[0], found[2]) for name, found in faults] == [("nsdm", 2.0, 2.125)]
    # and with the psdm flush at x = 2.5 the p-diffusion's end is short too
    flush = butted[:2] + [(DIFF, (2.5, 0), (4, 0.5)), (PSDM, (2.5, -0.125), (4.125, 0.625))]
    count, faults = checks.implant_faults(cell_with(*flush))
    assert [(name, found[0], found[2]) for name, found in faults] == [("nsdm", 2.0, 2.125), ("psdm", 2.375, 2.5)]


def test_diffusion_under_no_implant_and_a_layout_without_diffusion_fail():
    count, faults = checks.implant_faults(cell_with((DIFF, (0, 0), (1, 1))))
    assert (count, faults) == (1, [("no implant", (0.0, 0.0, 1.0, 1.0))])
    with pytest.raises(LayoutError, match="no diffusion or tap"):
        checks.implant_faults(cell_with((NSDM, (0, 0), (1, 1))))


def test_the_fold_tap_flush_at_its_cut_is_caught(tmp_path):
    """The drawn core with the deliberate test bug of tests/cases/layout, applied to a copy."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "cases" / "layout" / "implant_flush_at_cut.patch"
    subprocess.run(["git", "apply", "-p1", str(patch)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("planted_core", tmp_path / "layout" / "corbit_core.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    with pytest.raises(LayoutError) as caught:
        planted.main(["corbit_core.py", str(tmp_path / "core.gds")])
    assert str(caught.value).endswith("in 2 places: nsdm at (67.26, 172.905) to (67.385, 173.655); "
                                      "nsdm at (69.135, 172.905) to (69.26, 173.655)")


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
    assert "diffusion and tap shapes: 196, each inside its implant by 0.125 um" in printed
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
