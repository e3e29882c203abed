"""Tone and bin plan of the chain testbench."""

from model.bins import BinPlan


def test_every_tone_is_a_whole_bin_of_the_window():
    plan = BinPlan()
    assert plan.rf_bin(1, 2) == 66 and plan.rf_bin(3, 3) == 195 and plan.rf_bin(5, 5) == 325
    assert abs(plan.window_s * plan.rf_hz(3, 3) - 195) < 1e-9
    assert abs(plan.bin_hz - 5.46875e6) < 1e-3


def test_odd_order_products_and_harmonics_miss_the_tone_bins():
    assert BinPlan().collisions(orders=(3, 4, 5, 6, 7, 8, 9)) == []


def test_the_earlier_plan_is_caught():
    # wanted on bin 2, third on 6 and fifth on 4 puts 3*wanted and wanted+third-fifth on tone bins
    hits = BinPlan(wanted=2, third=6, fifth=4).collisions(orders=(3,))
    assert ("3*wanted", "third") in hits
    assert ("wanted+third-fifth", "fifth") in hits


def test_second_order_products_that_rely_on_differential_symmetry():
    # bins 2, 3 and 5 sum pairwise onto each other; only the differential circuit keeps them off
    hits = sorted(BinPlan().collisions(orders=(2,)))
    assert hits == sorted([("wanted+third", "fifth"), ("wanted-fifth", "third"), ("third-fifth", "wanted")])
