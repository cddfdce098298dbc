"""ngspice runs"""

from pathlib import Path

import pytest

from slotune import ngspice, ring

RC = """RC step
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 5n
.control
run
meas tran rise63 when v(out)=0.6321 rise=1
echo "tau_ps = $&rise63"
{extra}
.endc
.end
"""


def test_known_time_constant(tmp_path):
    log = ngspice.run(RC.format(extra=""), tmp_path, "rc")
    assert ngspice.values(log)["rise63"] == pytest.approx(1e-9, rel=0.01)


@pytest.fixture
def commands(monkeypatch):
    """The command lines of every ngspice run, which still runs."""
    found = []
    original = ngspice.subprocess.run

    def spy(command, **options):
        found.append(command)
        return original(command, **options)

    monkeypatch.setattr(ngspice.subprocess, "run", spy)
    return found


def test_run_at_lower_priority_gives_the_same_answer(tmp_path, commands):
    log = ngspice.run(RC.format(extra=""), tmp_path, "rc", niceness=10)
    assert ngspice.values(log)["rise63"] == pytest.approx(1e-9, rel=0.01)
    assert commands == [["nice", "-n", "10", "ngspice", "-b", "rc.sp"]]
    ngspice.run(RC.format(extra=""), tmp_path, "rc", niceness=0)
    assert commands[-1] == ["ngspice", "-b", "rc.sp"]


def test_runs_are_nice_unless_told_otherwise(tmp_path, commands):
    ngspice.run(RC.format(extra=""), tmp_path, "rc")
    assert commands[-1] == ["nice", "-n", "10", "ngspice", "-b", "rc.sp"]
    log = ngspice.run(RC.format(extra=""), tmp_path, "rc", niceness=0)
    assert commands[-1] == ["ngspice", "-b", "rc.sp"]
    assert ngspice.values(log)["rise63"] == pytest.approx(1e-9, rel=0.01)


def test_failed_measure_fails(tmp_path):
    deck = RC.format(extra="meas tran never when v(out)=2 rise=1")
    with pytest.raises(ngspice.SimulationError, match="never"):
        ngspice.run(deck, tmp_path, "rc")


def test_bad_deck_fails(tmp_path):
    deck = RC.replace("r1 in out 1k", "x1 in out nosuchcell")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "rc")


def test_a_table_model_without_its_file_fails(tmp_path):
    deck = RC.replace("c1 out 0 1p", "c1 out 0 1p\na1 %vd(in 0) %vd(in 0) %vd(tab 0) lookup\n"
                      ".model lookup table2d (order=2 file=\"nothere.tbl\")\nrtab tab 0 1k")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "rc")


def test_a_missing_table_file_is_an_error_line():
    line = "Instance: a1   Message: cannot open file ring_vp.tbl"
    assert ngspice.log_errors(["Circuit: settle", line, "tau_ps = 1e-9"]) == [line]


def test_values_take_the_last_of_each_name():
    assert ngspice.values("a = 1\nb = 2.5e-3\na = 3\n") == {"a": 3.0, "b": 2.5e-3}


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="not run by signoff"):
        ngspice.Corner()


def test_wire_load_defaults_to_schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CWIRE_FF", raising=False)
    assert ngspice.wire_load() == "0.15f"


def test_wire_load_doubled(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CWIRE_FF", "0.3")
    assert ngspice.wire_load() == "0.3f"


@pytest.mark.parametrize("text", ["", "0.3f", "fF", "-0.15", "100"])
def test_wire_load_garbled_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CWIRE_FF", text)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_CWIRE_FF"):
        ngspice.wire_load()


PAUSED = """Paused PWL
vref a 0 pwl(0 0 1n 0 1.05n 1 3n 1 3.05n 0)
vlate b a pulse(0 0 4.5n 50p 50p 1950p 4n)
r1 b 0 1k
.control
stop when time > 4n
tran 1p 14n 0 40p
alter @vlate[pulse] = [ 0 1 5.2n 50p 50p 1950p 4n ]
{extra}
resume
meas tran placed when v(b)=0.5 rise=2
meas tran again when v(b)=0.5 rise=3
.endc
.end
"""


def test_a_planned_pause_passes_and_the_altered_source_takes_effect(tmp_path):
    log = ngspice.run(PAUSED.format(extra="delete all"), tmp_path, "paused", pauses=1)
    assert ngspice.values(log)["placed"] == pytest.approx(5.225e-9, abs=1e-13)
    assert ngspice.values(log)["again"] == pytest.approx(9.225e-9, abs=1e-13)


def test_an_unplanned_or_missing_pause_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="paused 1 times, not 0"):
        ngspice.run(PAUSED.format(extra="delete all"), tmp_path, "paused")
    with pytest.raises(ngspice.SimulationError, match="paused 0 times, not 1"):
        ngspice.run(RC.format(extra=""), tmp_path, "rc", pauses=1)


def test_a_pause_that_is_not_lifted_fails(tmp_path):
    # The stop condition still holds after the resume, so the run pauses again and its measures find nothing
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(PAUSED.format(extra=""), tmp_path, "paused", pauses=1)


SESSION = """Session
vref a 0 pulse(0 1 1n 50p 50p 1950p 4n)
r1 a b 1k
c1 b 0 1f
.control
stop when time > 4n
tran 1p 20n 0 40p
echo SYNC
.endc
.end
"""


def test_a_session_pauses_reads_resumes_and_ends(tmp_path):
    session = ngspice.Session(SESSION, tmp_path, "session")
    assert "time = 4.0" in session.send("print time[length(time)-1]").replace("time[length(time)-1]", "time")
    session.send("delete all", "stop when time > 12n", "resume")
    assert ngspice.values(session.send("meas tran second when v(a)=0.5 rise=2"))["second"] == pytest.approx(5.025e-9)
    session.send("delete all", "resume")
    log = session.close(pauses=2)
    assert ngspice.values(log)["second"] == pytest.approx(5.025e-9)
    assert (tmp_path / "session.log").read_text() == log


def test_a_session_that_ends_early_or_pauses_otherwise_fails(tmp_path):
    session = ngspice.Session(SESSION, tmp_path, "session")
    with pytest.raises(ngspice.SimulationError, match="paused 1 times, not 2"):
        session.close(pauses=2)
    with pytest.raises(ngspice.SimulationError, match="before it answered"):
        ngspice.Session(SESSION.replace("echo SYNC", "quit"), tmp_path, "ended")


def test_a_session_stops_at_an_error_and_keeps_its_log(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such command"):
        with ngspice.Session(SESSION, tmp_path, "session") as session:
            session.send("nosuchcommand")
    assert "nosuchcommand" in (tmp_path / "session.log").read_text()
    assert session.process.poll() is not None


def crossing_corner(monkeypatch, **values):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    settings = {"SIGNOFF_CORNER": "ss", "SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice",
                "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
                "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2"}
    settings.update(values)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return ngspice.Corner()


def test_corner_at_its_own_conditions_is_not_crossed(monkeypatch):
    assert not crossing_corner(monkeypatch).crossed()


@pytest.mark.parametrize("name, value", [("SIGNOFF_TEMP", "-40"), ("SIGNOFF_VDD", "0.735"),
                                         ("SIGNOFF_RSCALE", "0.8"), ("SIGNOFF_CSCALE", "0.8")])
def test_any_changed_condition_is_crossed(monkeypatch, name, value):
    assert crossing_corner(monkeypatch, **{name: value}).crossed()


def test_crossed_run_waits_as_the_slowest_corner(monkeypatch):
    corner = crossing_corner(monkeypatch, SIGNOFF_CORNER="ff", SIGNOFF_VDD="0.665", SIGNOFF_TEMP="125",
                             SIGNOFF_RSCALE="0.8", SIGNOFF_CSCALE="0.8")
    assert ring.timing_corner(corner) == "ss"
    corner = crossing_corner(monkeypatch, SIGNOFF_CORNER="ff", SIGNOFF_VDD="0.735", SIGNOFF_TEMP="-40",
                             SIGNOFF_RSCALE="0.8", SIGNOFF_CSCALE="0.8")
    assert ring.timing_corner(corner) == "ff"


def test_unknown_corner_fails(monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="no corner sf"):
        crossing_corner(monkeypatch, SIGNOFF_CORNER="sf").crossed()


def test_pick_takes_the_corners_own_or_the_safest_entry(monkeypatch):
    steps = {"tt": 2e-12, "ss": 4e-12, "ff": 2e-12}
    assert crossing_corner(monkeypatch).pick(steps, min) == 4e-12
    assert crossing_corner(monkeypatch, SIGNOFF_TEMP="-40").pick(steps, min) == 2e-12
    waits = {"tt": 4, "ss": 8, "ff": 3}
    assert crossing_corner(monkeypatch, SIGNOFF_CORNER="ff", SIGNOFF_VDD="0.735", SIGNOFF_TEMP="-40",
                           SIGNOFF_RSCALE="1.2", SIGNOFF_CSCALE="1.2").pick(waits, max) == 8


def test_pick_of_a_corner_missing_from_the_table_fails(monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="no entry for corner ss"):
        crossing_corner(monkeypatch).pick({"tt": 1, "ff": 2}, min)
