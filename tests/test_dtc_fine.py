import numpy as np
import pytest

from suisen import dtc
from suisen.measure import MeasurementError

PS = 1e-12

# unequal weights, so that a swapped pair of bits or a factor of 2 moves the table
WEIGHTS = np.array([0.71, 1.37, 2.83, 5.52, 11.3, 21.9, 45.1]) * PS
CURVATURE = 1.5e-3 * PS


def fine_delays(codes, base=0.0):
    codes = np.asarray(codes)
    bits = np.array([(codes >> bit) & 1 for bit in range(7)]).T
    return base + bits @ WEIGHTS + CURVATURE * codes.astype(float) ** 2


def plan_codes():
    return sorted({code for deck in dtc.FINE_DECKS for code in deck})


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
    for deck in dtc.FINE_DECKS:
        assert deck[0] == 0
    codes = set(plan_codes())
    assert {0, 1, 2, 4, 8, 16, 32, 64, 127, 31, 63, 95, 96} <= codes
    assert sum(len(deck) + 1 for deck in dtc.FINE_DECKS) <= 24


def test_transfer_takes_each_deck_against_its_own_fine_zero(monkeypatch):
    def deck_delays(header, netlist, folder, fines, name):
        base = 600 * PS if name.endswith("0") else 605 * PS
        return fine_delays(list(fines), base)
    monkeypatch.setattr(dtc, "fine_delays", deck_delays)
    table = dtc.fine_transfer("h", "n", "folder", workers=1)
    assert table["delays_ps"] == pytest.approx(fine_delays(np.arange(128)) / PS, abs=1e-6)


def test_transfer_fails_on_a_short_deck(monkeypatch):
    monkeypatch.setattr(dtc, "fine_delays", lambda header, netlist, folder, fines, name: fine_delays(list(fines))[:-1])
    with pytest.raises(MeasurementError):
        dtc.fine_transfer("h", "n", "folder", workers=1)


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
