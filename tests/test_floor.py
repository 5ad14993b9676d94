import numpy as np
import pytest

from ladder import floor
from ladder.characterise import LOW_INPUTS, SEGMENTS, blocks_deck
from ladder.waveform import MeasurementError


def test_deck_is_the_characterisation_circuit_at_code_zero():
    deck = floor.floor_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert {"vina ina t0 dc 0", "vinb inb t1 dc 0", "vino ino outa dc 0"} <= set(lines)
    assert "dc vino -0.008 0.00105 0.0001" in lines
    tokens = {"$SIGNOFF_HEADER": "/run/header.spice", "$SIGNOFF_NETLIST": "/run/cells.spice"}
    circuit = blocks_deck(tokens, 1.2).split(".control")[0].splitlines()[1:]
    changed = [line for line in circuit if line not in lines]
    assert changed == ["vina ina 0 dc 0", "vinb inb 0 dc 0", "vino ino 0 dc 0"]


def test_spice_init_is_found_above_the_sample(tmp_path):
    sample = tmp_path / "spec" / "model_short" / "tt_sample_1"
    sample.mkdir(parents=True)
    with pytest.raises(MeasurementError, match="spiceinit"):
        floor.spice_init(sample)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert floor.spice_init(sample) == str(tmp_path / "spice")


def test_zero_input_outputs_need_the_points_near_ground(tmp_path):
    rows = SEGMENTS + len(LOW_INPUTS)
    inputs = np.concatenate([np.linspace(0.01, 1.2, SEGMENTS), LOW_INPUTS])
    names = ["v(ina)", "v(outa)", "v(inb)", "v(outb)", "v(ino)", "v(outo)"]
    text = ""
    for row in range(rows):
        text += " index " + " ".join(names) + "\n"
        text += f" {row} " + " ".join(f"{inputs[row] + 1e-4 * (column % 2):.9g}" for column in range(6)) + "\n"
    (tmp_path / "buffers.data").write_text(text)
    assert floor.zero_input_outputs(tmp_path) == pytest.approx({"a": 1e-4, "b": 1e-4, "o": 1e-4})
    (tmp_path / "buffers.data").write_text("\n".join(text.splitlines()[:-2]) + "\n")
    with pytest.raises(MeasurementError, match="near ground"):
        floor.zero_input_outputs(tmp_path)
