import pytest

from ladder import ngspice
from ladder.waveform import MeasurementError


def test_render_inlines_project_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("r1 a b 1k\n.include $ROOT/deep.inc\n")
    (tmp_path / "deep.inc").write_text("c1 b 0 $VALUE\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/inner.inc\n.include $SIGNOFF_HEADER\n")
    tokens = {"$ROOT": str(tmp_path), "$SIGNOFF_HEADER": "/x/header.spice", "$VALUE": "1p"}
    assert ngspice.render(str(tmp_path / "deck.sp"), tokens) == (
        "title\nr1 a b 1k\nc1 b 0 1p\n.include /x/header.spice\n")


def test_render_fails_on_a_missing_or_looping_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/absent.inc\n")
    with pytest.raises(MeasurementError):
        ngspice.render(str(tmp_path / "deck.sp"), {"$ROOT": str(tmp_path)})
    (tmp_path / "loop.sp").write_text("title\n.include $ROOT/loop.sp\n")
    with pytest.raises(MeasurementError):
        ngspice.render(str(tmp_path / "loop.sp"), {"$ROOT": str(tmp_path)})




def test_tokens_need_the_signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/x/header.spice")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        ngspice.bench_tokens("/run", "/root")


def test_tokens_take_extra_ones(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/x/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    tokens = ngspice.bench_tokens("/run", "/root", {"$PROBES": "v(out)"})
    assert tokens["$PROBES"] == "v(out)" and tokens["$SIGNOFF_DIR"] == "/run" and tokens["$ROOT"] == "/root"


def test_a_failing_deck_is_an_error(tmp_path):
    with pytest.raises(MeasurementError):
        ngspice.run_ngspice(str(tmp_path), "broken", "title\nr1 a 0 1k\n.control\nrun\nprint v(nowhere)\nquit 1\n.endc\n.end\n")
