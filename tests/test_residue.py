import pytest

from kempas import residue
from kempas.measure import MeasureError

T = residue.timeline(residue.HALF_PHASE)


def raised(text):
    """Control sources that end high, from the alter lines of bottom_state."""
    ends = {}
    for line in text.splitlines():
        name = line.split("@")[1].split("[")[0]
        ends[name] = float(line.split()[-2])
    return {name for name, end in ends.items() if end > 0}, ends


def test_a_decided_one_raises_dp_and_a_zero_dn():
    high, ends = raised(residue.bottom_state("10", T, 1.2))
    assert high == {"vdp7", "vdn6"}
    assert ends["vdp7"] == pytest.approx(1.2)
    # every driver input of bits 7 to 1 on both sides is set, the rest at rest
    assert len(ends) == 14


def test_no_bits_leave_every_bottom_plate_at_rest():
    high, ends = raised(residue.bottom_state("", T))
    assert high == set()
    assert len(ends) == 14


def test_the_bits_switch_after_x_is_sampled():
    line = [text for text in residue.bottom_state("1", T, 1.2).splitlines() if "vdp7" in text][0]
    assert f"{T['switch']:.4g}n 0 {T['switch'] + residue.EDGE:.4g}n 1.2" in line
    assert T["sample_end_x"] < T["switch"] < T["decide"]


def test_decided_bits_need_the_high_level():
    with pytest.raises(MeasureError, match="high level"):
        residue.bottom_state("1", T)


def test_the_drivers_take_both_sides_controls_crossed():
    text = residue.bottom_sources(1.0)
    assert "XDRVP vref 0 dp7" in text and "XDRVN vref 0 dn7" in text
    assert "Rref vref_src vref 10" in text
