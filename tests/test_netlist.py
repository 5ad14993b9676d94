import pytest

from ladder.netlist import merge, number, parse_mos
from ladder.waveform import MeasurementError

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def mos(name, drain, gate, source, bulk, model=PFET, w=100, l=4, ad=14.5, as_=14.5, pd=100.3, ps=100.3):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def devices(lines):
    return [parse_mos(line) for line in lines if parse_mos(line)]


def test_fingers_join_into_their_summed_width():
    lines = [".subckt pair A B G T", mos("X0", "A", "G", "T", "T"), mos("X1", "A", "G", "T", "T"),
             "C0 A T 1.5f", ".ends"]
    out = merge(lines)
    (device,) = devices(out)
    assert number(device[6]["w"]) == pytest.approx(200)
    assert number(device[6]["ad"]) == pytest.approx(29)
    assert "C0 A T 1.5f" in out


def test_a_flipped_finger_adds_its_drain_to_the_source():
    lines = [mos("X0", "A", "G", "T", "T", ad=1, as_=2, pd=10, ps=20),
             mos("X1", "T", "G", "A", "T", ad=3, as_=4, pd=30, ps=40)]
    (device,) = devices(merge(lines))
    parameters = device[6]
    assert (number(parameters["ad"]), number(parameters["as"])) == pytest.approx((5, 5))
    assert (number(parameters["pd"]), number(parameters["ps"])) == pytest.approx((50, 50))


def test_devices_that_differ_stay_apart():
    lines = [mos("X0", "A", "G", "T", "T"), mos("X1", "A", "H", "T", "T"), mos("X2", "A", "G", "T", "T", l=2),
             mos("X3", "A", "G", "B", "T"), mos("X4", "A", "G", "T", "T", model=NFET)]
    assert len(devices(merge(lines))) == 5


def test_subcircuits_are_merged_apart():
    lines = [".subckt one A G T", mos("X0", "A", "G", "T", "T"), ".ends", ".subckt two A G T",
             mos("X0", "A", "G", "T", "T"), ".ends"]
    assert len(devices(merge(lines))) == 2


def test_a_multiplied_device_is_refused():
    with pytest.raises(MeasurementError):
        merge([mos("X0", "A", "G", "T", "T") + " M=2"])


def test_numbers_take_spice_suffixes():
    assert number("1.9276k") == pytest.approx(1927.6)
    assert number("3meg") == pytest.approx(3e6)
    with pytest.raises(MeasurementError):
        number("wide")
