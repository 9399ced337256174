import numpy as np
import pytest

import trim_search
from measure import MeasureError
from test_measure import square


def clock(freq, stop, delay):
    return square(freq, stop + 1e-12, edge=2e-9, step=0.5e-9, delay=delay)


# first edge just after SETTLE, and just before it, so the read starts almost a period later
@pytest.mark.parametrize("delay", [trim_search.SETTLE + 1e-9, trim_search.SETTLE - 3e-9, 0.0])
def test_read_at_the_lowest_frequency(delay):
    time, value = clock(6.2e6, trim_search.STOP, delay % (1 / 6.2e6))
    assert trim_search.settled_frequency(time, value, 1.8) == pytest.approx(6.2e6, rel=1e-3)


@pytest.mark.parametrize("freq", [6.27e6, 8.0e6, 10.2e6])
def test_read_across_the_trim_range(freq):
    time, value = clock(freq, trim_search.STOP, 0.0)
    assert trim_search.settled_frequency(time, value, 1.8) == pytest.approx(freq, rel=1e-3)


def test_window_holds_the_periods_at_the_lowest_frequency():
    assert trim_search.STOP >= trim_search.SETTLE + (trim_search.PERIODS + 1) / 6.2e6


def test_read_fails_for_a_run_that_stops_early():
    # a 6.2 MHz ring whose first counted edge comes a period late loses its last one
    time, value = clock(6.2e6, trim_search.STOP - 100e-9, trim_search.SETTLE - 3e-9)
    with pytest.raises(MeasureError):
        trim_search.settled_frequency(time, value, 1.8)
    # an 8 MHz ring that stopped early fails as well, though its edges would fit
    time, value = clock(8e6, trim_search.STOP - 100e-9, 0.0)
    with pytest.raises(MeasureError):
        trim_search.settled_frequency(time, value, 1.8)


def test_read_fails_for_a_ring_below_the_window():
    time, value = clock(5.8e6, trim_search.STOP, trim_search.SETTLE - 3e-9)
    with pytest.raises(MeasureError):
        trim_search.settled_frequency(time, value, 1.8)


def test_read_fails_without_edges():
    time = np.arange(0, trim_search.STOP, 1e-9)
    with pytest.raises(MeasureError):
        trim_search.settled_frequency(time, np.full_like(time, 1.8), 1.8)
