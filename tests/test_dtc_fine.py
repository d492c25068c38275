import numpy as np
import pytest

from suisen import dtc, spice
from suisen.measure import MeasurementError
from test_benches import NS, VDD, characterise_with, even_taps, pulses, write_wrdata

PS = 1e-12

# unequal weights, so that a swapped pair of bits or a factor of 2 moves the table
WEIGHTS = np.array([0.71, 1.37, 2.83, 5.52, 11.3, 21.9, 45.1]) * PS
CURVATURE = 1.5e-3 * PS


def fine_delays(codes, base=0.0):
    codes = np.asarray(codes)
    bits = np.array([(codes >> bit) & 1 for bit in range(7)]).T
    return base + bits @ WEIGHTS + CURVATURE * codes.astype(float) ** 2


def plan_codes():
    return sorted(dtc.FINE_CODES)


def test_table_from_weights_and_curvature():
    codes = plan_codes()
    table = dtc.fine_table(codes, fine_delays(codes))
    assert table["codes"].tolist() == list(range(128))
    assert table["delays_ps"] == pytest.approx(fine_delays(np.arange(128)) / PS, abs=1e-6)
    assert table["weights_ps"] == pytest.approx(WEIGHTS / PS, abs=1e-6)
    assert table["curvature_ps"] == pytest.approx(CURVATURE / PS, abs=1e-9)
    assert table["residual_ps"] < 1e-6
    assert table["measured"].tolist() == codes


def test_table_at_single_bits_and_carries():
    codes = plan_codes()
    table = dtc.fine_table(codes, fine_delays(codes))["delays_ps"]
    assert table[1] == pytest.approx(0.71 + 1.5e-3, abs=1e-6)
    assert table[2] == pytest.approx(1.37 + 4 * 1.5e-3, abs=1e-6)
    assert table[64] - table[63] == pytest.approx(45.1 - (0.71 + 1.37 + 2.83 + 5.52 + 11.3 + 21.9)
                                                  + 1.5e-3 * (64 ** 2 - 63 ** 2), abs=1e-6)
    assert table[127] == pytest.approx(WEIGHTS.sum() / PS + 1.5e-3 * 127 ** 2, abs=1e-6)


def test_table_is_relative_to_fine_zero_in_any_order():
    codes = plan_codes()[::-1]
    table = dtc.fine_table(codes, fine_delays(codes, base=640 * PS))
    assert table["delays_ps"][0] == pytest.approx(0, abs=1e-9)
    assert table["delays_ps"] == pytest.approx(fine_delays(np.arange(128)) / PS, abs=1e-6)


def test_misfit_at_a_measured_code():
    codes = plan_codes()
    delays = fine_delays(codes)
    delays[codes.index(95)] += 0.5 * PS
    table = dtc.fine_table(codes, delays)
    assert 0.1 < table["residual_ps"] <= 0.5


def test_plan_covers_bits_and_carries():
    codes = plan_codes()
    assert len(codes) == len(set(codes)) <= 17
    assert {0, 1, 2, 4, 8, 16, 32, 64, 127, 31, 63, 95, 96} <= set(codes)


# the tap scan, then the fine codes of the table on the middle tap in the same run
EXTRA = [code for code in dtc.FINE_CODES if code not in (0, 127)]


def scan_delays(extra=EXTRA):
    taps = even_taps()
    fine = fine_delays(np.array([127, *extra]), base=taps[dtc.MID_TAP])
    return np.concatenate([[1.9 * NS], taps, [fine[0], taps[-1] + 88.9 * PS], fine[1:]])


def test_characterise_runs_the_fine_codes_after_the_taps(monkeypatch, tmp_path):
    figures, runs = characterise_with(monkeypatch, tmp_path, scan_delays(), fines=dtc.FINE_CODES)
    decks = [text for text, _ in runs]
    assert len(decks) == 1 and decks[0].count("vcode") == 12
    assert figures["taps_ps"] == pytest.approx(even_taps() / PS, abs=1e-6)
    assert figures["fine_step_ps"] == pytest.approx(fine_delays(127) / PS / 127, abs=1e-6)
    table = figures["fine"]
    assert table["measured"].tolist() == plan_codes()
    assert table["delays_ps"] == pytest.approx(fine_delays(np.arange(128)) / PS, abs=0.01)

    # the codes after the tap scan, read back from the deck's code sources
    sources = {line.split()[0]: line for line in decks[0].splitlines() if line.startswith("vcode")}
    rises = 1 * NS + np.arange(len(scan_delays())) * dtc.PERIOD
    after = rises[-len(EXTRA) - 1:-1] + dtc.CODE_CHANGE + 100 * PS
    words = np.zeros(len(after), dtype=int)
    for bit in range(12):
        points = np.array(sources[f"vcode{bit}"].split("pwl(")[1].rstrip(")").split(), dtype=float)
        words += (np.interp(after, points[0::2], points[1::2]) > VDD / 2).astype(int) << bit
    assert words.tolist() == [(dtc.MID_TAP << 7) | code for code in EXTRA]


def test_characterise_without_fine_codes_keeps_the_tap_scan(monkeypatch, tmp_path):
    figures, _ = characterise_with(monkeypatch, tmp_path, scan_delays(extra=[]), fines=(0, 127))
    assert "fine" not in figures
    assert figures["range_ps"] == pytest.approx(15 * 66 + 88.9, abs=1e-6)


def test_characterise_with_two_fine_codes_swapped(monkeypatch, tmp_path):
    delays = scan_delays()
    first, second = len(delays) - len(EXTRA) + EXTRA.index(16), len(delays) - len(EXTRA) + EXTRA.index(32)
    delays[[first, second]] = delays[[second, first]]
    figures, _ = characterise_with(monkeypatch, tmp_path, delays, fines=dtc.FINE_CODES)
    assert figures["fine"]["residual_ps"] > 1


@pytest.mark.parametrize("fines", [(0, 128), (0, -1), (0, 2.5), (0, "one")])
def test_characterise_refuses_a_fine_code_that_does_not_exist(monkeypatch, tmp_path, fines):
    with pytest.raises(MeasurementError):
        characterise_with(monkeypatch, tmp_path, scan_delays(), fines=fines)


def test_characterise_of_a_run_short_of_a_fine_edge_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError):
        characterise_with(monkeypatch, tmp_path, scan_delays()[:-1], fines=dtc.FINE_CODES)


@pytest.mark.parametrize("case", ["none", "nan", "short", "text", "no_zero", "bits_only", "twice", "range",
                                  "fraction", "falling"])
def test_garbled_or_missing_delays_fail(case):
    codes = plan_codes()
    delays = list(fine_delays(codes))
    if case == "none":
        delays = None
    elif case == "nan":
        delays[3] = float("nan")
    elif case == "short":
        delays = delays[:-1]
    elif case == "text":
        delays[2] = "garbled"
    elif case == "no_zero":
        codes, delays = codes[1:], delays[1:]
    elif case == "bits_only":
        codes = [0, 1, 2, 4, 8, 16, 32, 64]
        delays = list(fine_delays(codes))
    elif case == "twice":
        codes = codes[:-1] + [codes[0]]
    elif case == "range":
        codes = codes[:-1] + [128]
    elif case == "fraction":
        codes = codes[:-1] + [112.5]
    elif case == "falling":
        delays = list(-fine_delays(codes))
    with pytest.raises(MeasurementError):
        dtc.fine_table(codes, delays)
