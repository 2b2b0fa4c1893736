# ------------------------------------------------------------------------------
# test_lut.py : gm/ID tables, lookup, cache and the opamp's op report
# ------------------------------------------------------------------------------

import copy
import math
import re

import numpy as np
import pytest

from vireo_sizer import cli, design, lut, root, sizing
from vireo_sizer.outputs import Outputs

TINY = lut.Grid(lengths=(0.5, 1.0), vgs=lut.Axis(0.6, 0.9, 0.03), vds=lut.Axis(0.6, 0.75, 0.03),
                vsb=lut.Axis(0.0, 0.3, 0.1), checked=(0.7,))
INSIDE = {"L": 0.5, "VGS": 0.75, "VDS": 0.68, "VSB": 0.05}
EDGES = {"L": (0.5, 1.0), "VGS": (0.6, 0.9), "VDS": (0.6, 0.75), "VSB": (0.0, 0.3)}
CROSSINGS = "tests/cases/lut/crossings.toml"
NEW_CONDITION = "tests/cases/lut/crossings_new_condition.toml"
CI_CONDITIONS = ["tt_27", "ss_125", "ff_m40", "ss_m40", "tt_m40", "ff_125"]
UT_27 = lut.BOLTZMANN * 300.15 / lut.CHARGE


def quiet(text):
    pass


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    """The tt table on a small grid, swept once by ngspice."""
    folder = tmp_path_factory.mktemp("lut")
    with Outputs(folder) as outputs:
        table, = lut.build(lut.select(["tt"]), TINY, outputs, echo=quiet)
    return table


def look(table, flavour="nfet_01v8", name="GM_ID", width=5.0, **bias):
    point = INSIDE | bias
    return table.look_up(flavour, name, point["L"], W=width, VGS=point["VGS"], VDS=point["VDS"], VSB=point["VSB"])


def synthetic(grid, n_factor, corner=None):
    """Weak-inversion devices with ID = I0 exp(VGS / n UT) (1 - exp(-VDS / UT)) / L at 27 C."""
    lengths, vgs, vds, vsb = np.meshgrid(np.asarray(grid.lengths, float), grid.vgs.values, grid.vds.values,
                                         grid.vsb.values, indexing="ij")
    arrays = {}
    for flavour in lut.FLAVOURS:
        slope = 1.0 / (n_factor[flavour] * UT_27)
        current = 1e-12 * np.exp(slope * (vgs - 0.2 * vsb)) * (1 - np.exp(-vds / UT_27)) / lengths
        arrays[flavour] = {}
        for width in lut.WIDTHS[flavour]:
            arrays[flavour][width] = {name: np.ones(grid.shape) for name in lut.QUANTITIES}
            arrays[flavour][width]["id"] = current
            arrays[flavour][width]["gm"] = slope * current
    condition = lut.condition_of(corner or lut.select(["tt"])[0])
    return lut.Table(condition=condition, grid=grid, arrays=arrays, meta={})


# ------------------------------------------------------------------------------
# Grid edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis", sorted(set(EDGES) - {"L"}))
def test_grid_edges_just_inside_are_looked_up(tiny, axis):
    low, high = EDGES[axis]
    for value in (low + 1e-3, high - 1e-3, low, high):
        assert math.isfinite(look(tiny, **{axis: value}))


def test_lengths_just_inside_the_grid_are_refused(tiny):
    low, high = EDGES["L"]
    for value in (low, high):
        assert math.isfinite(look(tiny, L=value))
    for value in (low * 1.001, high * 0.999):
        with pytest.raises(lut.LutError, match=rf"^L = {value:g} um is neither a grid length .* nor a checked one"):
            look(tiny, L=value)


@pytest.mark.parametrize("axis", sorted(EDGES))
def test_grid_edges_just_past_fail_naming_the_axis(tiny, axis):
    low, high = EDGES[axis]
    past = (low * 0.999, high * 1.001) if axis == "L" else (low - 1e-3, high + 1e-3)
    for value in past:
        with pytest.raises(lut.LutError, match=rf"^{axis} = .* is outside the table's"):
            look(tiny, **{axis: value})


def test_a_bad_grid_is_refused():
    with pytest.raises(lut.LutError, match="whole number"):
        lut.Grid(lengths=(0.5, 1.0), vgs=lut.Axis(0.0, 1.0, 0.3), vds=TINY.vds, vsb=TINY.vsb).check()
    with pytest.raises(lut.LutError, match="rising"):
        lut.Grid(lengths=(1.0, 0.5), vgs=TINY.vgs, vds=TINY.vds, vsb=TINY.vsb).check()


def test_a_checked_length_must_lie_between_grid_lengths():
    for checked in ((0.4,), (1.2,), (1.0,)):
        with pytest.raises(lut.LutError, match="must lie between grid lengths"):
            lut.Grid(lengths=(0.5, 1.0), vgs=TINY.vgs, vds=TINY.vds, vsb=TINY.vsb, checked=checked).check()


def test_the_reduced_grid_is_the_full_grid_at_every_second_vds():
    full, reduced = lut.GRIDS["full"].check(), lut.GRIDS["reduced"].check()
    assert (reduced.lengths, reduced.vgs, reduced.vsb, reduced.checked, reduced.noise_stride) == \
        (full.lengths, full.vgs, full.vsb, full.checked, full.noise_stride)
    assert full.lengths == (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0)
    assert np.allclose(reduced.vds.values, full.vds.values[::2])
    assert reduced.points < full.points


def test_noise_is_run_at_every_third_vds_and_vsb_and_each_axis_end():
    reduced = lut.REDUCED
    assert np.allclose(reduced.vds.values[reduced.noise_vds], np.arange(0.0, 1.99, 0.18))
    assert np.allclose(reduced.vsb.values[reduced.noise_vsb], [0.0, 0.3, 0.6])
    assert list(TINY.noise_vds) == [0, 3, 5] and list(TINY.noise_vsb) == [0, 3]
    text = lut.deck(lut.condition_of(lut.select(["tt"])[0]), TINY)
    assert "foreach vds 0.6 0.69 0.75" in text and "foreach vsb 0 0.3" in text


def test_each_grid_has_its_own_table():
    condition = lut.Condition("tt", 27.0)
    assert lut.key(condition, lut.FULL, "0" * 64) != lut.key(condition, lut.REDUCED, "0" * 64)


# ------------------------------------------------------------------------------
# Finger geometry
# ------------------------------------------------------------------------------

INSTANCE = re.compile(r"^(x\S+) (\S+) (\S+) 0 (\S+) sky130_fd_pr__(\w+) (.*)$", re.M)


@pytest.mark.parametrize("maker", [lut.deck, lut.check_deck])
def test_every_table_device_is_drawn_as_one_finger(maker):
    text = maker(lut.Condition("tt", 27.0), TINY)
    found = INSTANCE.findall(text)
    tabled = [item for item in lut.devices(TINY) if item.on_grid or maker is lut.check_deck]
    assert sorted(match[0] for match in found) == sorted(item.name for item in tabled)
    shapes = set()
    for name, drain, gate, bulk, flavour, rest in found:
        values = {part.split("=")[0]: float(part.split("=")[1]) for part in rest.split()}
        width, length = values["w"], values["l"]
        assert set(values) == {"w", "l", "ad", "as", "pd", "ps", "nrd", "nrs"}
        assert values["ad"] == values["as"] == pytest.approx(0.145 * width)
        assert values["pd"] == values["ps"] == pytest.approx(width + 0.29)
        assert values["nrd"] == values["nrs"] == pytest.approx(0.14 / width)
        shapes.add((flavour, width, length))
    lengths = TINY.lengths + (TINY.checked if maker is lut.check_deck else ())
    assert shapes == {(flavour, width, length) for flavour in lut.FLAVOURS for width in lut.WIDTHS[flavour]
                      for length in lengths}


def test_the_geometry_is_in_the_table_key(monkeypatch):
    condition = lut.Condition("tt", 27.0)
    first = lut.key(condition, TINY, "0" * 64)
    monkeypatch.setattr(lut, "SD_UM", 0.3)
    assert lut.key(condition, TINY, "0" * 64) != first


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_between_two_points_the_lookup_agrees_with_a_direct_operating_point(tiny):
    rows = tiny.meta["check"]
    fingers = sum(len(widths) for widths in lut.WIDTHS.values())
    assert len(rows) == len(lut.CHECK_FRACTIONS) * len(TINY.lengths) * fingers * len(lut.CHECKED)
    for row in rows:
        grid_vgs = TINY.vgs.values
        assert np.abs(grid_vgs - row["vgs"]).min() == pytest.approx(TINY.vgs.step / 2)
        assert row["error"] <= lut.TOLERANCE, row


def test_every_length_and_width_is_checked_at_two_or_more_points_off_the_grid(tiny):
    def off(axis, value):
        return np.abs(axis.values - value).min() > 1e-6

    rows = tiny.check()
    for flavour in lut.FLAVOURS:
        for width in lut.WIDTHS[flavour]:
            for length in TINY.lengths + TINY.checked:
                points = {(row["vgs"], row["vds"], row["vsb"]) for row in rows
                          if (row["flavour"], row["w"], row["l"]) == (flavour, width, length)}
                inside = [point for point in points
                          if all(off(axis, value) for axis, value in zip((TINY.vgs, TINY.vds, TINY.vsb), point))]
                assert len(inside) >= 2, (flavour, width, length)


def test_on_a_grid_point_the_lookup_is_the_stored_value(tiny):
    stored = tiny.arrays["pfet_01v8"][5.0]["id"][1, 4, 2, 1]
    value = tiny.look_up("pfet_01v8", "ID_W", 1.0, W=5, VGS=0.72, VDS=0.66, VSB=0.1)
    assert value == pytest.approx(stored, rel=1e-12, abs=0)


def test_each_width_has_its_own_values(tiny):
    wide, narrow = (tiny.look_up("nfet_01v8", "ID_W", 1.0, W=width, VGS=0.72, VDS=0.66) for width in (10, 2))
    assert wide != pytest.approx(narrow, rel=1e-3, abs=0)


def test_a_width_outside_the_table_is_refused(tiny):
    with pytest.raises(lut.LutError, match=r"W = 7 um is not a width of the nfet_01v8 table .* W = 2, 5, 10 um"):
        look(tiny, width=7.0)
    with pytest.raises(lut.LutError, match=r"W = 10 um is not a width of the pfet_01v8 table .* W = 2, 5 um"):
        look(tiny, flavour="pfet_01v8", width=10.0)
    with pytest.raises(TypeError):
        tiny.look_up("nfet_01v8", "ID_W", 1.0, VGS=0.72, VDS=0.66)


def test_an_exponential_is_interpolated_exactly_between_vgs_points():
    table = synthetic(TINY, {"nfet_01v8": 1.4, "pfet_01v8": 1.5})
    for vgs in (0.615, 0.7, 0.885):
        exact = 1e-12 * math.exp((vgs - 0.01) / (1.4 * UT_27)) * (1 - math.exp(-0.66 / UT_27)) / 0.5
        assert table.look_up("nfet_01v8", "ID_W", 0.5, W=5, VGS=vgs, VDS=0.66, VSB=0.05) == \
            pytest.approx(exact, rel=1e-9, abs=0)


def test_gm_id_input_finds_its_vgs(tiny):
    vgs = tiny.vgs_at("nfet_01v8", 5.0, 15.0, 1.0, 0.7, 0.0)
    assert tiny.look_up("nfet_01v8", "GM_ID", 1.0, W=5, VGS=vgs, VDS=0.7) == pytest.approx(15.0, rel=1e-3)
    by_ratio = tiny.look_up("nfet_01v8", "ID_W", 1.0, W=5, GM_ID=15.0, VDS=0.7)
    assert by_ratio == pytest.approx(tiny.look_up("nfet_01v8", "ID_W", 1.0, W=5, VGS=vgs, VDS=0.7), rel=1e-9, abs=0)
    with pytest.raises(lut.LutError, match="GM_ID = 40 /V is outside"):
        tiny.look_up("nfet_01v8", "ID_W", 1.0, W=5, GM_ID=40.0, VDS=0.7)


def test_ratios_and_transit_frequency(tiny):
    gm, current, cgg = (look(tiny, name=name) for name in ("GM_W", "ID_W", "CGG_W"))
    assert look(tiny, name="GM_ID") == pytest.approx(gm / current)
    assert look(tiny, name="FT") == pytest.approx(gm / (2 * math.pi * cgg))
    assert 1 < look(tiny, name="GM_GDS") < 1000


def test_unknown_quantities_and_incomplete_biases_fail(tiny):
    with pytest.raises(lut.LutError, match="no quantity GAIN"):
        look(tiny, name="GAIN")
    with pytest.raises(lut.LutError, match="exactly one of VGS and GM_ID"):
        tiny.look_up("nfet_01v8", "ID_W", 1.0, W=5, VGS=0.7, GM_ID=10, VDS=0.7)
    with pytest.raises(lut.LutError, match="no flavour"):
        look(tiny, flavour="nfet_g5v0d10v5")


# ------------------------------------------------------------------------------
# Check against ngspice and against a hand calculation
# ------------------------------------------------------------------------------

def agreeing(tiny):
    """The tiny table with every direct value set to the table's own, so that every check reads 0."""
    table = copy.deepcopy(tiny)
    for point in table.meta["direct"]:
        bias = (point["l"], point["vgs"], point["vds"], point["vsb"])
        for name in lut.CHECKED:
            point[name.lower()] = float(table.value(point["flavour"], point["w"], name, *bias))
    return table.assess()


def planted(tiny, error, length=None, width=None):
    """The tiny table with one direct drain current moved so that the check reads `error`: the
    first device's, or that of the nfet of the given length and width."""
    table = agreeing(tiny) if length else copy.deepcopy(tiny)
    point = next(point for point in table.meta["direct"] if length is None or
                 (point["flavour"], point["w"], point["l"]) == ("nfet_01v8", width, length))
    value = float(table.value(point["flavour"], point["w"], "ID_W", point["l"], point["vgs"], point["vds"],
                              point["vsb"]))
    point["id_w"] = value / (1 + error)
    return table.assess()


@pytest.mark.parametrize("error, passes", [(0.019, True), (0.021, False)])
def test_the_build_fails_a_table_past_two_percent(tiny, monkeypatch, tmp_path, error, passes):
    monkeypatch.setattr(lut, "sweep", lambda condition, grid, digest, files: planted(tiny, error))
    with Outputs(tmp_path) as outputs:
        if passes:
            lut.build(lut.select(["tt"]), TINY, outputs, echo=quiet)
        else:
            with pytest.raises(lut.LutError, match=r"check against ngspice failed: tt_27: .*ID_W.*2\.10%"):
                lut.build(lut.select(["tt"]), TINY, outputs, echo=quiet)


# ------------------------------------------------------------------------------
# Lengths off the grid
# ------------------------------------------------------------------------------

def test_each_checked_length_gets_a_verdict_at_every_width(tiny):
    verdicts = {(row["flavour"], row["w"], row["l"]): row for row in tiny.meta["off_grid"]}
    assert set(verdicts) == {(flavour, width, 0.7) for flavour in lut.FLAVOURS for width in lut.WIDTHS[flavour]}
    for row in verdicts.values():
        assert row["passed"] == (row["error"] <= lut.TOLERANCE)
        worst = max((entry for entry in tiny.check() if (entry["flavour"], entry["w"], entry["l"]) ==
                     (row["flavour"], row["w"], row["l"])), key=lambda entry: entry["error"])
        assert row["error"] == worst["error"]


def test_an_unchecked_length_off_the_grid_is_refused(tiny):
    table = agreeing(tiny)
    with pytest.raises(lut.LutError, match=r"L = 0.6 um is neither a grid length \(0.5, 1\) nor a checked one "
                                           r"\(0.7\) for nfet_01v8 W = 5 um"):
        look(table, L=0.6)


@pytest.mark.parametrize("error, passes", [(0.019, True), (0.021, False)])
def test_a_checked_length_is_taken_only_within_two_percent(tiny, monkeypatch, tmp_path, error, passes):
    table = planted(tiny, error, length=0.7, width=5.0)
    assert math.isfinite(look(table, L=0.7, width=10.0))
    if passes:
        assert math.isfinite(look(table, L=0.7))
    else:
        with pytest.raises(lut.LutError, match=r"L = 0.7 um is neither a grid length .* nor a checked one \(none\) "
                                               r"for nfet_01v8 W = 5 um .* failed by 2.10% in ID_W"):
            look(table, L=0.7)

    # A failed length does not fail the build
    monkeypatch.setattr(lut, "sweep", lambda condition, grid, digest, files: table)
    with Outputs(tmp_path) as outputs:
        built, = lut.build(lut.select(["tt"]), TINY, outputs, echo=quiet)
    assert built.checked_lengths("nfet_01v8", 5.0) == ((0.7,) if passes else ())


def test_the_verdict_holds_the_worst_error_in_either_order():
    rows = [{"flavour": "nfet_01v8", "w": 5.0, "l": 0.7, "error": 0.004, "quantity": "ID_W"},
            {"flavour": "nfet_01v8", "w": 5.0, "l": 0.7, "error": 0.031, "quantity": "GM_ID"}]
    for order in (rows, rows[::-1]):
        verdict, = lut.verdicts(order)
        assert (verdict["quantity"], verdict["passed"]) == ("GM_ID", False)


NOISE_DECK = """noise readout : one device per flavour, drain current through a CCVS
{models}
.temp 27
vg g 0 dc {vgs} ac 1
vd d 0 dc {vds}
vb b 0 dc {nbulk}
vgp gp 0 dc -{vgs}
vdp dp 0 dc -{vds}
vbp bp 0 dc {vsb}
xn d g 0 b {nfet}
xp dp gp 0 bp {pfet}
hread read 0 poly(2) vd vdp 0 1 1
.control
noise v(read) vg dec 1 1e6 1e6 1
print {vectors}
.endc
.end
"""


def direct_noise(tiny, folder, length, vgs, vds, vsb, width=5.0):
    """Thermal and flicker drain noise (A^2/Hz) of one finger of each flavour from its own .noise run."""
    names = {flavour: f"onoise.m.x{flavour[0]}.msky130_fd_pr__{flavour}" for flavour in lut.FLAVOURS}
    vectors = " ".join(f"{name} {name}.1overf" for name in names.values())
    deck = NOISE_DECK.format(models=lut.corner_models(tiny.condition)[0], vgs=vgs, vds=vds, vsb=vsb, nbulk=-vsb,
                             nfet=lut.instance("nfet_01v8", width, length),
                             pfet=lut.instance("pfet_01v8", width, length), vectors=vectors)
    (folder / "noise.sp").write_text(deck)
    log = lut.run_ngspice(folder, "noise.sp")
    printed = {match.group(1).lower(): float(match.group(2)) for match in lut.PRINTED.finditer(log)}
    found = {}
    for flavour, name in names.items():
        total, flicker = printed[name.lower()] ** 2, printed[f"{name}.1overf".lower()] ** 2
        assert total > flicker > 0
        found[flavour] = (total - flicker, flicker)
    return found


def test_drain_noise_matches_a_ccvs_readout(tiny, tmp_path):
    # The tables read each device's contribution through a behavioural source
    # summing the drain currents; this deck reads both drains through a CCVS.
    # VDS 0.75 V and VSB 0 lie on the noise axes, so the table holds the run.
    length, vgs, vds = 1.0, 0.9, 0.75
    for flavour, (thermal, flicker) in direct_noise(tiny, tmp_path, length, vgs, vds, 0.0).items():
        assert tiny.look_up(flavour, "STH_W", length, W=5, VGS=vgs, VDS=vds) * 5 == pytest.approx(thermal, rel=1e-3, abs=0)
        assert tiny.look_up(flavour, "SFL_W", length, W=5, VGS=vgs, VDS=vds) * 5 == pytest.approx(flicker, rel=1e-3, abs=0)


def test_drain_noise_between_the_noise_axes_points(tiny, tmp_path):
    # VDS 0.63 V lies between the noise points 0.6 and 0.69 V and VSB 0.1 V
    # between 0 and 0.3 V, so the densities come from gm and gm^2 times the
    # interpolated ratios. Measured here at tt, 27 C: thermal and flicker within
    # 1.7% for both flavours at W = 2 and 10 um, the worst the pfet at W = 2 um
    # (+1.4% thermal, -1.6% flicker). 3% is close to the 99th percentile over
    # the saturated points of the reduced grid against noise run at every
    # point (3.8% thermal, 3.0% flicker), so a larger error is a fault.
    length, vgs, vds, vsb = 0.5, 0.75, 0.63, 0.1
    assert vds not in TINY.vds.values[TINY.noise_vds] and vsb not in TINY.vsb.values[TINY.noise_vsb]
    for width in (2.0, 10.0):
        found = direct_noise(tiny, tmp_path, length, vgs, vds, vsb, width=width)
        for flavour, (thermal, flicker) in found.items():
            if width not in lut.WIDTHS[flavour]:
                continue
            bias = {"W": width, "VGS": vgs, "VDS": vds, "VSB": vsb}
            assert tiny.look_up(flavour, "STH_W", length, **bias) * width == pytest.approx(thermal, rel=0.03, abs=0)
            assert tiny.look_up(flavour, "SFL_W", length, **bias) * width == pytest.approx(flicker, rel=0.03, abs=0)


def test_noise_ratios_are_spread_between_the_noise_points():
    # gm rises along VDS and is zero at VDS = 0 but for rounding, so there the density itself
    # is interpolated
    grid = lut.Grid(lengths=(0.5, 1.0), vgs=lut.Axis(0.6, 0.66, 0.03), vds=lut.Axis(0.0, 0.3, 0.05),
                    vsb=lut.Axis(0.0, 0.3, 0.1), checked=())
    vds = grid.vds.values.reshape(1, 1, -1, 1)
    gm = np.broadcast_to(1e-4 * vds, grid.shape).copy()
    gm[:, :, 0] = 1e-35
    held = gm[:, :, grid.noise_vds][:, :, :, grid.noise_vsb]
    density = 3.0 * held
    density[:, :, 0] = 5e-4
    filled = lut.fill_noise(density, gm, grid, 1)
    assert np.allclose(filled[:, :, 3:], 3.0 * gm[:, :, 3:], rtol=1e-12)
    assert np.allclose(filled[:, :, :4, 0], np.linspace(5e-4, 3.0 * gm[0, 0, 3, 0], 4), rtol=1e-12)


def test_worst_row_is_found_in_either_order(tiny):
    rows = [{"error": 0.004, "quantity": "ID_W"}, {"error": 0.011, "quantity": "GM_ID"}]
    for order in (rows, rows[::-1]):
        table = copy.deepcopy(tiny)
        table.meta["check"] = order
        assert table.worst()["quantity"] == "GM_ID"


def test_weak_inversion_slope_by_hand(tiny):
    # pfet, L = 1 um, VDS 0.69 V, VSB 0, 27 C, about 0.4 V under threshold.
    # ID/W is 22.6 pA/um at VGS 0.60 V and 119.3 pA/um at 0.66 V, 5.28 times
    # more, so gm/ID = ln 5.28 / 0.06 V = 27.7 /V and n = 1 / (27.7 x 25.86 mV)
    # = 1.40, inside 1 to 1.8. Half or twice the gm would read 13.9 or 55.5 /V.
    current = tiny.arrays["pfet_01v8"][5.0]["id"][1, :, 3, 0]
    assert current[0] == pytest.approx(22.6e-12, rel=0.01, abs=0) and current[2] == pytest.approx(119.3e-12, rel=0.01, abs=0)
    assert math.log(current[2] / current[0]) / 0.06 == pytest.approx(27.7, rel=0.01)
    slope = tiny.meta["slope"]
    assert (slope["flavour"], slope["w"], slope["l"], slope["vgs"], slope["vds"]) == ("pfet_01v8", 5.0, 1.0, 0.63, 0.69)
    assert slope["gm_id"] == pytest.approx(27.7, rel=0.01) and slope["passed"]
    assert 1.0 / (slope["gm_id"] * 0.02586) == pytest.approx(1.40, abs=0.01)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_slope_check_catches_a_factor_of_two_in_gm(tiny, factor):
    table = copy.deepcopy(tiny)
    for flavour in lut.FLAVOURS:
        for group in table.arrays[flavour].values():
            group["gm"] *= factor
    assert not table.slope()["passed"]


def test_slope_check_takes_the_flavour_deeper_in_weak_inversion():
    assert synthetic(TINY, {"nfet_01v8": 1.3, "pfet_01v8": 1.5}).slope()["flavour"] == "nfet_01v8"
    assert synthetic(TINY, {"nfet_01v8": 1.5, "pfet_01v8": 1.3}).slope()["flavour"] == "pfet_01v8"
    slope = synthetic(TINY, {"nfet_01v8": 1.3, "pfet_01v8": 1.5}).slope()
    assert slope["n"] == pytest.approx(1.3) and slope["passed"]


def test_slope_check_bounds_n():
    assert not synthetic(TINY, {"nfet_01v8": 1.85, "pfet_01v8": 1.9}).slope()["passed"]
    assert synthetic(TINY, {"nfet_01v8": 1.75, "pfet_01v8": 1.9}).slope()["passed"]


# ------------------------------------------------------------------------------
# Corners and conditions
# ------------------------------------------------------------------------------

def test_the_locked_corners_are_the_default():
    assert [(item.name, item.process, item.vdd, item.temp) for item in lut.select()] == \
        [("tt", "tt", 1.8, 27.0), ("ss_hot", "ss", 1.62, 125.0), ("ff_cold", "ff", 1.98, -40.0)]


def test_a_corner_outside_the_locked_table_is_refused(capsys):
    with pytest.raises(lut.LutError, match=r"corner nokit_hot is not in the locked table .*\(tt, ss_hot, ff_cold\)"):
        lut.select(["nokit_hot"])
    with pytest.raises(lut.LutError, match="ss_cold_high is not in the locked table.*--crossings"):
        lut.select(["ss_cold_high"])
    assert cli.main(["lut", "--corner", "nokit_hot"]) == 2
    assert "corner nokit_hot is not in signoff/integrator.toml (tt, ss_hot, ff_cold, code0_cold" in \
        capsys.readouterr().err


def test_a_crossing_is_taken_on_request():
    chosen, = lut.select(["ss_cold_high"], crossings=CROSSINGS)
    assert (chosen.process, chosen.vdd, chosen.temp, chosen.res) == ("ss", 1.62, -40.0, "high")
    assert [item.name for item in lut.select(crossings=CROSSINGS)] == ["tt", "ss_hot", "ff_cold", "ss_cold_high"]


def test_a_crossings_file_may_not_redefine_a_locked_corner():
    with pytest.raises(lut.LutError, match="corner tt differs"):
        lut.select(crossings="tests/cases/lut/crossings_conflict.toml")


def test_a_missing_crossings_file_fails():
    with pytest.raises(lut.LutError, match="cannot read corner table"):
        lut.select(crossings="tests/cases/lut/none.toml")
    with pytest.raises(lut.LutError, match="cannot read corner table"):
        lut.ci_corners(crossings="tests/cases/lut/none.toml")


def test_the_ten_ci_corners_need_six_conditions():
    chosen = lut.ci_corners()
    assert len(chosen) == 10 and [item.name for item in chosen[:3]] == ["tt", "ss_hot", "ff_cold"]
    assert [item.name for item in lut.conditions(chosen)] == CI_CONDITIONS
    assert lut.Condition("ss", -40.0).name == "ss_m40"
    assert lut.condition_of(lut.select(["ss_hot"])[0]) == lut.Condition("ss", 125.0)


def test_a_crossing_adds_its_condition_when_new():
    assert [item.name for item in lut.conditions(lut.ci_corners(CROSSINGS))] == CI_CONDITIONS
    chosen = lut.ci_corners(NEW_CONDITION)
    assert chosen[-1].name == "fs_warm"
    assert [item.name for item in lut.conditions(chosen)] == CI_CONDITIONS + ["fs_85"]


def test_each_corner_finds_the_table_of_its_condition():
    chosen = lut.ci_corners()
    tables = [lut.Table(condition=item, grid=TINY, arrays={}) for item in lut.conditions(chosen)[::-1]]
    for item in chosen:
        table = lut.table_for(item, tables)
        assert (table.condition.process, table.condition.temp) == (item.process, item.temp)
    with pytest.raises(lut.LutError, match=r"no table at ff_125 for ff_hot among the tables built \(tt_27\)"):
        lut.table_for(lut.select(["ff_hot"], base=lut.CI)[0], [tables[-1]])


def test_the_command_prints_each_condition(tiny, monkeypatch, capsys):
    monkeypatch.setattr(lut, "build", lambda chosen, grid, outputs, jobs, echo=print: [tiny])
    assert cli.main(["lut", "--corner", "tt", "--grid", "reduced"]) == 0
    printed = capsys.readouterr().out
    assert "lut tt_27 (tt): 2640 points, swept in" in printed
    lines = printed.splitlines()
    assert lines[1].startswith("  taken off the grid: ") and lines[2].startswith("  refused off the grid: ")
    verdict = next(row for row in tiny.meta["off_grid"] if (row["flavour"], row["w"]) == ("nfet_01v8", 10.0))
    assert "nfet_01v8 W = 10 um L = 0.7 um" in lines[1 if verdict["passed"] else 2]


# ------------------------------------------------------------------------------
# Storage and cache
# ------------------------------------------------------------------------------

def test_a_saved_table_loads_as_it_was(tiny, tmp_path):
    lut.save(tiny, tmp_path / "tt.npz")
    table = lut.load(tmp_path / "tt.npz")
    assert table.grid == TINY and table.condition == tiny.condition
    assert table.meta["off_grid"] == tiny.meta["off_grid"]
    assert look(table) == pytest.approx(look(tiny), rel=1e-6)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(lut.LutError, match="no such table"):
        lut.load(tmp_path / "tt_27-000000000000.npz")


@pytest.mark.parametrize("damage", ["text", "truncated", "no_array"])
def test_a_garbled_table_fails(tiny, tmp_path, damage):
    path = tmp_path / "tt.npz"
    lut.save(tiny, path)
    if damage == "text":
        path.write_text("not a table\n")
    elif damage == "truncated":
        path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    else:
        arrays = dict(np.load(path))
        del arrays["nfet_01v8.10.gm"]
        np.savez_compressed(path, **arrays)
    with pytest.raises(lut.LutError, match="garbled table"):
        lut.load(path)


def test_a_garbled_cached_table_fails_the_command(tiny, monkeypatch, tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* models\n")
    monkeypatch.setattr(lut, "model_files", lambda item: [model])
    corner = lut.select(["tt"])[0]
    name = lut.key(lut.condition_of(corner), TINY, lut.model_digest([model]))
    (tmp_path / "build" / "lut").mkdir(parents=True)
    (tmp_path / "build" / "lut" / f"tt_27-{name}.npz").write_text("garbled\n")
    with pytest.raises(lut.LutError, match="garbled table"):
        with Outputs(tmp_path / "build") as outputs:
            lut.build([corner], TINY, outputs, echo=quiet)


def test_a_changed_model_file_rebuilds_the_table(tiny, monkeypatch, tmp_path):
    model = tmp_path / "models.spice"
    model.write_text(".param first = 1\n")
    monkeypatch.setattr(lut, "model_files", lambda item: [model])
    sweeps = []

    def sweep(condition, grid, digest, files):
        sweeps.append(digest)
        table = copy.deepcopy(tiny)
        table.meta.update(key=lut.key(condition, grid, digest), models=digest)
        return table

    monkeypatch.setattr(lut, "sweep", sweep)

    def build():
        with Outputs(tmp_path / "build") as outputs:
            return lut.build(lut.select(["tt"]), TINY, outputs, echo=quiet)[0]

    build()
    assert len(sweeps) == 1
    assert "loaded_s" in build().meta and len(sweeps) == 1
    model.write_text(".param first = 2\n")
    build()
    assert len(sweeps) == 2 and sweeps[0] != sweeps[1]
    assert len(list((tmp_path / "build" / "lut").glob("tt_27-*.npz"))) == 2


def test_corners_of_one_condition_share_one_sweep(tiny, monkeypatch, tmp_path):
    swept = []

    def sweep(condition, grid, digest, files):
        swept.append(condition.name)
        table = copy.deepcopy(tiny)
        table.condition = condition
        table.meta.update(key=lut.key(condition, grid, digest), models=digest)
        return table

    monkeypatch.setattr(lut, "sweep", sweep)
    chosen = lut.select(["ss_hot", "code15_hot", "ss_hot_low", "ff_cold"], base=lut.CI)
    with Outputs(tmp_path / "build") as outputs:
        tables = lut.build(chosen, TINY, outputs, echo=quiet)
    assert swept == ["ss_125", "ff_m40"] and [table.condition.name for table in tables] == swept
    assert lut.table_for(chosen[2], tables) is tables[0]


def test_the_model_files_follow_the_kit_includes():
    files = lut.model_files(lut.select(["ss_hot"])[0])
    names = [path.name for path in files]
    assert names[0] == "sky130.lib.spice"
    assert {"parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
            "models_fet.spice", "res_high__cap_high.spice"} <= set(names)
    assert any("libs.ref" in str(path) for path in files)
    names = [path.name for path in lut.model_files(lut.Condition("ss", 125.0))]
    assert {"parameters_res_nom.spice", "parameters_cap_nom.spice", "res_typical__cap_typical.spice"} <= set(names)


def test_the_digest_follows_the_bytes(tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* a\n")
    first = lut.model_digest([model])
    model.write_text("* b\n")
    assert lut.model_digest([model]) != first


# ------------------------------------------------------------------------------
# Operating-point report
# ------------------------------------------------------------------------------

def test_the_report_reads_the_opamp_at_its_operating_point(tiny, network_build):
    assert cli.main(["render"]) == 0
    opamp = design.load(root() / "cells/opamp/opamp.toml")
    chosen = lut.select(["tt"])
    with Outputs(network_build) as outputs:
        corners = sizing.report(chosen, [tiny], outputs, opamp, 0.9)
    entry, = corners
    rows = {row["device"]: row for row in entry["rows"]}
    assert set(rows) == set(sizing.CORE)
    assert rows["m1"]["id_ua"] == pytest.approx(rows["m2"]["id_ua"], rel=1e-3)
    assert rows["mtail"]["id_ua"] == pytest.approx(rows["m1"]["id_ua"] + rows["m2"]["id_ua"], rel=1e-3)
    for row in rows.values():
        assert 1 < row["gm_id"] < 1 / UT_27 and row["ft_ghz"] > 0
    assert entry["gbw_mhz"] == pytest.approx(entry["gm1"] / (2 * math.pi * entry["cc"]) / 1e6)
    assert "GBW from gm1" in sizing.format_report(corners)


def test_the_report_needs_the_schematic(tiny, tmp_path):
    opamp = design.load(root() / "cells/opamp/opamp.toml")
    with Outputs(tmp_path) as outputs:
        with pytest.raises(sizing.SizingError, match="run vireo-sizer render first"):
            sizing.report(lut.select(["tt"]), [tiny], outputs, opamp, 0.9)


@pytest.mark.parametrize("offset, passes", [(0.019, True), (0.021, False)])
def test_outputs_off_vcm_fail_the_report(offset, passes):
    corner = lut.select(["tt"])[0]
    voltages = {"v(vdd)": 1.8, "v(vss)": 0.0, "v(outp)": 0.9 + offset, "v(outn)": 0.9}
    if passes:
        sizing.check_operating_point(corner, voltages, 0.9)
    else:
        with pytest.raises(sizing.SizingError, match="v\\(outp\\) = 0.921 V, not within 20 mV"):
            sizing.check_operating_point(corner, voltages, 0.9)


@pytest.mark.parametrize("node, passes", [(1.899, True), (1.901, False), (-0.099, True), (-0.101, False)])
def test_a_node_beyond_the_rails_fails_the_report(node, passes):
    corner = lut.select(["tt"])[0]
    voltages = {"v(vdd)": 1.8, "v(vss)": 0.0, "v(outp)": 0.9, "v(outn)": 0.9, "v(xdut.tail)": node}
    if passes:
        sizing.check_operating_point(corner, voltages, 0.9)
    else:
        with pytest.raises(sizing.SizingError, match="xdut.tail"):
            sizing.check_operating_point(corner, voltages, 0.9)
