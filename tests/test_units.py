# SI value parsing and formatting

import pytest

from desta.units import name_part, parse_si, to_nm, um


@pytest.mark.parametrize("text, value", [
    ("24u", 24e-6),
    ("0.13u", 0.13e-6),
    ("5k", 5e3),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("2e-6", 2e-6),
    ("-1u", -1e-6),
    ("3", 3.0),
    (" 24u ", 24e-6),
])
def test_parse_si(text, value):
    assert parse_si(text) == pytest.approx(value, rel=1e-12)


def test_parse_si_m_is_milli():
    # SPICE reads M as milli, not mega
    assert parse_si("1m") == pytest.approx(1e-3)
    assert parse_si("1M") == pytest.approx(1e-3)


@pytest.mark.parametrize("text", ["24q", "", "u", "1..2u", "24uu", "u24", "1e400", "nan", "inf", "24 u"])
def test_parse_si_garbled(text):
    with pytest.raises(ValueError):
        parse_si(text)


@pytest.mark.parametrize("value, text", [
    (24e-6, "24"),
    (0.13e-6, "0.13"),
    (0.3e-6, "0.3"),
    (60e-6, "60"),
    (100e-6, "100"),
    (2.00833e-6, "2.0083"),
    (0.0, "0"),
])
def test_um(value, text):
    assert um(value) == text


def test_name_part():
    assert name_part(24e-6) == "24"
    assert name_part(0.13e-6) == "0p13"
    assert name_part(1.5e-6) == "1p5"


def test_to_nm():
    assert to_nm(0.13e-6) == 130
    assert to_nm(24e-6) == 24000
