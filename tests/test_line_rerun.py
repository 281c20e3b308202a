# ---------------------------------------------------------------------------
# test_line_rerun.py : refused codes of the line sweep run again alone
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from freda import spice, views

FREQ = 7.8125e6 * 2 ** (np.arange(121) / 12)


def write_line(folder, code, gain_db_a_cell):
    response = np.exp(-2j * np.pi * FREQ * 250e-12) * 10 ** (views.CELLS * gain_db_a_cell / 20)
    din = np.ones_like(FREQ, dtype=complex)
    columns = [FREQ, din.real, FREQ, din.imag, FREQ, response.real, FREQ, response.imag]
    np.savetxt(folder / f"code{code:02d}.txt", np.column_stack(columns))


def write_operating_point(path, code, vdd=0.7, current=-6e-3, wrong=None):
    levels = views.expected_lines(code)
    names = ["vdd", "i(vdd)", *(f"v({net})" for net in levels)]
    values = [vdd, current, *((1 - level if net == wrong else level) * vdd for net, level in levels.items())]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n")


def test_suspect_codes_finds_the_codes_off_the_trend_whichever_they_are(tmp_path):
    codes = list(range(8))
    smooth = 0.02 + 0.004 * np.arange(8)
    for code, gain in enumerate(smooth):
        write_line(tmp_path, code, gain)
    assert views.suspect_codes(tmp_path, codes) == []
    for first, second in ((1, 6), (6, 1)):
        stepped = smooth.copy()
        stepped[first] -= 0.35
        stepped[second] -= 0.095
        for code, gain in enumerate(stepped):
            write_line(tmp_path, code, gain)
        assert views.suspect_codes(tmp_path, codes) == sorted((first, second))


def test_suspect_codes_takes_an_implausible_gain(tmp_path):
    for code, gain in enumerate([0.9, 0.9, 7.5, 0.9]):
        write_line(tmp_path, code, gain)
    assert views.suspect_codes(tmp_path, [0, 1, 2, 3]) == [2]


def test_suspect_codes_fails_on_a_missing_or_garbled_file(tmp_path):
    for code in range(3):
        write_line(tmp_path, code, 0.9)
    with pytest.raises(Exception):
        views.suspect_codes(tmp_path, [0, 1, 2, 3])
    (tmp_path / "code03.txt").write_text("1 2 three\n")
    with pytest.raises(Exception):
        views.suspect_codes(tmp_path, [0, 1, 2, 3])


def write_nodes(folder, code):
    (folder / f"code{code:02d}_nodes.txt").write_text("".join(f"x1.n{node} = {0.3 + node * 1e-3:.6e}\n"
                                                              for node in range(12)))


def _fake_sweeps(monkeypatch, folder, fast_gains, plain_gains):
    runs = []

    class Deck(str):
        def __getitem__(self, key):
            return self.fields[key]

    def deck(header, netlist, codes, start, options=(), **chain):
        text = Deck("* line\nvdd vdd 0 0.7\n")
        text.fields = {"codes": list(codes), "fast": bool(options)}
        return text

    def run(text, name, run_folder):
        runs.append((name, text))
        gains = fast_gains if text["fast"] else plain_gains
        write_operating_point(folder / "code_first_op.txt", 0)
        for code in text["codes"]:
            write_line(folder, code, gains[code])
            write_operating_point(folder / f"code{code:02d}_op.txt", code)
            write_nodes(folder, code)
        return "freda_run_complete"

    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(views, "line_deck", deck)
    monkeypatch.setattr(views.spice, "run", run)
    monkeypatch.setattr(views, "decoder_states", lambda *args, **kw: [{} for _ in range(8)])
    return runs


def test_line_sweep_runs_only_the_refused_code_again(tmp_path, monkeypatch):
    fast = [0.90 + 0.001 * code for code in range(16)]
    fast[0] -= 0.095
    plain = [0.90 + 0.001 * code for code in range(16)]
    runs = _fake_sweeps(monkeypatch, tmp_path, fast, plain)
    _, _, gain_dc, _ = views.line_sweep("h", "n", tmp_path, list(range(16)), {}, "line")
    assert [(name, text["codes"], text["fast"]) for name, text in runs] == [
        *((f"line_c{code:02d}", [code], True) for code in range(16)), ("line_again", [0], False)]
    assert gain_dc == pytest.approx(plain)


def test_line_sweep_runs_the_whole_sweep_again_when_many_codes_are_refused(tmp_path, monkeypatch):
    fast = [0.90 + 0.001 * code for code in range(8)]
    for code in (1, 3, 5):
        fast[code] -= 0.35
    plain = [0.90 + 0.001 * code for code in range(8)]
    runs = _fake_sweeps(monkeypatch, tmp_path, fast, plain)
    _, _, gain_dc, _ = views.line_sweep("h", "n", tmp_path, list(range(8)), {}, "line")
    assert [(name, text["fast"]) for name, text in runs] == [
        *((f"line_c{code:02d}", True) for code in range(8)), ("line", False)]
    assert gain_dc == pytest.approx(plain)


def test_line_sweep_fails_when_the_own_sequence_also_shows_a_step(tmp_path, monkeypatch):
    fast = [0.90 + 0.001 * code for code in range(8)]
    fast[2] -= 0.35
    plain = list(fast)
    runs = _fake_sweeps(monkeypatch, tmp_path, fast, plain)
    with pytest.raises(spice.SimulationError):
        views.line_sweep("h", "n", tmp_path, list(range(8)), {}, "line")
    assert [name for name, _ in runs] == [*(f"line_c{code:02d}" for code in range(8)), "line_again", "line"]


def test_line_sweep_runs_again_only_the_codes_whose_lines_are_off(tmp_path, monkeypatch):
    gains = [0.90 + 0.001 * code for code in range(16)]
    runs = _fake_sweeps(monkeypatch, tmp_path, gains, gains)
    fast_run = views.spice.run

    def run(text, name, run_folder):
        fast_run(text, name, run_folder)
        if text["fast"]:
            for code in (9, 12):
                write_operating_point(tmp_path / f"code{code:02d}_op.txt", code, wrong="t1")
        return "freda_run_complete"

    monkeypatch.setattr(views.spice, "run", run)
    views.line_sweep("h", "n", tmp_path, list(range(16)), {}, "line")
    assert [(name, text["codes"], text["fast"]) for name, text in runs] == [
        *((f"line_c{code:02d}", [code], True) for code in range(16)), ("line_again", [9, 12], False)]


def test_refused_codes_counts_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_operating_point(tmp_path / "code00_op.txt", 0)
    write_operating_point(tmp_path / "code08_op.txt", 8, wrong="t1")
    assert views.refused_codes(tmp_path, [0, 8, 9], 0.7) == [8, 9]


def test_gain_step_check_names_the_worst_code_whichever_comes_first():
    codes = np.arange(10)
    smooth = 0.02 + 0.004 * codes
    for worse, other in ((2, 7), (7, 2)):
        stepped = smooth.copy()
        stepped[worse] -= 0.35
        stepped[other] -= 0.12
        with pytest.raises(spice.SimulationError, match=f"code {worse}:"):
            views.gain_step_check(codes, stepped)


# ---------------------------------------------------------------------------
# chained operating points
# ---------------------------------------------------------------------------
NODES = """clk = 0.0000000000e+00
i1p = 4.4098652233e-01
o_i_ctle = 2.1e-01
t_i_ctle = 2.1e-01
vdd = 7.0e-01
k3 = 7.0e-01
t1 = 0.0e+00
t2 = 0.0e+00
xbias.vbp = 4.1926254700e-01
n.x1.nmfoot#di = 1.3298521734e-06
i(vdd) = -5.3e-03
x1.xa = 3.1e-01
x2.xa = 3.2e-01
x3.xa = 3.3e-01
x4.xa = 3.4e-01
lp = 4.0e-01
ln = 4.0e-01
l1 = 4.1e-01
"""
DECK = """* line
vdd vdd 0 {vdd}
vclk clk 0 0
vm_i_ctle o_i_ctle t_i_ctle 0
vk3 k3 0 0
"""


def test_chain_nodeset_keeps_the_named_nodes_and_sets_the_next_code_lines(tmp_path):
    (tmp_path / "nodes.txt").write_text(NODES)
    voltages = views.chain_nodeset(tmp_path / "nodes.txt", DECK, 8, 0.7)
    assert voltages["i1p"] == pytest.approx(0.44098652233)
    assert voltages["xbias.vbp"] == pytest.approx(0.419262547)
    assert voltages["t1"] == pytest.approx(0.7) and voltages["t2"] == 0.0
    assert voltages["o_i_ctle"] == pytest.approx(0.21)
    assert not {"clk", "t_i_ctle", "vdd", "k3", "i(vdd)"} & set(voltages)
    assert not any("#" in node for node in voltages)
    down = views.chain_nodeset(tmp_path / "nodes.txt", DECK, 7, 0.7)
    assert down["t1"] == 0.0


def test_chain_nodeset_refuses_a_missing_or_garbled_operating_point(tmp_path):
    with pytest.raises(spice.SimulationError):
        views.chain_nodeset(tmp_path / "none.txt", DECK, 1, 0.7)
    (tmp_path / "nodes.txt").write_text("i1p = 0.44\nx1.xa = nan volts\n")
    with pytest.raises(spice.SimulationError):
        views.chain_nodeset(tmp_path / "nodes.txt", DECK, 1, 0.7)


def test_chained_sweep_starts_at_code_zero_and_rises(tmp_path):
    for codes in ([1, 2, 3], [0, 2, 1], [], [0, 0, 1]):
        with pytest.raises(spice.SimulationError):
            views.chained_sweep("h", "n", tmp_path, codes, {}, "line")


def fake_sweep(tmp_path, monkeypatch, last_line):
    """line_deck and spice.run replaced: each run writes twelve x1 nodes at the code plus LAST_LINE, and
    every deck's codes, options, nodeset and first_op go into the returned list."""
    calls = []

    def deck(header, netlist, codes, start, options=(), nodeset=None, first_op=True, **rest):
        calls.append((list(codes), tuple(options), None if nodeset is None else dict(nodeset), first_op))
        return f"* line at {codes[0]}\nvdd vdd 0 0.7\n"

    def run(text, name, folder):
        code = int(name[-2:])
        (tmp_path / f"code{code:02d}_nodes.txt").write_text(
            "".join(f"x1.n{node} = {code + node / 100:.3f}\n" for node in range(12)) + last_line)
        return f"log {name}"

    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(views, "line_deck", deck)
    monkeypatch.setattr(views.spice, "run", run)
    return calls


def test_chained_sweep_hands_each_operating_point_to_the_next_code(tmp_path, monkeypatch):
    calls = fake_sweep(tmp_path, monkeypatch, "t1 = 0.7\n")
    assert views.chained_sweep("h", "n", tmp_path, [0, 1, 2], {}, "line") == "log line_c00"
    assert [call[0] for call in calls] == [[0], [1], [2]]
    assert calls[0][1] == views.FAST_OP and calls[0][2] is None and calls[0][3]
    assert calls[1][1] == views.CHAIN_OP and not calls[1][3]
    assert calls[1][2]["x1.n3"] == pytest.approx(0.03) and calls[2][2]["x1.n3"] == pytest.approx(1.03)
    assert calls[2][2]["t1"] == 0.0


def test_chained_sweep_takes_the_decoder_state_where_the_upper_bits_change(tmp_path, monkeypatch):
    calls, asked = [], []

    def deck(header, netlist, codes, start, options=(), nodeset=None, first_op=True, **rest):
        calls.append(None if nodeset is None else dict(nodeset))
        return f"* line at {codes[0]}\nvdd vdd 0 0.7\n"

    def run(text, name, folder):
        code = int(name[-2:])
        (tmp_path / f"code{code:02d}_nodes.txt").write_text(
            "".join(f"x1.n{node} = {code + node / 100:.3f}\n" for node in range(12))
            + f"xcode.g1 = {0.1 + code / 1000:.4f}\nxcode.g2 = 0.2\nt1 = 0.0\n")
        return f"log {name}"

    def states(*args, **kw):
        asked.append(args)
        return [{"xcode.g1": 0.5 + upper / 100, "xcode.gone": 1.0} for upper in range(8)]

    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(views, "line_deck", deck)
    monkeypatch.setattr(views.spice, "run", run)
    monkeypatch.setattr(views, "decoder_states", states)
    views.chained_sweep("h", "n", tmp_path, [0, 7, 8, 9, 17], {}, "line")
    assert len(asked) == 1
    assert calls[1]["xcode.g1"] == pytest.approx(0.1)
    assert calls[2]["xcode.g1"] == pytest.approx(0.51) and calls[2]["t1"] == pytest.approx(0.7)
    assert calls[3]["xcode.g1"] == pytest.approx(0.108)
    assert calls[4]["xcode.g1"] == pytest.approx(0.52) and calls[4]["xcode.g2"] == pytest.approx(0.2)
    assert "xcode.gone" not in calls[4]


def _decoder_files(folder, vdd=0.7, wrong=None, bare=None, wild=None):
    def run(text, name, run_folder):
        for upper in range(1, 8):
            if upper == bare:
                continue
            lines = [f"k3 = {vdd * (upper & 1)}", f"xcode.inv = {vdd * (1 - (upper & 1)):.3f}",
                     f"xcode.s{upper} = {5.9e23 if upper == wild else 0.01}"]
            for line in range(1, 8):
                level = int(upper >= line) != (upper == wrong and line == 1)
                lines.append(f"t{line} = {level * vdd:.3f}")
            (folder / f"{name}{upper}.txt").write_text("\n".join(lines) + "\n")
        return "freda_run_complete"
    return run


def test_decoder_states_set_each_upper_value_and_keep_the_inner_nodes(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    decks = []
    fake = _decoder_files(tmp_path)

    def run(text, name, run_folder):
        decks.append(text)
        return fake(text, name, run_folder)

    monkeypatch.setattr(views.spice, "run", run)
    states = views.decoder_states("h", "n", tmp_path, "line_dcode")
    assert len(states) == 8 and states[0] is None
    assert states[5] == {"xcode.inv": 0.0, "xcode.s5": 0.01}
    assert states[6]["xcode.inv"] == pytest.approx(0.7)
    block = decks[0].split("print all > line_dcode4.txt")[0].split("print all > line_dcode3.txt")[1]
    assert "alter vk3 dc = 0\n" in block and "alter vk4 dc = 0\n" in block and "alter vk5 dc = 0.7\n" in block
    assert "line_dcode0.txt" not in decks[0]


def test_decoder_states_leave_out_a_state_with_a_line_or_node_off_its_level(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(views.spice, "run", _decoder_files(tmp_path, wrong=3))
    states = views.decoder_states("h", "n", tmp_path, "a")
    assert states[3] is None and all(states[upper] for upper in (1, 2, 4, 5, 6, 7))
    assert "refused at upper bits 3 (t1 at 0 V)" in capsys.readouterr().out
    monkeypatch.setattr(views.spice, "run", _decoder_files(tmp_path, wild=6))
    states = views.decoder_states("h", "n", tmp_path, "b")
    assert states[6] is None and states[5] and states[7]
    assert "6 (xcode.s6 at 5.9e+23 V)" in capsys.readouterr().out


def test_decoder_states_refuse_a_missing_file_or_no_inner_node(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setattr(views.spice, "run", _decoder_files(tmp_path, bare=6))
    with pytest.raises(spice.SimulationError, match="not written"):
        views.decoder_states("h", "n", tmp_path, "b")
    monkeypatch.setattr(views.spice, "run", _decoder_files(tmp_path))
    with pytest.raises(spice.SimulationError, match="no node of xkeep"):
        views.decoder_states("h", "n", tmp_path, "c", instance="xkeep")


def test_chained_sweep_starts_a_segment_from_the_code_before_without_its_state(tmp_path, monkeypatch):
    calls = fake_sweep(tmp_path, monkeypatch, "xcode.g1 = 0.1\n")
    monkeypatch.setattr(views, "decoder_states", lambda *args, **kw: [None, None, {"xcode.g1": 0.6}] + [None] * 5)
    views.chained_sweep("h", "n", tmp_path, [0, 8, 16], {}, "line")
    assert calls[1][2]["xcode.g1"] == pytest.approx(0.1) and calls[2][2]["xcode.g1"] == pytest.approx(0.6)
