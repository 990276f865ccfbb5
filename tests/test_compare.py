import math
import os

import pytest

from dhatura_sizer.lna import compare, idealised

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]
CASES = [(corner, quality) for corner in CORNERS for quality in idealised.QUALITIES]
WORKERS = int(os.environ.get("COMPARE_WORKERS", "2"))


# The small-signal cases run first and the two-tone cases only when a test asks for them, so that
# `make check-sizer` (with -x) stops on a broken NF before the long transients.

def run(tmp_path_factory, part):
    found = compare.run(CORNERS, idealised.QUALITIES, tmp_path_factory.mktemp("compare"), workers=WORKERS,
                        parts=(part,))
    print()
    print(compare.table(found))
    return found


@pytest.fixture(scope="module")
def small_signal(tmp_path_factory):
    return run(tmp_path_factory, "small-signal")


@pytest.fixture(scope="module")
def two_tones(tmp_path_factory):
    return run(tmp_path_factory, "two tones")


IDS = [compare.case_name(*case) for case in CASES]


def report(case, keys, label):
    ours, theirs = case["predicted"], case["simulated"]
    print(f"{label}: " + ", ".join(f"{key} {ours[key]:.2f} predicted, {theirs[key]:.2f} in ngspice" for key in keys))


# THE EQUATIONS AGAINST NGSPICE ON THE IDEALISED NETLIST

@pytest.mark.parametrize("corner, quality", CASES, ids=IDS)
def test_gain_s11_and_nf_against_ngspice(small_signal, corner, quality):
    case = small_signal[(corner, quality)]
    report(case, ("s21_db", "s11_db", "nf_db"), compare.case_name(corner, quality))
    assert compare.misses(case) == []


@pytest.mark.parametrize("corner, quality", CASES, ids=IDS)
def test_noise_terms_against_ngspice(small_signal, corner, quality):
    case = small_signal[(corner, quality)]
    for name, value in case["predicted"]["nf_terms"].items():
        print(f"{compare.case_name(corner, quality)} {name}: {value:.4f} predicted, "
              f"{case['simulated']['nf_terms'][name]:.4f} in ngspice")
    assert compare.term_misses(case) == []


@pytest.mark.parametrize("corner, quality", CASES, ids=IDS)
def test_iip3_against_ngspice(two_tones, corner, quality):
    case = two_tones[(corner, quality)]
    report(case, ("iip3_dbm",), compare.case_name(corner, quality))
    assert compare.misses(case) == []


# BOUNDS, JUST INSIDE AND JUST PAST

def synthetic(s21=(18.0, 18.0), s11=(-15.0, -15.0), nf=(2.5, 2.5), iip3=(-10.0, -10.0), terms=None):
    terms = terms or ({"M1": 0.2, "M2": 0.05}, {"M1": 0.2, "M2": 0.05, "output side": 0.001})
    return dict(predicted=dict(s21_db=s21[0], s11_db=s11[0], nf_db=nf[0], iip3_dbm=iip3[0], nf_terms=terms[0]),
                simulated=dict(s21_db=s21[1], s11_db=s11[1], nf_db=nf[1], iip3_dbm=iip3[1], nf_terms=terms[1]))


@pytest.mark.parametrize("figure, inside, past, label", [
    ("s21", (18.0, 16.51), (18.0, 16.49), "gain"),
    ("s11", (-15.0, -12.01), (-15.0, -11.99), "S11"),
    ("nf", (2.5, 2.01), (2.5, 1.99), "NF"),
    ("iip3", (-10.0, -11.99), (-10.0, -12.01), "IIP3"),
])
def test_each_bound_in_both_senses(figure, inside, past, label):
    for flip in (False, True):
        order = (lambda pair: pair[::-1]) if flip else (lambda pair: pair)
        assert compare.misses(synthetic(**{figure: order(inside)})) == []
        found = compare.misses(synthetic(**{figure: order(past)}))
        assert len(found) == 1 and found[0].startswith(f"{label} off by")


def test_a_missing_figure_is_a_miss():
    assert compare.misses(synthetic(nf=(math.nan, 2.5))) != []


def test_noise_term_off_by_a_factor_of_two():
    excess = 10 ** 0.25 - 1  # F - 1 at 2.5 dB
    inside = ({"M1": 0.2 * 1.99}, {"M1": 0.2})
    past = ({"M1": 0.2 * 2.01}, {"M1": 0.2})
    assert compare.term_misses(synthetic(terms=inside)) == []
    assert compare.term_misses(synthetic(terms=past)) != []
    assert compare.term_misses(synthetic(terms=(past[1], past[0]))) != []
    small = ({"M1": 0.09 * excess}, {"M1": 0.01 * excess})
    assert compare.term_misses(synthetic(terms=small)) == []


def test_an_unmatched_noise_term_fails():
    with pytest.raises(compare.ComparisonError):
        compare.term_misses(synthetic(terms=({"gate feed": 0.2}, {"M1": 0.2})))


def test_a_noise_generator_with_no_term_fails():
    with pytest.raises(compare.ComparisonError, match="belongs to no term"):
        compare.noise_terms({"noise_gain": 10.0, "onoise_rstray_thermal": 1e-9})


def test_no_noise_generators_fail():
    with pytest.raises(compare.ComparisonError, match="no noise generators"):
        compare.noise_terms({"noise_gain": 10.0})
