import pytest

from roctane.loop import reference
from roctane.loop.models import ParameterError

POINTS = 2 ** 16


@pytest.mark.parametrize("bits", (6, 10))
@pytest.mark.parametrize("osr", (16, 32))
def test_plain_quantizer_meets_equation_2_14(bits, osr):
    result = reference.check(0, bits, osr, n_points=POINTS)
    assert result.measured_db == pytest.approx(result.formula_db, abs=0.5)


@pytest.mark.parametrize("order, bits, osr", [(1, 6, 16), (1, 10, 32), (2, 6, 32), (2, 10, 16)])
def test_shaped_loop_meets_the_derived_form(order, bits, osr):
    result = reference.check(order, bits, osr, n_points=POINTS)
    assert result.measured_db == pytest.approx(result.formula_db, abs=0.5)
    # the printed 3.7 sits 9.03 dB lower, far outside the tolerance
    assert result.measured_db - result.printed_db == pytest.approx(9.03, abs=0.5)


def test_full_scale_of_a_mid_rise_quantizer():
    # 4 levels over +/- 0.9 V: a step of 0.6 V, and a sine of 2 steps fills it
    assert reference.full_scale(2) == pytest.approx(1.2)


def test_busy_tones_peak_where_asked():
    record = reference.busy_record(4096, 0.3, seed=5)
    assert abs(record).max() == pytest.approx(0.3)


@pytest.mark.parametrize("order, bits, osr, message", [
    (0, 1, 16, "bits"), (0, 17, 16, "bits"), (0, 6.0, 16, "bits"),
    (0, 6, 3, "oversampling"), (0, 6, 16.0, "oversampling"), (-1, 6, 16, "order"),
])
def test_garbled_checks_are_refused(order, bits, osr, message):
    with pytest.raises(ParameterError, match=message):
        reference.check(order, bits, osr, n_points=1024)


@pytest.mark.parametrize("name, osr", reference.REFERENCE_LOOPS)
def test_reference_loops_against_their_linear_ntf(name, osr):
    """A second calculation for the loops of the two references: in-band noise from the NTF of the algebra."""
    measured, expected = reference.against_ntf(name, osr, n_points=POINTS)
    assert measured == pytest.approx(expected, abs=1.0)
