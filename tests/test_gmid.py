import json

import numpy as np
import pytest

from conftest import ROOT
from empsize import Kit, SizeError
from empsize.gmid import COORDINATES, GridError, Table, TemperatureError, load
from empsize.lut import AXES, QUANTITIES, LutError
from empsize.sizing import Devices

TABLES = ROOT / "tests" / "cases" / "lut"
DEFAULT_TEMPERATURES = [-55.0, -35.0, -15.0, 5.0, 27.0, 50.0, 75.0, 100.0, 125.0]
AXIS_VALUES = {"temp": DEFAULT_TEMPERATURES, "length": [0.5, 1.0, 2.0], "vsb": [0.0, 0.4], "vds": [0.2, 0.9],
               "vgs": list(np.round(np.linspace(0.0, 1.8, 37), 6))}
WEIGHTS = {"temp": 2.0, "length": 3.0, "vsb": 5.0, "vds": 7.0, "vgs": 11.0}
META = {"width_um": 5.0, "kit": "sky130A", "device": "nfet_01v8", "corner": "tt"}
SLOPE = 1.3 * 0.02585               # n UT of the synthetic device


def linear(point):
    return 1.0 + sum(WEIGHTS[axis] * point[axis] for axis in AXES)


def physical(point, plain_vds=False):
    """Linear in the lookup's own coordinates (1/T, 1/L, sqrt(2 phiF + VSB), log VDS or VDS, VGS), so exact."""
    maps = {**COORDINATES, "vgs": np.asarray}
    if plain_vds:
        maps["vds"] = np.asarray
    return 0.1 * sum(WEIGHTS[axis] * maps[axis](point[axis]) / np.ptp(maps[axis](AXIS_VALUES[axis])) for axis in AXES)


def drain_current(vgs):
    """EKV drain current, so that gm/ID falls from 1/(n UT) in weak inversion towards strong inversion."""
    return 1e-6 * np.log1p(np.exp((vgs - 0.5) / (2 * SLOPE))) ** 2


def synthetic(descending=(), linear_lookup=False, temperatures=None, meta=META):
    axes = {name: np.array(values) for name, values in AXIS_VALUES.items()}
    if temperatures is not None:
        axes["temp"] = np.array(temperatures, dtype=float)
    grids = np.meshgrid(*[axes[name] for name in AXES], indexing="ij")
    point = dict(zip(AXES, grids))
    vgs = point["vgs"]
    current = drain_current(vgs)
    data = {name: np.full(grids[0].shape, 1e-15) for name in QUANTITIES}
    data.update(id=current, gm=current / SLOPE / (1 + np.exp(-(vgs - 0.5) / (2 * SLOPE))) / np.log1p(np.exp((vgs - 0.5) / (2 * SLOPE))),
                gds=linear(point) if linear_lookup else np.exp(physical(point, plain_vds=True)), vth=physical(point),
                cgg=np.full(grids[0].shape, 1e-14))
    for name in descending:
        dimension = AXES.index(name)
        axes[name] = axes[name][::-1]
        data = {key: np.flip(value, axis=dimension) for key, value in data.items()}
    return Table(axes, data, meta, linear=linear_lookup)


@pytest.mark.parametrize("descending", [(), ("temp", "length", "vsb", "vds", "vgs"), ("length",), ("vgs", "vds")])
def test_interpolation_takes_the_right_neighbours_in_both_orders(descending):
    table = synthetic(descending, linear_lookup=True)
    for point in [dict(temp=0.0, length=0.75, vsb=0.1, vds=0.55, vgs=0.61),
                  dict(temp=110.0, length=1.9, vsb=0.35, vds=0.21, vgs=1.79),
                  dict(temp=-55.0, length=0.5, vsb=0.0, vds=0.2, vgs=0.0)]:
        value = table.at("gds", point["length"], point["vds"], point["vsb"], point["temp"], vgs=point["vgs"])
        assert value == pytest.approx(linear(point), rel=1e-9)


@pytest.mark.parametrize("descending", [(), ("temp", "length", "vsb", "vds", "vgs"), ("length",), ("vgs", "vds")])
def test_lookup_is_exact_in_its_own_coordinates_in_both_orders(descending):
    table = synthetic(descending, linear_lookup=False)
    for point in [dict(temp=0.0, length=0.75, vsb=0.1, vds=0.55, vgs=0.61),
                  dict(temp=110.0, length=1.9, vsb=0.35, vds=0.21, vgs=1.79),
                  dict(temp=-55.0, length=0.5, vsb=0.0, vds=0.2, vgs=0.0)]:
        arguments = (point["length"], point["vds"], point["vsb"], point["temp"])
        assert table.at("gds", *arguments, vgs=point["vgs"]) == pytest.approx(np.exp(physical(point, True)), rel=1e-9)
        assert table.at("vth", *arguments, vgs=point["vgs"]) == pytest.approx(physical(point), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("axis, low, high", [("temp", -55.0, 125.0), ("length", 0.5, 2.0), ("vsb", 0.0, 0.4),
                                             ("vds", 0.2, 0.9), ("vgs", 0.0, 1.8)])
def test_lookup_outside_the_grid_names_the_axis(axis, low, high):
    table = synthetic()
    point = dict(temp=27.0, length=1.0, vsb=0.0, vds=0.9, vgs=0.9)
    for value in (low, high):
        table.at("gds", **{**point, axis: value})
    for value in (low - 0.001, high + 0.001):
        with pytest.raises(GridError, match=f"is outside the table, which spans {low:g} to {high:g}"):
            table.at("gds", **{**point, axis: value})


def test_gmid_lookup_inverts_the_curve():
    table = synthetic()
    for vgs in (0.45, 0.6, 0.9, 1.4):
        current = drain_current(np.array([vgs - 1e-6, vgs, vgs + 1e-6]))
        target = (current[2] - current[0]) / 2e-6 / current[1]
        assert table.at("vgs", 1.0, 0.9, gmid=target) == pytest.approx(vgs, abs=0.005)
        assert table.at("gmid", 1.0, 0.9, gmid=target) == pytest.approx(target, rel=0.01)


def test_gmid_outside_the_curve_fails():
    table = synthetic()
    curves = table.curves(1.0, 0.9)
    peak, least = curves["gmid"].max(), curves["gmid"][-1]
    table.at("vgs", 1.0, 0.9, gmid=peak)
    table.at("vgs", 1.0, 0.9, gmid=least)
    for target in (peak * 1.001, least * 0.999, float("nan")):
        with pytest.raises(GridError, match="gm/ID"):
            table.at("vgs", 1.0, 0.9, gmid=target)


def test_derived_quantities():
    table = synthetic()
    curves = table.curves(1.0, 0.9)
    assert curves["id_w"] == pytest.approx(curves["id"] / 5.0)
    assert curves["ft"] == pytest.approx(curves["gm"] / (2 * np.pi * 1e-14))
    assert curves["gm_gds"] == pytest.approx(curves["gm"] / curves["gds"])
    assert curves["gmid"][0] == pytest.approx(1 / SLOPE, rel=0.01)


def test_a_lookup_needs_one_bias():
    table = synthetic()
    with pytest.raises(LutError, match="exactly one"):
        table.at("gm", 1.0, 0.9)
    with pytest.raises(LutError, match="exactly one"):
        table.at("gm", 1.0, 0.9, gmid=10, vgs=0.7)
    with pytest.raises(LutError, match="no quantity"):
        table.at("beta", 1.0, 0.9, vgs=0.7)


def test_an_axis_of_one_point_is_exact_only():
    axes = {name: np.array(values) for name, values in AXIS_VALUES.items()}
    axes["temp"] = np.array([27.0])
    shape = tuple(len(axes[name]) for name in AXES)
    data = {name: np.ones(shape) for name in QUANTITIES}
    table = Table(axes, data, META)
    assert table.at("gm", 1.0, 0.9, temp=27.0, vgs=0.5) == 1.0
    with pytest.raises(GridError, match="temperature = 28"):
        table.at("gm", 1.0, 0.9, temp=28.0, vgs=0.5)


def write(path, **arrays):
    with open(path, "wb") as stream:
        np.savez(stream, **arrays)
    return path


def test_garbled_or_missing_tables_fail(tmp_path):
    table = synthetic()
    arrays = {**{name: table.axes[name] for name in AXES}, **table.data, "meta": np.array(json.dumps(META))}
    Table.load(write(tmp_path / "good.npz", **arrays))
    with pytest.raises(LutError, match="no table"):
        Table.load(tmp_path / "absent.npz")
    (tmp_path / "text.npz").write_text("not a table\n")
    with pytest.raises(LutError, match="not a readable table"):
        Table.load(tmp_path / "text.npz")
    with pytest.raises(LutError, match="not a readable table"):
        Table.load(write(tmp_path / "short.npz", **{key: value for key, value in arrays.items() if key != "cgd"}))
    shaped = dict(arrays, gm=arrays["gm"][:, :, :, :, :-1])
    with pytest.raises(LutError, match="gm has shape"):
        Table.load(write(tmp_path / "shape.npz", **shaped))
    repeated = dict(arrays, length=np.array([0.5, 0.5, 2.0]))
    with pytest.raises(LutError, match="repeats"):
        Table.load(write(tmp_path / "repeat.npz", **repeated))


def test_a_table_with_zero_vds_needs_the_linear_lookup():
    axes = {name: np.array(values) for name, values in AXIS_VALUES.items()}
    axes["vds"] = np.array([0.0, 0.9])
    shape = tuple(len(axes[name]) for name in AXES)
    data = {name: np.ones(shape) for name in QUANTITIES}
    with pytest.raises(LutError, match="must be positive"):
        Table(axes, data, META)
    assert Table(axes, data, META, linear=True).at("gm", 1.0, 0.45, vgs=0.5) == 1.0


# POLYNOMIALS IN L AND VDS
def shaped(lengths, vds, function, descending=()):
    axes = {**{name: np.array(values) for name, values in AXIS_VALUES.items()}, "length": np.array(lengths),
            "vds": np.array(vds)}
    grids = np.meshgrid(*[axes[name] for name in AXES], indexing="ij")
    data = {name: np.ones(grids[0].shape) for name in QUANTITIES}
    data["vth"] = function(grids[1], np.log(grids[3]))
    data["gds"] = np.exp(function(grids[1], grids[3]))
    for name in descending:
        dimension = AXES.index(name)
        axes[name] = axes[name][::-1]
        data = {key: np.flip(value, axis=dimension) for key, value in data.items()}
    return Table(axes, data, META)


def binned(length, drain):
    """A cubic in 1/L with a step at a bin edge between 1 and 1.01 um, and a cubic in the VDS coordinate."""
    inverse = 1 / length
    return (0.3 * inverse ** 3 - 0.2 * inverse ** 2 + np.where(length > 1.005, 0.1, 0.0)
            + 0.04 * drain ** 3 - 0.05 * drain ** 2 + 0.2 * drain)


@pytest.mark.parametrize("descending", [(), ("length",), ("length", "vds")])
def test_cubic_in_length_stays_inside_its_bin_in_both_orders(descending):
    table = shaped([0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.01, 1.1, 1.2, 1.3], [0.1, 0.2, 0.4, 0.6, 0.9], binned,
                   descending)
    assert table.edges["length"] == (5,)
    for length in (0.55, 0.93, 0.99, 1.02, 1.15, 1.29):
        for vds in (0.13, 0.5, 0.85):
            assert table.at("vth", length, vds, vgs=0.6) == pytest.approx(binned(length, np.log(vds)), abs=1e-9)
            assert table.at("gds", length, vds, vgs=0.6) == pytest.approx(np.exp(binned(length, vds)), rel=1e-9)
    drain = np.log(0.2)
    inside = table.at("vth", 1.005, 0.2, vgs=0.6)
    assert inside == pytest.approx((binned(1.0, drain) * (1 / 1.005 - 1 / 1.01)
                                    + binned(1.01, drain) * (1 - 1 / 1.005)) / (1 - 1 / 1.01), abs=1e-9)


def test_wide_steps_in_length_take_two_nodes():
    lengths = [0.15, 0.5, 1.0, 2.0, 4.0]
    table = shaped(lengths, [0.1, 0.9], lambda length, vds: 1 / length ** 2)
    assert table.edges["length"] == (0, 1, 2, 3)
    expected = np.interp(-1 / 0.7, -1 / np.array(lengths), 1 / np.array(lengths) ** 2)
    assert table.at("vth", 0.7, 0.9, vgs=0.6) == pytest.approx(expected, rel=1e-9)


# TEMPERATURES BETWEEN THE BUILT ONES
COARSE = [-55.0, 27.0, 125.0]


def gds_at(table, temp):
    return table.at("gds", 0.75, 0.55, 0.1, temp, vgs=0.61)


def test_a_default_grid_interpolates_between_its_temperatures():
    table = synthetic()
    assert table.between
    for temp in (-54.0, 0.0, 60.0, 124.5):
        assert gds_at(table, temp) == pytest.approx(np.exp(physical(dict(temp=temp, length=0.75, vsb=0.1, vds=0.55,
                                                                          vgs=0.61), True)), rel=1e-9)


@pytest.mark.parametrize("linear_lookup", [False, True])
def test_a_coarse_table_answers_at_its_temperatures_alone(linear_lookup):
    table = synthetic(linear_lookup=linear_lookup, temperatures=COARSE)
    fine = synthetic(linear_lookup=linear_lookup)
    assert not table.between
    for temp in COARSE:
        assert gds_at(table, temp) == pytest.approx(gds_at(fine, temp), rel=1e-12)
        assert table.holds(temp)
    assert table.holds(27.0 - 1e-7) and table.holds(27.0 + 1e-7)
    for temp in (-55.0 + 0.001, 27.0 - 0.001, 27.0 + 0.001, 125.0 - 0.001):
        assert not table.holds(temp)
        with pytest.raises(TemperatureError, match=f"holds -55, 27, 125 degC, not {temp:g} degC"):
            gds_at(table, temp)
    with pytest.raises(GridError, match="temperature = 125.001 degC is outside the table"):
        gds_at(table, 125.001)


def test_the_refusal_is_one_line_naming_the_temperatures_and_the_build():
    table = synthetic(temperatures=COARSE)
    with pytest.raises(TemperatureError) as refused:
        table.at("gm", 1.0, 0.9, temp=60.0, vgs=0.7)
    assert str(refused.value) == ("nfet_01v8 tt table holds -55, 27, 125 degC, not 60 degC; build it with the default "
                                  "temperatures (empsize lut --kit sky130A --dev nfet_01v8)")
    # the sizer passes over a GridError as a choice that does not fit, so a refusal must not be one
    assert not isinstance(refused.value, GridError)


@pytest.mark.parametrize("temperatures, meta", [
    (DEFAULT_TEMPERATURES[:-1], META),
    ([-55.0, -35.0, -15.0, 5.0, 27.0, 57.0, 75.0, 100.0, 125.0], META),
    (DEFAULT_TEMPERATURES, {key: value for key, value in META.items() if key != "kit"}),
    (DEFAULT_TEMPERATURES, {**META, "kit": "nokit"}),
], ids=["fewer", "wider step", "no kit", "nokit"])
def test_a_table_coarser_than_the_default_grid_does_not_interpolate(temperatures, meta):
    table = synthetic(temperatures=temperatures, meta=meta)
    assert not table.between
    assert table.holds(27.0) and not table.holds(26.0)
    with pytest.raises(TemperatureError, match="not 26 degC"):
        gds_at(table, 26.0)


def test_the_small_test_tables_answer_at_their_temperatures_alone():
    for kit, device in (("sky130A", "pfet_01v8"), ("ihp-sg13g2", "sg13_lv_nmos")):
        table = load(kit, device, "tt", TABLES)
        assert list(table.axes["temp"]) == COARSE and not table.between
        assert table.at("id", 1.0, 0.4, 0.0, 27.0, vgs=0.9) > 0
        with pytest.raises(TemperatureError, match=f"{device} tt table holds -55, 27, 125 degC, not 27.01 degC"):
            table.at("id", 1.0, 0.4, 0.0, 27.01, vgs=0.9)


def test_the_sizer_names_a_temperature_the_tables_do_not_hold():
    devices = Devices(Kit("sky130A"), TABLES)
    devices.require(["tt", "ss", "ff"], [-55, 27, 125])
    with pytest.raises(SizeError, match="^nfet_01v8 tt table holds -55, 27, 125 degC, not 85 degC; build it"):
        devices.require(["tt"], [27, 85])
    with pytest.raises(SizeError, match="temperature = 150 degC is outside the table"):
        devices.require(["tt"], [150])
