import math

import pytest

from measure import low_gain_records, model_records
from measure.waveform import MeasurementError

DECK = "xen bias_en rf_en low_gain 0 venmix_enables\nxdut rfin lna_out venmix\n"


# MODE
@pytest.mark.parametrize("low_gain", [0, 1])
def test_deck_takes_the_mode(low_gain):
    deck = low_gain_records.in_mode(DECK, low_gain)
    assert f"venmix_enables low_gain={low_gain}\n" in deck
    assert deck.count("venmix_enables") == 1


@pytest.mark.parametrize("deck", ["xen bias_en rf_en low_gain 0 venmix_enables low_gain=1\n", DECK + DECK])
def test_deck_without_exactly_one_plain_fixture_fails(deck):
    with pytest.raises(MeasurementError):
        low_gain_records.in_mode(deck, 1)


# CUBIC
def test_cubic_intercept_of_a_known_ratio():
    # Two tones of A each give IM3 = (3/4) |a3| A^3 against a1 A, equal where A^2 = (4/3) |a1/a3|
    ratio = -4.0 / 3.0 / 0.1
    amplitude_squared = 0.1
    assert low_gain_records.cubic_iip3_dbm(ratio) == pytest.approx(10 * math.log10(amplitude_squared / 100 / 1e-3))


@pytest.mark.parametrize("ratio", [0.0, 2.5])
def test_expanding_cubic_fails(ratio):
    with pytest.raises(MeasurementError):
        low_gain_records.cubic_iip3_dbm(ratio)


# NOTE
def test_note_lists_every_level_and_the_failures():
    good = {"pin_dbm": -30.0, "fund_dbv": -35.0, "im3_dbv": -95.0, "im3_side": "upper", "iip3_dbm": 0.1,
            "iip3_lower_dbm": 0.3, "iip3_upper_dbm": 0.1, "failure": "",
            "sides": {"lower": (-35.0, -95.4), "upper": (-35.0, -95.0)}}
    higher = dict(good, pin_dbm=-25.0, iip3_dbm=0.0, iip3_upper_dbm=0.0,
                  sides={"lower": (-30.0, -80.4), "upper": (-30.0, -80.0)})
    failed = model_records.failed_level(-20.0, "ngspice did not finish")
    lna = {mode: {"gain_db": 10.0, "a1": 3.16, "a3": -40.0, "iip3_dbm": 0.5} for mode in ("high", "low")}
    text = low_gain_records.note([good, higher, failed], lna, {"corner": "tt", "date": "2026-12-25",
                                                                "core": "extracted"})
    assert "| -25 | 0.30 | 0.00 | 3.00 |" in text
    assert "| -20 | failed | failed |" in text
    assert "- -20 dBm: ngspice did not finish" in text
    assert "| low gain | 10.00 |" in text


def test_record_outside_typical_fails(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_CORNER", "ss_hot")):
        monkeypatch.setenv(name, value)
    assert low_gain_records.main(["--records", str(tmp_path)]) == 1
