# ----------------------------------------------------------------------
# test_profile.py   Run-time profile statistics and bench settings
# ----------------------------------------------------------------------

import pytest

from scurel import profile

RUSAGE = """Total iterations = 19240
Transient iterations = 18911
Circuit Equations = 377
Transient timepoints = 5500
Accepted timepoints = 5500
Rejected timepoints = 12
Total analysis time (seconds) = 38.2987
Matrix load time = 34.0627
Matrix factor time = 2.20475
Matrix solve time = 0.547297
Transient iterations for the last time point = 0
"""


def test_statistics_of_a_run():
    found = profile.statistics(RUSAGE)
    assert found["analysis_s"] == pytest.approx(38.2987)
    assert found["points"] == 5500 and found["rejected"] == 12
    assert found["iterations"] == 18911
    assert found["load_s"] + found["factor_s"] + found["solve_s"] < found["analysis_s"]


@pytest.mark.parametrize("edit", [lambda text: text.replace("Matrix load time = 34.0627\n", ""),
                                  lambda text: text + "Total analysis time (seconds) = 1.0\n",
                                  lambda text: text.replace("= 5500\nAccepted", "= many\nAccepted")])
def test_missing_repeated_or_garbled_statistic_fails(edit):
    with pytest.raises(profile.ProfileError):
        profile.statistics(edit(RUSAGE))


def test_bench_parameters_of_the_response_bench():
    values = profile.bench_parameters()
    assert set(values) == {"window", "span", "tmax", "rtol"}


def test_bench_without_a_parameter_fails(tmp_path):
    deck = tmp_path / "response.sp"
    deck.write_text("title\n.param window = 52.5n\n.param span = 50n\n.param tmax = 20p\n")
    with pytest.raises(profile.ProfileError, match="rtol"):
        profile.bench_parameters(deck)
