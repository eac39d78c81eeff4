# ---------------------------------------------------------------------------------------------
# test_scarp.py: the measurement code on records of known figures
# ---------------------------------------------------------------------------------------------
"""The measurement code (scarp) on tests/make_cases.py's records, and on bad records."""

import json
from pathlib import Path

import numpy as np
import pytest

import scarp
from scarp.fft import harmonic_dbc, spur_below_fs_db

CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    expected = json.loads((CASES / f"{name}.json").read_text())
    rows = [line.split() for line in (CASES / f"{name}.txt").read_text().splitlines() if not line.startswith("#")]
    if len(rows[0]) == 2:
        return np.array([float(r[0]) for r in rows]), np.array([int(r[1]) for r in rows]), expected
    return None, np.array([int(r[0]) for r in rows]), expected


@pytest.mark.parametrize("name", ["sine_ideal_4096", "sine_noise_4096", "sine_hd3_4096", "sine_32_edge"])
def test_sndr_of_known_records(name):
    _, codes, expected = load(name)
    figures = scarp.spectrum_figures(codes, expected["cycles"])
    assert figures["sndr_db"] == pytest.approx(expected["sndr_db"], abs=expected["tol_db"])
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02)
    if "sfdr_db" in expected:
        assert figures["sfdr_db"] == pytest.approx(expected["sfdr_db"], abs=0.5)


@pytest.mark.parametrize("name", ["dnl_wide_code", "dnl_missing_code"])
def test_dnl_of_known_records(name):
    _, codes, expected = load(name)
    found = scarp.code_density(codes, stimulus=expected["stimulus"])
    for code, dnl in expected["dnl"].items():
        assert found["dnl"][int(code) - 1] == pytest.approx(dnl, abs=expected["tol"])  # dnl[0] is code 1
    others = np.delete(found["dnl"], [int(code) - 1 for code in expected["dnl"]])
    assert np.max(np.abs(others)) < expected["tol"]
    assert found["missing"] == expected["missing"]


def test_ramp_density_is_flat():
    ramp = np.repeat(np.arange(256), 20)
    found = scarp.code_density(ramp, stimulus="ramp")
    assert found["dnl_max"] < 1e-9 and found["inl_max"] < 1e-9 and found["missing"] == []


def test_gain_error_of_known_record():
    volts, codes, expected = load("dc_gain_2pct")
    fit = scarp.best_fit(volts, codes)
    assert fit["gain_err_pct"] == pytest.approx(expected["gain_err_pct"], abs=expected["tol_pct"])
    assert fit["fit_err_lsb"] < expected["fit_err_max_lsb"]
    assert (fit["first_code"], fit["last_code"]) == (codes[0], codes[-1])


def test_spur_level():
    n, k, spur = 4096, 127, 199
    t = np.arange(n)
    x = 128 + 120 * np.sin(2 * np.pi * k * t / n) + 2.0 * np.sin(2 * np.pi * spur * t / n)
    codes = np.clip(np.floor(x), 0, 255)
    # a 2-code amplitude tone is 20 log10(2/128) = -36.1 dBFS
    assert spur_below_fs_db(codes, k, spur) == pytest.approx(36.1, abs=0.5)


def test_third_harmonic_of_known_records():
    _, codes, _ = load("sine_hd3_4096")
    assert harmonic_dbc(codes, 127, 3) == pytest.approx(-45.0, abs=0.5)

    # the sndr record's third harmonic folds from bin 21 to bin 11; 16 bits keep quantisation out
    phase = 2 * np.pi * 7 * np.arange(32) / 32 + np.pi / 32
    amplitude = 30000.0
    record = np.round(2**15 + amplitude * np.sin(phase) + amplitude * 10 ** (-52 / 20) * np.sin(3 * phase))
    assert harmonic_dbc(record, 7, 3, bits=16) == pytest.approx(-52.0, abs=0.05)


def bad(call, *args, match, **kwargs):
    with pytest.raises(scarp.RecordError, match=match):
        call(*args, **kwargs)


def test_bad_records_are_refused():
    good = np.clip(np.floor(128 + 100 * np.sin(2 * np.pi * 7 * np.arange(32) / 32)), 0, 255)
    bad(scarp.spectrum_figures, [], 7, match="empty")
    bad(scarp.spectrum_figures, good[:31], 7, match="even length")
    bad(scarp.spectrum_figures, good, 8, match="not coherent")
    bad(scarp.spectrum_figures, good, 0, match="whole number")
    bad(harmonic_dbc, good, 7, 1, match="at least 2")
    bad(harmonic_dbc, good, 7, 33, match="input bin")
    bad(scarp.spectrum_figures, np.append(good[:-1], 256), 7, match="outside 0..255")
    bad(scarp.spectrum_figures, np.append(good[:-1], -1), 7, match="outside 0..255")
    bad(scarp.spectrum_figures, np.append(good[:-1], 3.5), 7, match="whole codes")
    bad(scarp.spectrum_figures, np.append(good[:-1], np.nan), 7, match="not finite")
    bad(scarp.code_density, [], match="empty")
    bad(scarp.code_density, np.arange(256), match="at least")
    bad(scarp.code_density, np.repeat(np.arange(256), 8), stimulus="square", match="stimulus")
    bad(scarp.code_density, np.full(2048, 9), match="no more than two codes")
    bad(scarp.best_fit, [0.1, 0.2], [1, 2, 3], match="needs its input")
    bad(scarp.best_fit, [], [], match="empty")
    bad(scarp.best_fit, [0.1, 0.1, 0.1], [1, 2, 3], match="not all equal")
    bad(scarp.best_fit, np.zeros((2, 2)), np.zeros((2, 2)), match="one-dimensional")
