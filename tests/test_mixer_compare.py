import math
import os

import pytest

from dhatura_sizer.mixer import compare

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]
WORKERS = int(os.environ.get("COMPARE_WORKERS", "2"))


# The parts share one folder, so that the switch tables are made once; each part has its own run folders.

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("mixer_compare")


def run(folder, part):
    found = compare.run(CORNERS, folder, workers=WORKERS, parts=(part,))
    print()
    print(compare.table(found))
    return found


@pytest.fixture(scope="module")
def conversion(folder):
    return run(folder, "conversion")


@pytest.fixture(scope="module")
def noise(folder):
    return run(folder, "noise")


@pytest.fixture(scope="module")
def two_tones(folder):
    return run(folder, "two tones")


def report(name, case, key):
    print(f"{name}: {key} {case['predicted'][key]:.2f} predicted, {case['simulated'][key]:.2f} in ngspice")


# THE EQUATIONS AGAINST NGSPICE ON THE IDEALISED NETLIST

@pytest.mark.parametrize("corner", CORNERS)
def test_conversion_gain_against_ngspice(conversion, corner):
    report(corner, conversion[corner], "conv_gain_db")
    assert compare.misses(conversion[corner], ("conv_gain_db",)) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_figure_against_ngspice(noise, corner):
    report(corner, noise[corner], "nf_dsb_db")
    assert compare.misses(noise[corner], ("nf_dsb_db",)) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_iip3_against_ngspice(two_tones, corner):
    report(corner, two_tones[corner], "iip3_dbm")
    assert compare.misses(two_tones[corner], ("iip3_dbm",)) == []


# BOUNDS, JUST INSIDE AND JUST PAST

def synthetic(key, pair):
    return dict(predicted={key: pair[0]}, simulated={key: pair[1]})


@pytest.mark.parametrize("key, inside, past, label", [
    ("conv_gain_db", (5.0, 4.01), (5.0, 3.99), "gain"),
    ("nf_dsb_db", (4.0, 3.01), (4.0, 2.99), "NF"),
    ("iip3_dbm", (8.0, 5.01), (8.0, 4.99), "IIP3"),
])
def test_each_bound_in_both_senses(key, inside, past, label):
    for pair in (inside, inside[::-1]):
        assert compare.misses(synthetic(key, pair), (key,)) == []
    for pair in (past, past[::-1]):
        found = compare.misses(synthetic(key, pair), (key,))
        assert len(found) == 1 and found[0].startswith(f"{label} off by")


@pytest.mark.parametrize("key", list(compare.BOUNDS))
def test_a_missing_figure_is_a_miss(key):
    assert compare.misses(dict(predicted={key: 5.0}, simulated={}), (key,)) != []
    assert compare.misses(synthetic(key, (5.0, math.nan)), (key,)) != []


def test_an_unknown_part_fails(tmp_path):
    with pytest.raises(compare.ComparisonError, match="no part"):
        compare.simulate("tt", tmp_path, parts=("sp",))


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(compare.ngspice.SimulationError, match="no corner"):
        compare.run(["nocorner"], tmp_path)
