import numpy as np
import pytest

from sram10t.butterfly import Butterfly, hold_snm, lobes, write_margin

from cases.butterflies import hold_cases, write_cases

HOLD = [case for base in hold_cases() for case in (base, base.mirrored())]
WRITE = write_cases()


def butterfly(case):
    return Butterfly.from_curves(case.q, case.qb_of_q, case.qb, case.q_of_qb)


@pytest.mark.parametrize("case", HOLD, ids=lambda case: case.name)
def test_hold_lobes(case):
    found = lobes(butterfly(case))
    assert found.zero == pytest.approx(case.zero, abs=case.tolerance)
    assert found.one == pytest.approx(case.one, abs=case.tolerance)
    assert hold_snm(butterfly(case)) == pytest.approx(min(case.zero, case.one), abs=case.tolerance)


@pytest.mark.parametrize("case", HOLD, ids=lambda case: case.name)
def test_sweep_order(case):
    """Sweeps that run downward give the same squares."""
    reversed_case = Butterfly.from_curves(case.q[::-1], case.qb_of_q[::-1], case.qb[::-1], case.q_of_qb[::-1])
    assert lobes(reversed_case) == pytest.approx(lobes(butterfly(case)), abs=1e-12)


@pytest.mark.parametrize("case, written, margin", WRITE, ids=lambda item: getattr(item, "name", str(item)))
def test_write_margin(case, written, margin):
    assert write_margin(butterfly(case), written) == pytest.approx(margin, abs=case.tolerance)
    found = lobes(butterfly(case))
    assert (found.zero, found.one) == pytest.approx((case.zero, case.one), abs=case.tolerance)


def test_write_of_a_held_state():
    """Writing the state that the lobe already holds reads as minus the other lobe."""
    case = hold_cases()[0]
    assert write_margin(butterfly(case), 0) == pytest.approx(-case.one, abs=case.tolerance)
    assert write_margin(butterfly(case), 1) == pytest.approx(-case.zero, abs=case.tolerance)


def test_monostable_hold_is_negative():
    case = WRITE[0][0]
    assert hold_snm(butterfly(case)) == pytest.approx(-0.05, abs=case.tolerance)


def test_written_value():
    with pytest.raises(ValueError):
        write_margin(butterfly(HOLD[0]), 2)


@pytest.mark.parametrize("curves, message", [
    (([0, 0.4, 0.8], [0.8, 1.3, 0.0], [0, 0.8], [0.8, 0.0]), "monotonically"),
    (([0, 0.8], [0.8, np.nan], [0, 0.8], [0.8, 0.0]), "finite"),
    (([0, 0.8], [0.8, 0.0, 0.0], [0, 0.8], [0.8, 0.0]), "equal"),
    (([0.0, 0.1], [0.8, 0.8], [0.0, 0.1], [0.8, 0.8]), "share no"),
])
def test_bad_curves(curves, message):
    with pytest.raises(ValueError, match=message):
        Butterfly.from_curves(*curves)
