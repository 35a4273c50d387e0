"""Short tests of mbar.measure.quiescent (review R15): the quiescent current is a figure
only on a live circuit; a dead reference, a VOUT off 1.2 V or a window outside the run
fails."""

import numpy as np
import pytest

from mbar.measure import MeasureError, quiescent

T = np.linspace(0, 1e-3, 2001)
WIN = (0.9e-3, 1e-3)


def flat(v):
    return np.full_like(T, v)


def live(iq=4.5e-6, vout=1.2, ibc=0.55, ibp=0.50):
    return T, flat(iq), flat(vout), {"ibc": flat(ibc), "ibp": flat(ibp)}


def test_known_current():
    t, i, v, refs = live(iq=4.5e-6)
    got = quiescent(t, i, v, refs, *WIN)
    assert got["iq_a"] == pytest.approx(4.5e-6, rel=1e-9)
    assert got["vout_v"] == pytest.approx(1.2)
    assert got["refs"] == {"ibc": pytest.approx(0.55), "ibp": pytest.approx(0.50)}


def test_mean_is_over_the_window_only():
    # 20 uA before the window, 4 uA in it: a mean over the whole run would read about 5.6 uA
    t, _, v, refs = live()
    i = np.where(T < 0.9e-3, 20e-6, 4e-6)
    assert quiescent(t, i, v, refs, *WIN)["iq_a"] == pytest.approx(4e-6, rel=1e-3)


def test_dead_reference_fails():
    # The reference stuck off: bias legs dead, the dividers' 1.2 uA alone would pass 20 uA.
    t, i, v, _ = live(iq=1.2e-6)
    with pytest.raises(MeasureError, match="reference is not up"):
        quiescent(t, i, v, {"ibc": flat(0.002), "ibp": flat(0.001)}, *WIN)


@pytest.mark.parametrize("ibc, ibp", [(0.55, 0.01), (0.01, 0.55)])
def test_one_dead_leg_fails_in_either_order(ibc, ibp):
    t, i, v, _ = live()
    with pytest.raises(MeasureError, match="not up"):
        quiescent(t, i, v, {"ibc": flat(ibc), "ibp": flat(ibp)}, *WIN)


@pytest.mark.parametrize("vout", [1.189, 1.211, 0.0])
def test_vout_off_its_point_fails(vout):
    t, i, _, refs = live()
    with pytest.raises(MeasureError, match="VOUT"):
        quiescent(t, i, flat(vout), refs, *WIN)


@pytest.mark.parametrize("vout", [1.1905, 1.2095])
def test_vout_within_10_mv_passes(vout):
    t, i, _, refs = live()
    assert quiescent(t, i, flat(vout), refs, *WIN)["vout_v"] == pytest.approx(vout)


def test_no_reference_nodes_fails():
    t, i, v, _ = live()
    with pytest.raises(MeasureError, match="no reference node"):
        quiescent(t, i, v, {}, *WIN)


def test_truncated_run_fails():
    t, i, v, refs = live()
    cut = T <= 0.95e-3
    with pytest.raises(MeasureError, match="outside the run"):
        quiescent(t[cut], i[cut], v[cut], {k: w[cut] for k, w in refs.items()}, *WIN)


def test_garbled_input_fails():
    t, i, v, refs = live()
    i = i.copy()
    i[1990] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        quiescent(t, i, v, refs, *WIN)
    with pytest.raises(MeasureError):
        quiescent(t, i[:-5], v, refs, *WIN)
