import pytest

from empsize import Kit, KitError
from empsize.spice import SimulationError, model_header, run

KIT = Kit("sky130A")


def deck(body, control=("op", "let va = v(a)", "print va")):
    return "\n".join(["spice runner test", body, ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def test_figures_are_read(tmp_path):
    figures = run(deck("V1 a 0 1.5\nR1 a 0 1k"), tmp_path, None, expect=["va"])
    assert figures["va"] == pytest.approx(1.5)


def test_an_error_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="invalid"):
        run(deck("V1 a 0 1.5\nR1 a 0 1k", ("op", "let vb = v(nowhere)", "print vb")), tmp_path, None, expect=["vb"])


def test_a_figure_that_is_not_printed_fails(tmp_path):
    # ngspice prints nothing and says nothing for an unknown vector in print
    with pytest.raises(SimulationError, match="printed no vb"):
        run(deck("V1 a 0 1.5\nR1 a 0 1k", ("op", "print vb")), tmp_path, None, expect=["vb"])


def test_a_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(deck("V1 a 0 1.5\nX1 a 0 no_such_subckt"), tmp_path, None)


def test_a_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="num_threads"):
        run("t\nV1 a 0 1\nR1 a 0 1k\n.end\n", tmp_path, None)


def test_passive_corner_is_swapped_into_the_device_section():
    low = model_header(KIT, "ss_rlow_lv")
    assert "parameters_fet_ss.spice" in low and "parameters_res_low.spice" in low and "res_nom" not in low
    assert "parameters_res_nom.spice" in model_header(KIT, "tt")
    with pytest.raises(KitError):
        model_header(KIT, "sf_hot")


# SHARED BENCH PARTS
def test_shared_part_is_read_in():
    from empsize.spice import inline
    lines = inline(["top", ".include $ROOT/benches/common/bias.sp", ".end"])
    assert lines[0] == "top" and lines[-1] == ".end" and "set num_threads=1" in lines


def test_missing_or_looping_shared_part_fails(tmp_path, monkeypatch):
    import empsize.spice as spice
    with pytest.raises(spice.SimulationError, match="there is no file"):
        spice.inline([".include $ROOT/benches/common/none.sp"])
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loop.sp").write_text("* part\n.include $ROOT/benches/loop.sp\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError, match="includes itself"):
        spice.inline([".include $ROOT/benches/loop.sp"])
