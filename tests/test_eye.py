import numpy as np
import pytest

from borlume import eye, stimulus

UI = stimulus.UNIT_INTERVAL
BITS = stimulus.pattern_bits()


def nrz(bits, high=0.1, low=-0.1, delay=1.37 * UI, rise=0.2 * UI, rise_shift=0.0,
        levels=None, points=100):
    """Linear-edged NRZ; each edge starts at its bit boundary plus the delay.

    A rising edge starts rise_shift later than a falling one. levels, where
    given, sets each bit's own settled value.
    """
    if levels is None:
        levels = np.where(np.asarray(bits) == 1, high, low)
    times = [0.0]
    values = [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        start = index * UI + delay + (rise_shift if levels[index] > levels[index - 1] else 0.0)
        times += [start, start + rise]
        values += [levels[index - 1], levels[index]]
    end = len(levels) * UI + delay + UI
    times.append(end)
    values.append(levels[-1])
    grid = np.linspace(0.0, end, len(levels) * points)
    return grid, np.interp(grid, times, values)


def test_clean_eye_has_full_height_and_width():
    time, value = nrz(BITS)
    height, width = eye.measure(time, value, BITS, UI)
    assert height == pytest.approx(0.200, abs=1e-3)
    assert width == pytest.approx(1.0, abs=0.01)


def test_height_scales_with_amplitude():
    time, value = nrz(BITS, high=0.05, low=-0.05)
    height, _ = eye.measure(time, value, BITS, UI)
    assert height == pytest.approx(0.100, abs=1e-3)


def test_late_rising_edges_close_the_width():
    time, value = nrz(BITS, rise_shift=0.15 * UI)
    height, width = eye.measure(time, value, BITS, UI)
    assert width == pytest.approx(0.85, abs=0.01)
    assert height == pytest.approx(0.200, abs=1e-3)


@pytest.mark.parametrize("high, low", [(0.15, -0.05), (0.05, -0.15)])
def test_offset_eye_moves_crossings_either_way(high, low):
    # slow edges cross zero at 1/4 and 3/4 of the edge, so the width loses half an edge
    time, value = nrz(BITS, high=high, low=low, rise=0.5 * UI)
    height, width = eye.measure(time, value, BITS, UI)
    assert height == pytest.approx(0.200, abs=1e-3)
    assert width == pytest.approx(0.75, abs=0.01)


def test_inverted_data_is_a_closed_eye():
    time, value = nrz(BITS)
    height, width = eye.measure(time, -value, BITS, UI)
    assert height < 0
    assert width == 0.0


def weak_bit_levels(position, bit_value, factor):
    levels = np.where(BITS == 1, 0.1, -0.1)
    candidates = np.flatnonzero(BITS == bit_value)
    candidates = candidates[candidates > eye.SKIP_BITS + 4]
    target = candidates[0] if position == "early" else candidates[-8]
    levels[target] *= factor
    return levels


@pytest.mark.parametrize("position", ["early", "late"])
@pytest.mark.parametrize("bit_value", [1, 0])
def test_one_weak_bit_sets_the_height_wherever_it_lies(position, bit_value):
    time, value = nrz(BITS, levels=weak_bit_levels(position, bit_value, 0.4), rise=0.05 * UI)
    height, _ = eye.measure(time, value, BITS, UI)
    assert height == pytest.approx(0.140, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worse_of_two_weak_bits_wins_in_either_order(first, second):
    levels = np.where(BITS == 1, 0.1, -0.1)
    ones = np.flatnonzero(BITS == 1)
    ones = ones[ones > eye.SKIP_BITS + 4]
    levels[ones[0]] *= first
    levels[ones[-8]] *= second
    time, value = nrz(BITS, levels=levels, rise=0.05 * UI)
    height, _ = eye.measure(time, value, BITS, UI)
    assert height == pytest.approx(0.130, abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(eye.EyeError):
        eye.read_waveform(str(tmp_path / "absent.dat"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "eye.dat"
    path.write_text("0.0 0.1\n1e-9 oops\n")
    with pytest.raises(eye.EyeError):
        eye.read_waveform(str(path))


def test_extra_columns_fail(tmp_path):
    path = tmp_path / "eye.dat"
    path.write_text("0.0 0.1 0.0 0.2\n1e-9 0.1 1e-9 0.2\n")
    with pytest.raises(eye.EyeError):
        eye.read_waveform(str(path))


def test_nan_fails(tmp_path):
    path = tmp_path / "eye.dat"
    path.write_text("0.0 0.1\n1e-9 nan\n2e-9 0.1\n")
    with pytest.raises(eye.EyeError):
        eye.read_waveform(str(path))


def test_short_record_fails():
    time, value = nrz(BITS)
    keep = time < 100 * UI
    with pytest.raises(eye.EyeError):
        eye.measure(time[keep], value[keep], BITS, UI)


def test_command_prints_both_figures(tmp_path, capsys):
    time, value = nrz(BITS, high=0.06, low=-0.06)
    path = tmp_path / "eye.dat"
    np.savetxt(path, np.column_stack([time, value]))
    assert eye.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eye_height_mv"]) == pytest.approx(120.0, abs=1.0)
    assert float(printed["eye_width_ui"]) == pytest.approx(1.0, abs=0.01)


def test_command_fails_on_missing_waveform(tmp_path):
    assert eye.main([str(tmp_path / "absent.dat")]) != 0
