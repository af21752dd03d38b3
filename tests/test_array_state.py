import pytest

from array_state import initial_conditions, parse_words


def test_words_repeat_and_order():
    words = parse_words("0000*5 ffff 0000*9 a5a5")
    assert words[:5] == [0] * 5 and words[5] == 0xFFFF and words[15] == 0xA5A5


def test_each_cell_gets_its_own_levels():
    words = [0] * 16
    words[3] = 0x0021  # bits 0 and 5 set
    text = initial_conditions(words, "xdut.xarray")
    assert "v(xdut.xarray.xr3c0.q)={vdd} v(xdut.xarray.xr3c0.qb)=0" in text
    assert "v(xdut.xarray.xr3c5.q)={vdd} v(xdut.xarray.xr3c5.qb)=0" in text
    assert "v(xdut.xarray.xr3c1.q)=0 v(xdut.xarray.xr3c1.qb)={vdd}" in text
    assert "v(xdut.xarray.xr2c0.q)=0 v(xdut.xarray.xr2c0.qb)={vdd}" in text
    assert text.count(".q)=") == 256 and text.count(".qb)=") == 256


def test_garbled_words_fail():
    for text in ["0000*15", "0000*17", "00000*16", "zzzz*16", "0000*0 ffff*16", ""]:
        with pytest.raises(ValueError):
            parse_words(text)
