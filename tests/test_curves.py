import pytest

from sweeps import curves


def ramp(times, start, end, low, high, width=0.1e-9):
    values = []
    for time in times:
        if time <= start:
            values.append(low)
        elif time < start + width:
            values.append(low + (high - low) * (time - start) / width)
        elif end is None or time <= end:
            values.append(high)
        elif time < end + width:
            values.append(high - (high - low) * (time - end) / width)
        else:
            values.append(low)
    return values


def reads(q_first, q_second):
    """Two reads at 10 and 20 ns; Q3 falls q_first after the first edge and rises q_second after the second."""
    times = [index * 0.01e-9 for index in range(3000)]
    vectors = {
        "v(clk)": [a + b for a, b in zip(ramp(times, 10e-9, 15e-9, 0, 1.08), ramp(times, 20e-9, 25e-9, 0, 1.08))],
        "v(xdut.sae)": [a + b for a, b in zip(ramp(times, 11.3e-9, 13e-9, 0, 1.08), ramp(times, 21.3e-9, 23e-9, 0, 1.08))],
        "v(xdut.xbit3.dl)": [1.08 - 0.2 * min(1, max(0, (time % 10e-9 - 0.5e-9) / 1e-9)) for time in times],
        "v(xdut.xbit3.dlb)": [1.08] * len(times),
        "v(q3)": [1.08 - a + b for a, b in zip(ramp(times, 10e-9 + q_first, None, 0, 1.08),
                                               ramp(times, 20e-9 + q_second, None, 0, 1.08))],
    }
    return times, vectors


@pytest.mark.parametrize("first, second, edge", [(2.6e-9, 2.2e-9, 10e-9), (2.2e-9, 2.6e-9, 20e-9)])
def test_slowest_read_picks_the_later_q(first, second, edge):
    times, vectors = reads(first, second)
    found_edge, sae, split, q_time = curves.slowest_read(times, vectors)
    assert found_edge == pytest.approx(edge + 0.05e-9, abs=2e-12)
    assert q_time - found_edge == pytest.approx(2.6e-9, abs=5e-12)
    assert sae == pytest.approx(edge + 1.35e-9, abs=2e-12)
    assert split == pytest.approx(0.17, abs=0.003)


def test_q_that_never_moves_fails():
    times, vectors = reads(2.2e-9, 2.6e-9)
    vectors["v(q3)"] = [0.0] * len(times)
    with pytest.raises(curves.CurvesError, match="never moves"):
        curves.slowest_read(times, vectors)


def test_q_moving_without_sae_fails():
    times, vectors = reads(2.2e-9, 2.6e-9)
    vectors["v(xdut.sae)"] = [0.0] * len(times)
    with pytest.raises(curves.CurvesError, match="no SAE"):
        curves.slowest_read(times, vectors)
