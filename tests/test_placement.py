import numpy as np
import pytest

from empsize.placement import Corner, Placement, PlacementError, judge, place, review

TEMPERATURES = np.arange(-55, 126, 5, dtype=float)
DELTA = TEMPERATURES - 27
FIRST = 4e-4                # TC of the first material, fixed part included
SIMULATED = -1e-4           # second material as ngspice has it
CARD = -2.5e-3              # second material by its card


def corner(name, optimum, curvature=0.0, simulated=SIMULATED):
    """A corner whose card optimum lies at a chosen share: gm with an ideal Rb drifts by the TC that the string
    has at that share, and gm follows 1/Rb exactly."""
    slope = (1 - optimum) * FIRST + optimum * CARD
    gm = 1e-4 * (1 + slope * DELTA + curvature * DELTA ** 2)
    first = 1 + FIRST * DELTA
    resistors = {"simulated": (first, first, 1 + simulated * DELTA), "card": (first, first, 1 + CARD * DELTA)}
    return Corner(name, TEMPERATURES, gm, -np.ones_like(DELTA), resistors)


# OPTIMUM
def test_optimum_against_the_hand_calculation():
    # flat gm where the string's TC equals the drift: (1 - s) 4e-4 + s (-2.5e-3) = slope
    placement = Placement(3, 0.025)
    assert placement.optimum(corner("a", 0.0875), "card") == pytest.approx(0.0875, abs=1e-4)
    # the simulated second material: s = (4e-4 - slope) / (4e-4 + 1e-4)
    slope = 0.9125 * FIRST + 0.0875 * CARD
    assert placement.optimum(corner("a", 0.0875), "simulated") == pytest.approx((FIRST - slope) / (FIRST - SIMULATED),
                                                                               abs=1e-4)


@pytest.mark.parametrize("optimum, end", [(1.2, "100 %"), (-0.2, "0 %")])
def test_drift_past_the_whole_range_fails(optimum, end):
    with pytest.raises(PlacementError, match=f"whole range.*past {end}"):
        Placement(3, 0.025).optimum(corner("a", optimum), "card")
    with pytest.raises(PlacementError, match="whole range"):
        place([corner("a", 0.1), corner("b", optimum)], 3)


# CODE TO SPARE
@pytest.mark.parametrize("share, holds", [(0.025 + 5e-4, True), (0.025 - 5e-4, False),
                                          (0.150 - 5e-4, True), (0.150 + 5e-4, False)])
def test_card_optimum_at_each_end_of_the_spare_codes(share, holds):
    placement = Placement(3, 0.025)                 # codes 1 to 6 span 2.5 to 15 %
    inside, edge = corner("inside", 0.0875), corner("edge", share)
    for corners in ([inside, edge], [edge, inside]):
        faults = review(placement, corners)
        assert (not faults) == holds
        assert all("code to spare" in fault and "edge" in fault for fault in faults)


@pytest.mark.parametrize("order", [0, 1])
def test_optima_at_opposite_ends_give_a_range_that_holds_both(order):
    corners = [corner("low", 0.02), corner("high", 0.115)]
    placement, outcomes = place(corners[::-1] if order else corners, 3)
    assert placement.step <= 0.02 and placement.step * 6 >= 0.115
    assert placement.step == pytest.approx((0.02 + 0.115) / 7, abs=2 * placement.top / 7 / 400 + 1e-4)
    assert not any(outcome.faults for outcome in outcomes)


@pytest.mark.parametrize("order", [0, 1])
def test_optima_too_far_apart_fail_with_the_rule_named(order):
    corners = [corner("low", 0.02), corner("high", 0.13)]    # needs 0.13 <= 6 steps <= 6 x 0.02
    with pytest.raises(PlacementError, match=r"code to spare.*2\.00 % \(low\).*13\.00 % \(high\)"):
        place(corners[::-1] if order else corners, 3)


# SPREAD LIMIT
def test_curved_drift_fails_the_limit_with_both_sets_named():
    # a residual bow that no share removes: 1.2e-5/K2 over +-90 K is about 10 %
    with pytest.raises(PlacementError, match="both TC sets"):
        place([corner("bowed", 0.08, curvature=-1.2e-5)], 3)


@pytest.mark.parametrize("offset, holds", [(1e-6, True), (-1e-6, False)])
def test_spread_just_past_the_limit(offset, holds):
    placement, item = Placement(3, 0.025), corner("a", 0.0875)
    chosen = judge(placement, item)
    worst = max(chosen.spreads[tcs][chosen.code] for tcs in chosen.spreads)
    faults = judge(placement, item, limit=worst + offset).faults
    assert (not faults) == holds


def test_simulated_choice_at_the_end_of_the_range():
    outcome = judge(Placement(3, 0.025), corner("a", 0.0875))
    assert outcome.code == 7
    assert outcome.optimum["simulated"] > outcome.optimum["card"]


# INPUTS
@pytest.mark.parametrize("bits", [0, -1])
def test_no_bits_fails(bits):
    with pytest.raises(PlacementError, match="at least one bit"):
        place([corner("a", 0.08)], bits)


def test_corner_given_twice_fails():
    with pytest.raises(PlacementError, match="given twice"):
        place([corner("a", 0.08), corner("a", 0.09)], 3)


def test_no_corners_fail():
    with pytest.raises(PlacementError, match="no corners"):
        place([], 3)


@pytest.mark.parametrize("damage", ["nan", "short", "set", "gm"])
def test_garbled_corner_fails(damage):
    good = corner("a", 0.08)
    resistors, gm = dict(good.resistors), good.gm.copy()
    if damage == "nan":
        gm[3] = np.nan
    elif damage == "short":
        gm = gm[:-1]
    elif damage == "set":
        del resistors["card"]
    else:
        gm[0] = 0.0
    with pytest.raises(PlacementError):
        Corner("a", TEMPERATURES, gm, good.sensitivity, resistors)


# RB OVER THE CODES
def scaled(name, optimum, second):
    """A corner whose second material sits at 1 + second of its typical value at 27 C."""
    item = corner(name, optimum, simulated=CARD)
    item.scale = (1.0, 1.0, 1.0 + second)
    return item


@pytest.mark.parametrize("second, holds", [(0.0099 / 0.175, True), (0.0101 / 0.175, False)])
def test_rb_just_past_its_limit(second, holds):
    placement = Placement(3, 0.025)                 # range 17.5 % of Rb
    for corners in ([scaled("moved", 0.0875, second), corner("tt", 0.0875)],
                    [corner("tt", 0.0875), scaled("moved", 0.0875, second)]):
        faults = review(placement, corners)
        assert (not faults) == holds
        assert all(fault.startswith("Rb over the codes") and "moved" in fault for fault in faults)


def test_rb_against_the_hand_calculation():
    # codes 0 and 7 differ by the range times the second material's move: 0.175 x 0.1 over Rb at code 0
    assert Placement(3, 0.025).rb_moved(scaled("a", 0.0875, 0.1)) == pytest.approx(1.75)
    assert Placement(3, 0.025).rb_moved(scaled("a", 0.0875, -0.1)) == pytest.approx(1.75 / 0.9825)


def test_rb_held_by_second_material_outside_the_trim():
    # a range from zero must reach 30 %, which moves Rb by 1.05 %; units kept out of the trim shorten it
    corners = [scaled("low", 0.2, 0.03), scaled("high", 0.3, 0.03)]
    placement, outcomes = place(corners, 3)
    assert placement.fixed > 0 and not any(outcome.faults for outcome in outcomes)
    assert placement.share(1) <= 0.2 and placement.share(6) >= 0.3


@pytest.mark.parametrize("order", [0, 1])
def test_rb_out_of_reach_returns_the_least_move_with_its_faults(order):
    corners = [scaled("low", 0.2, 0.15), scaled("high", 0.37, 0.15)][::-1 if order else 1]
    placement, outcomes = place(corners, 3)
    faults = [fault for outcome in outcomes for fault in outcome.faults]
    assert faults and all(fault.startswith("Rb over the codes") for fault in faults)
    assert placement.fixed > 0
    assert all(placement.share(1) <= outcome.optimum["card"] <= placement.share(6) for outcome in outcomes)
    # a range from zero moves Rb by at least 6/5 of the span more
    assert max(placement.rb_moved(item) for item in corners) < Placement(3, 0.37 / 6).rb_moved(corners[0])


@pytest.mark.parametrize("scale", [(1.0, 1.0), (1.0, 0.0, 1.0), (1.0, float("nan"), 1.0)])
def test_garbled_scale_fails(scale):
    good = corner("a", 0.08)
    with pytest.raises(PlacementError, match="scale"):
        Corner("a", TEMPERATURES, good.gm, good.sensitivity, good.resistors, scale)


def test_ratio_weighs_each_part_by_its_own_value_at_the_corner():
    # second material 20 % up at this corner: at a 50 % share it holds 0.6 of 1.1 of Rb at 27 C
    item = corner("a", 0.1, simulated=CARD)
    item.scale = (1.0, 1.0, 1.2)
    placement = Placement(1, 0.5)           # codes 0 and 1, no fixed segment
    ratio = placement.ratio(item, 0.5, "card")
    first, second = item.resistors["card"][1], item.resistors["card"][2]
    assert ratio == pytest.approx((0.5 * first + 0.6 * second) / 1.1)
