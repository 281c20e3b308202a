# ---------------------------------------------------------------------------
# test_spice.py : ngspice runs, pools and CPU figures
# ---------------------------------------------------------------------------
import pytest

from freda import cpu, spice

RUSAGE = """Total iterations = 7740
Transient timepoints = 1610
Total analysis time (seconds) = 230.014
Transient analysis time = 174.85
AC analysis time = 0
"""


# ---------------------------------------------------------------------------
# pools
# ---------------------------------------------------------------------------
def test_pool_is_one_run_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert spice.pool_size(5) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert spice.pool_size(5) == 5
    assert spice.pool_size(1) == 1


@pytest.mark.parametrize("wanted", [0, -2, 1.5, True, "3"])
def test_pool_refuses_a_size_that_is_no_count(wanted):
    with pytest.raises(ValueError):
        spice.pool_size(wanted)


# ---------------------------------------------------------------------------
# CPU figures
# ---------------------------------------------------------------------------
def test_analysis_split_gives_the_operating_point_and_step_shares():
    before, steps = spice.analysis_split(RUSAGE)
    assert before == pytest.approx(55.164 / 230.014)
    assert steps == pytest.approx(174.85 / 230.014)


@pytest.mark.parametrize("text", [
    "",
    RUSAGE.replace("Transient analysis time = 174.85", ""),
    RUSAGE.replace("Total analysis time (seconds) = 230.014", "Total analysis time (seconds) = 100"),
    RUSAGE.replace("174.85", "nan"),
    RUSAGE.replace("174.85", "0"),
])
def test_analysis_split_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(spice.SimulationError):
        spice.analysis_split(text)


def test_run_records_its_cpu_and_its_ledger_line(tmp_path):
    deck = """* busy loop for a measurable CPU time
r1 a 0 1k
i1 0 a 1m
c1 a 0 1p
.control
tran 1p 20n
rusage all
.endc
.end
"""
    before = cpu.report()
    log = spice.run(deck, "busy", tmp_path)
    seconds = spice.run_cpu("busy", tmp_path)
    assert 0 < seconds < 60
    name, booked, wall = (tmp_path / "cpu.tsv").read_text().splitlines()[-1].split("\t")
    assert name == "busy" and float(booked) == pytest.approx(seconds, abs=0.01) and float(wall) > 0
    assert spice.analysis_split(log)[1] > 0
    after = dict(line.split(" = ") for line in cpu.report())
    assert int(after["ngspice_runs"]) == int(dict(line.split(" = ") for line in before)["ngspice_runs"]) + 1
    assert float(after["cpu_s"]) >= float(after["ngspice_cpu_s"]) - 0.1
    with pytest.raises(spice.SimulationError):
        spice.run_cpu("never_run", tmp_path)


def test_run_fails_on_an_error_and_still_records_it(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n", "broken", tmp_path)
    assert (tmp_path / "cpu.tsv").read_text().startswith("broken\t")


# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------
def test_measures_read_printed_and_measured_values():
    log = "gain3 = -1.25e-01\ntdelay = 1.5e-11 targ= 2.0e-11 trig= 5.0e-12\nv(a) = 3.0e-01,2.0e-02\n"
    values = spice.measures(log, ["gain3", "tdelay", "v(a)"])
    assert values == {"gain3": -0.125, "tdelay": 1.5e-11, "v(a)": 0.3}


@pytest.mark.parametrize("log", ["cin23 = 2.020Note: Starting dynamic gmin stepping\n", "cin2 = 2.0e-15\n",
                                 "cin23 = \n", ""])
def test_measures_refuse_a_value_run_into_text_or_missing(log):
    with pytest.raises(spice.SimulationError):
        spice.measures(log, ["cin23"])


def test_run_keeps_the_printed_lines_whole_and_the_notes_after_them(tmp_path):
    deck = """* printed values with a singular start
r1 a 0 1k
i1 0 a 1m
c1 b 0 1p
.control
op
print v(a)
.endc
.end
"""
    log = spice.run(deck, "notes", tmp_path)
    assert spice.measures(log, ["v(a)"])["v(a)"] == pytest.approx(1.0, rel=1e-6)
    assert log.index("v(a) = ") < log.index("Starting dynamic gmin stepping")
    assert (tmp_path / "notes.log").read_text() == log
    assert not (tmp_path / "notes.err").exists()
