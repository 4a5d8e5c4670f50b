import subprocess
import sys

import pytest

from empsize import Kit
from empsize.trim import TEMPERATURES, TrimError, audit, choose_code, gm_spread, physical, read_spreads, spreads_from_sweeps

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def write(tmp_path, values, name="spreads.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{code} {value}\n" for code, value in values.items()))
    return path


def test_least_spread_in_both_orders():
    assert choose_code({0: 3.0, 1: 7.0}) == 0
    assert choose_code({0: 7.0, 1: 3.0}) == 1


def test_least_spread_among_eight():
    spreads = {code: 9.0 - code * 0.5 for code in range(8)}
    spreads[2] = 0.4
    assert choose_code(spreads) == 2


def test_tie_goes_to_lower_code():
    assert choose_code({5: 2.0, 3: 2.0, 1: 4.0}) == 3


def test_empty_fails():
    with pytest.raises(TrimError):
        choose_code({})


def test_pick_just_past_limit(tmp_path):
    values = {code: 10.01 + code for code in range(8)}
    path = write(tmp_path, values)
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "pick", "--spreads", str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert "gm_spread_pct = 10.01" in done.stdout and "trim_code = 0" in done.stdout


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError, match="no spread file"):
        read_spreads(tmp_path / "spreads.txt")


@pytest.mark.parametrize("text", ["0 1.0\n1 x\n", "0 1.0\n", "0 1\n0 2\n1 1\n2 1\n3 1\n4 1\n5 1\n6 1\n7 1\n",
                                  "0 nan\n1 1\n2 1\n3 1\n4 1\n5 1\n6 1\n7 1\n", "0 -1\n1 1\n2 1\n3 1\n4 1\n5 1\n6 1\n7 1\n",
                                  "0 1 2\n", "0 1.2.3\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "spreads.txt"
    path.write_text(text)
    with pytest.raises(TrimError):
        read_spreads(path)


def test_pick_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "spreads.txt"
    path.write_text("0 1.0\nrubbish\n")
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "pick", "--spreads", str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "cannot read" in done.stderr and "trim_code" not in done.stdout


def test_audit_accepts_least(tmp_path):
    path = write(tmp_path, {code: 5.0 - abs(code - 4) * 0.1 - (code == 4) for code in range(8)})
    assert audit(path)[0] == 4


def test_audit_catches_a_wrong_pick(tmp_path, monkeypatch):
    path = write(tmp_path, {code: 1.0 + code for code in range(8)})
    fake = tmp_path / "fake"
    (fake / "empsize").mkdir(parents=True)
    (fake / "empsize" / "__init__.py").write_text("")
    (fake / "empsize" / "trim.py").write_text("print('gm_spread_pct = 8')\nprint('trim_code = 7')\n")
    monkeypatch.setenv("PYTHONPATH", str(fake))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(TrimError, match="least spread is 1"):
        audit(path)


# SWEEPS OF THE BIAS BENCH
HEADER = " temp-sweep -i(edrain) v(xdut.RS) v(xdut.RX) v(NBIAS) v(PBIAS)\n"


def sweep(folder, name, currents, nodes=None, order=1):
    rows = list(zip(TEMPERATURES, currents, nodes or [(0.05, 0.04, 0.65, 0.6)] * len(currents)))[::order]
    text = HEADER + "".join(f"{t:.6e} {i:.10e} " + " ".join(f"{v:.6e}" for v in volts) + "\n" for t, i, volts in rows)
    (folder / name).write_text(text)


def bench_folder(tmp_path, gm=lambda t: 100e-6, bits=3, plus_nodes=None, down_nodes=None):
    for code in range(2 ** bits):
        base = [5e-6 + 1e-8 * t for t in TEMPERATURES]
        plus = [i + gm(t) * 1e-3 for i, t in zip(base, TEMPERATURES)]
        minus = [i - gm(t) * 1e-3 for i, t in zip(base, TEMPERATURES)]
        sweep(tmp_path, f"plus_up_{code}", plus, plus_nodes)
        sweep(tmp_path, f"plus_down_{code}", plus, down_nodes, order=-1)
        sweep(tmp_path, f"minus_up_{code}", minus)
        sweep(tmp_path, f"minus_down_{code}", minus, order=-1)
    return tmp_path


def test_spread_of_a_flat_gm_is_zero(tmp_path):
    spreads = spreads_from_sweeps(bench_folder(tmp_path), 1.8)
    assert all(abs(value) < 1e-6 for value in spreads.values())
    assert (tmp_path / "spreads.txt").read_text().count("\n") == 8


def test_spread_against_a_hand_calculation():
    # gm from 90 to 110 uS: 20 over a mid value of 100 is 20 %
    assert gm_spread([90e-6, 100e-6, 110e-6]) == pytest.approx(20.0)
    assert gm_spread([110e-6, 90e-6]) == pytest.approx(20.0)


def test_swapped_steps_fail():
    with pytest.raises(TrimError, match="not positive"):
        gm_spread([-100e-6, -90e-6])


@pytest.mark.parametrize("gm", [[], [100e-6, float("nan")]])
def test_empty_or_garbled_gm_fails(gm):
    with pytest.raises(TrimError, match="no values"):
        gm_spread(gm)


def test_spread_of_each_row_in_both_orders():
    rows = gm_spread([[90e-6, 110e-6], [110e-6, 90e-6], [100e-6, 100e-6]])
    assert rows.tolist() == pytest.approx([20.0, 20.0, 0.0])


def test_physical_just_inside_and_past_the_margin():
    assert physical([0.0, 1.849, 0.1], 1.8)
    assert not physical([0.0, 1.851, 0.1], 1.8)
    assert physical([0.0, -0.049], 1.8)
    assert not physical([0.0, -0.051], 1.8)


def test_unphysical_point_in_one_sweep_takes_the_other(tmp_path):
    nodes = [(0.05, 0.04, 0.65, 0.6)] * len(TEMPERATURES)
    nodes[11] = (17.8, -2.3, 1.3, -1.3)
    spreads = spreads_from_sweeps(bench_folder(tmp_path, plus_nodes=nodes), 1.8)
    assert max(spreads.values()) < 1e-6


def test_unphysical_point_in_both_sweeps_without_a_deck_fails(tmp_path):
    nodes = [(0.05, 0.04, 0.65, 0.6)] * len(TEMPERATURES)
    nodes[11] = (17.8, -2.3, 1.3, -1.3)
    bench_folder(tmp_path, plus_nodes=nodes, down_nodes=nodes)
    with pytest.raises(TrimError, match="no bias bench deck to solve again"):
        spreads_from_sweeps(tmp_path, 1.8)


def stub(current_at_start=None, target_nodes=(0.05, 0.04, 0.65, 0.6), calls=None):
    """A re-solve that returns the held row at its start and a row of the flat bench at its target."""
    def resolver(folder, side, code, start, target, vdd):
        if calls is not None:
            calls.append((side, code, start, target))
        base = 5e-6 + 1e-8 * target + (100e-6 if side == "plus" else -100e-6) * 1e-3
        held = 5e-6 + 1e-8 * start + (100e-6 if side == "plus" else -100e-6) * 1e-3
        return [current_at_start or held, 0.05, 0.04, 0.65, 0.6], [base, *target_nodes]
    return resolver


def test_point_that_both_sweeps_lose_is_solved_again_from_its_neighbour(tmp_path):
    nodes = [(0.05, 0.04, 0.65, 0.6)] * len(TEMPERATURES)
    nodes[4] = (-1.0, 4.8, 0.7, 0.6)
    bench_folder(tmp_path, plus_nodes=nodes, down_nodes=nodes)
    calls = []
    spreads = spreads_from_sweeps(tmp_path, 1.8, resolver=stub(calls=calls))
    assert max(spreads.values()) < 1e-6
    # -35 C from the nearer of -40 and -30, the lower on a tie
    assert ("plus", 0, -40, -35) in calls and all(call[2:] == (-40, -35) for call in calls)
    assert len(calls) == 8


def test_point_solved_again_that_stays_unphysical_fails(tmp_path):
    nodes = [(0.05, 0.04, 0.65, 0.6)] * len(TEMPERATURES)
    nodes[4] = (-1.0, 4.8, 0.7, 0.6)
    bench_folder(tmp_path, plus_nodes=nodes, down_nodes=nodes)
    with pytest.raises(TrimError, match="no physical operating point at -35 C, also when solved again from -40 C"):
        spreads_from_sweeps(tmp_path, 1.8, resolver=stub(target_nodes=(-1.0, 4.8, 0.7, 0.6)))


def test_re_solve_that_misses_its_start_fails(tmp_path):
    nodes = [(0.05, 0.04, 0.65, 0.6)] * len(TEMPERATURES)
    nodes[4] = (-1.0, 4.8, 0.7, 0.6)
    bench_folder(tmp_path, plus_nodes=nodes, down_nodes=nodes)
    with pytest.raises(TrimError, match="solved again from -40 C"):
        spreads_from_sweeps(tmp_path, 1.8, resolver=stub(current_at_start=7e-6))


def test_unphysical_at_every_point_fails(tmp_path):
    nodes = [(-1.0, 4.8, 0.7, 0.6)] * len(TEMPERATURES)
    bench_folder(tmp_path, plus_nodes=nodes, down_nodes=nodes)
    with pytest.raises(TrimError, match="no physical operating point at any temperature"):
        spreads_from_sweeps(tmp_path, 1.8, resolver=stub())


def test_re_solve_on_the_bench_finds_the_point_that_both_sweeps_lost(tmp_path):
    """The bias bench on the schematic at tt; both sweeps of code 4, +1 mV, are marked unphysical at -35 C, and the
    re-solve from -40 C must give back the current that the sweeps had there."""
    from empsize.blocks.cgmbias import ConstantGmBias
    from empsize.netlist import subckt
    from empsize.nodeset import write
    from empsize.spice import model_header, run
    from empsize.trim import bias_deck, replica_current
    kit = Kit("sky130A")
    bias = ConstantGmBias.from_design(kit)
    start = write(bias, tmp_path, "tests/test_trim.py")
    deck = bias_deck(model_header(kit, "tt"), subckt(bias.cell(), kit), 1.8, start)
    run(deck, tmp_path, kit, name="run.sp")
    before = replica_current(tmp_path, "plus", 4, 1.8)
    for direction in ("up", "down"):
        path = tmp_path / f"plus_{direction}_4"
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines[1:], 1):
            words = line.split()
            if round(float(words[0])) == -35:
                words[2], words[3] = "-1.0", "4.8"
                lines[index] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    after = replica_current(tmp_path, "plus", 4, 1.8)
    assert (tmp_path / "resolve_plus_4_-35").is_file()
    assert after == pytest.approx(before, rel=1e-4)


def test_sweeps_that_disagree_fail(tmp_path):
    bench_folder(tmp_path)
    lines = (tmp_path / "plus_down_3").read_text().splitlines()
    words = lines[5].split()
    words[1] = f"{float(words[1]) * 1.01:.10e}"
    lines[5] = " ".join(words)
    (tmp_path / "plus_down_3").write_text("\n".join(lines) + "\n")
    with pytest.raises(TrimError, match="disagree"):
        spreads_from_sweeps(tmp_path, 1.8)


def test_missing_garbled_and_short_sweeps_fail(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "minus_up_5").unlink()
    with pytest.raises(TrimError, match="no sweep file"):
        spreads_from_sweeps(tmp_path, 1.8)
    bench_folder(tmp_path)
    text = (tmp_path / "minus_up_5").read_text().replace("e-06", "e-O6", 1)
    (tmp_path / "minus_up_5").write_text(text)
    with pytest.raises(TrimError, match="cannot read"):
        spreads_from_sweeps(tmp_path, 1.8)
    bench_folder(tmp_path)
    lines = (tmp_path / "plus_up_0").read_text().splitlines()
    (tmp_path / "plus_up_0").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TrimError, match="5 C steps"):
        spreads_from_sweeps(tmp_path, 1.8)


def test_sweep_without_a_node_column_fails(tmp_path):
    bench_folder(tmp_path)
    text = (tmp_path / "plus_up_2").read_text().replace(" v(xdut.RX)", "", 1)
    (tmp_path / "plus_up_2").write_text(text)
    with pytest.raises(TrimError, match="columns"):
        spreads_from_sweeps(tmp_path, 1.8)


def test_pick_reads_the_sweeps_of_its_run(tmp_path):
    bench_folder(tmp_path, gm=lambda t: 100e-6 * (1 + 1e-4 * t))
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "pick"], capture_output=True, text=True, cwd=ROOT,
                          env={**__import__("os").environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert done.returncode == 0, done.stderr
    # gm from 99.45 to 101.25 uS
    assert float(done.stdout.split("gm_spread_pct = ")[1].split()[0]) == pytest.approx(1.8 / 100.35 * 100, rel=1e-3)


def test_committed_bench_spreads_pass_the_audit():
    for path in sorted((ROOT / "tests/cases/trim").glob("spreads_*.txt")):
        audit(path)
