import pytest

from bermix import area

CELL = """.subckt sample a b vss
Xcap a b cap_cmim w=10u l=20u
Xres a b vss rppd w=2u l=5u  ; 1 kohm
Xmos b a vss vss sg13_hv_nmos w=4u l=0.5u ng=2
Xhbt a b vss vss npn13G2 Nx=4
Lcoil a b 57p
* Xold a b cap_cmim w=100u l=100u
.ends sample
"""


def test_known_areas_and_coils():
    total, coils = area.drawn_area(CELL)
    assert total == pytest.approx(212.0)
    assert coils == [("Lcoil", pytest.approx(57e-12))]


@pytest.mark.parametrize("text, value", [("25.8u", 25.8e-6), ("1meg", 1e6), ("3.157", 3.157), ("2e-6", 2e-6)])
def test_numbers(text, value):
    assert area.number(text) == pytest.approx(value)


def test_device_without_length_fails():
    with pytest.raises(ValueError, match="Xcap"):
        area.drawn_area(CELL.replace("l=20u", ""))


def test_garbled_width_fails():
    with pytest.raises(ValueError, match="number"):
        area.drawn_area(CELL.replace("w=2u", "w=2x5u"))
