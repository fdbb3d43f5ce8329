import pytest

from measure import MeasureError, state, twopass
from tests.postrun import ROOT, SETTLED

CASES = ROOT / "tests" / "cases"


def settled():
    return state.read(SETTLED)


# READING WRNODEV FILES

def test_read_known_values():
    nodes = settled()
    assert nodes["vdd"] == pytest.approx(1.0795)
    assert nodes["xdut.xlna.sump"] == pytest.approx(0.1574)
    assert len(nodes) == 19


@pytest.mark.parametrize("name, reason", [("op_garbled.ic", "not a .ic line"), ("op_nan.ic", "NaN"),
                                          ("empty.txt", "no node voltages"), ("absent.ic", "missing")])
def test_read_refuses_bad_files(name, reason):
    with pytest.raises(MeasureError, match=reason):
        state.read(CASES / name)


# CHECKS OF AN OPERATING POINT

def test_check_gives_worst_node_error():
    error, node = state.check(settled())
    assert error == pytest.approx(0.3e-3, abs=1e-9)
    assert node == "xdut.xbuf.summ"


@pytest.mark.parametrize("first, second", [(0.005, 0.012), (0.012, 0.005)])
def test_check_picks_worst_in_either_order(first, second):
    nodes = settled()
    nodes["xdut.xlna.gnp"] = nodes["xdut.vbn"] + first
    nodes["xdut.xbuf.dcn"] = nodes["outn"] - second
    worst = "xdut.xbuf.dcn" if second > first else "xdut.xlna.gnp"
    assert state.check(nodes) == (pytest.approx(0.012, abs=1e-9), worst)


def test_check_reports_a_large_error_without_refusing():
    nodes = settled()
    nodes["xdut.xlna.dcp"] = nodes["xdut.xlna.lsp"] - 0.124
    assert state.check(nodes) == (pytest.approx(0.124, abs=1e-9), "xdut.xlna.dcp")


def test_check_refuses_asserted_reset():
    nodes = settled()
    nodes["xdut.por"] = nodes["vdd"]
    with pytest.raises(MeasureError, match="reset still asserted"):
        state.check(nodes)
    nodes["xdut.por"] = 0.05
    assert state.check(nodes)[0] > 0


def test_check_refuses_missing_node():
    nodes = settled()
    del nodes["xdut.xbuf.sump"]
    with pytest.raises(MeasureError, match="lacks xdut.xbuf.sump"):
        state.check(nodes)


# NODE SETS

def test_source_driven_nodes_are_dropped():
    driven = state.source_nodes(["VSP srcp 0 dc 0 ac 0.5", "XDUT vdd 0 inp duiker", "BSN srcn 0 v = 0"])
    driven |= state.source_nodes(["VSUPPLY supply 0 1.2", "RSUPPLY supply vdd 10"], "xbench.")
    assert driven == {"srcp", "srcn", "xbench.supply"}
    kept = state.settable(settled(), driven)
    assert "srcp" not in kept and "xbench.supply" not in kept
    assert kept["vdd"] == pytest.approx(1.0795)


def test_settable_needs_dut_nodes():
    with pytest.raises(MeasureError, match="no node of xdut"):
        state.settable({"vdd": 1.2, "xdut.x1.a#int": 0.3}, set())


def test_nodesets_choose_by_code():
    lines = state.nodeset_lines({3: {"a": 0.25, "b": 1.0}, 12: {"a": 0.5, "b": 2.0}})
    assert lines == [".nodeset v(a)={code == 3 ? 0.25 : 0.5}", ".nodeset v(b)={code == 3 ? 1 : 2}"]
    assert state.nodeset_lines({12: {"a": 0.5}}) == [".nodeset v(a)={0.5}"]
    assert state.nodeset_lines({3: {"a": 0.25}, 12: {"a": 0.5}}, keyword=".ic") == [".ic v(a)={code == 3 ? 0.25 : 0.5}"]


def test_nodesets_refuse_unequal_node_lists():
    with pytest.raises(MeasureError, match="other nodes"):
        state.nodeset_lines({3: {"a": 0.25}, 12: {"a": 0.5, "b": 2.0}})
    with pytest.raises(MeasureError, match="no states"):
        state.nodeset_lines({})


# DECK HANDLING OF THE TWO PASSES

DECK = """duiker test deck
.include state.spice
.param code=15
VSP srcp 0 dc 0
.control
foreach code 00 07 15
  alterparam code=$code
end
.endc
.end
"""


def test_split_deck_and_codes():
    title, circuit, control = twopass.split_deck(DECK)
    assert title == "duiker test deck"
    assert circuit == [".include state.spice", ".param code=15", "VSP srcp 0 dc 0"]
    assert twopass.codes(circuit, control) == [0, 7, 15]
    assert twopass.codes([".param code=12"], ["op"]) == [12]


@pytest.mark.parametrize("deck, reason", [(".param code=1\n.control\nop\n.endc\n", "title"),
                                          ("title\n.param code=1\n", "no .control"),
                                          ("title\n.param gain=1\n.control\nop\n.endc\n", "no gain code"),
                                          ("title\n.param code=16\n.control\nop\n.endc\n", "outside 0 to 15")])
def test_bad_decks_fail(deck, reason):
    with pytest.raises(MeasureError, match=reason):
        title, circuit, control = twopass.split_deck(deck)
        twopass.codes(circuit, control)


def test_powerup_records_the_state_at_its_end():
    assert twopass.powerup_control(150, "200n") == [".control", "tran 20n 150u 0 200n uic", "wrnodev powered.ic", ".endc"]


def fake_ngspice(logs, tried):
    """A stand-in for run_ngspice that writes the next log and fails as ngspice would on it."""
    def run(folder, name, text):
        tried.append(text)
        log = logs[len(tried) - 1]
        (folder / f"{name}.log").write_text(log)
        twopass.check_log(f"{name}.log", log, 1 if "aborted" in log or "rror" in log else 0)
        return log
    return run


def stop_at(seconds):
    return f"doAnalyses: TRAN:  Timestep too small; time = {seconds}, timestep = 2.5e-19: trouble with node \"xdut.xbias.vn\"\n" \
           "tran simulation(s) aborted\n"


STOP = stop_at(4e-05)
DONE = "No. of Data Rows : 1031\n"


def test_powerup_windows_each_stop_until_it_runs_through(tmp_path, monkeypatch, capsys):
    tried = []
    monkeypatch.setattr(twopass, "run_ngspice", fake_ngspice([stop_at(3.96e-05), stop_at(5.54e-04), DONE], tried))
    assert twopass.stepped_down(tmp_path, "powerup", lambda cap, stops: (cap, list(stops))) == DONE
    assert tried == [("200n", []), ("200n", [3.96e-05]), ("200n", [3.96e-05, 5.54e-04])]
    # the sign-off voids a run whose output quotes an ngspice failure
    printed = capsys.readouterr().out
    assert "stopped at 3.96e-05 s" in printed and not twopass.FAILURES.search(printed)


def test_powerup_stop_inside_a_window_goes_to_short_steps(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(twopass, "run_ngspice", fake_ngspice([stop_at(3.96e-05), stop_at(3.97e-05), DONE], tried))
    twopass.stepped_down(tmp_path, "powerup", lambda cap, stops: (cap, list(stops)))
    assert tried[-1] == ("20n", []) and len(tried) == 3


def test_powerup_goes_to_short_steps_after_the_last_window(tmp_path, monkeypatch):
    tried = []
    logs = [stop_at(seconds) for seconds in (1e-05, 5e-05, 9e-05, 1.3e-04)] + [DONE]
    monkeypatch.setattr(twopass, "run_ngspice", fake_ngspice(logs, tried))
    twopass.stepped_down(tmp_path, "powerup", lambda cap, stops: (cap, list(stops)))
    assert [cap for cap, _ in tried] == ["200n"] * 4 + ["20n"]


def test_hold_steps_down_to_its_own_cap(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(twopass, "run_ngspice", fake_ngspice([stop_at(2.15e-03), stop_at(2.151e-03), DONE], tried))
    twopass.stepped_down(tmp_path, "settle", lambda cap, stops: (cap, list(stops)), ("2m", "20u"))
    assert tried == [("2m", []), ("2m", [2.15e-03]), ("20u", [])]


def test_powerup_stops_with_short_steps_too(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(twopass, "run_ngspice", fake_ngspice([STOP, STOP, STOP], tried))
    with pytest.raises(MeasureError, match="Timestep too small; time = 4e-05"):
        twopass.stepped_down(tmp_path, "powerup", lambda cap, stops: (cap, list(stops)))
    assert tried[-1] == ("20n", [])


def test_powerup_other_failures_are_not_retried(tmp_path, monkeypatch):
    tried = []
    monkeypatch.setattr(twopass, "run_ngspice", fake_ngspice(["Error: unknown subckt: duiker\n", DONE], tried))
    with pytest.raises(MeasureError, match="unknown subckt"):
        twopass.stepped_down(tmp_path, "powerup", lambda cap, stops: (cap, list(stops)))
    assert len(tried) == 1


def test_step_window_corners():
    assert twopass.window_lines([]) == []
    lines = twopass.window_lines([5e-6])
    corners = [float(word) for line in lines[2:-2] for word in line.split()[1::2]]
    # every 40 ns from 1 us before the stop to 20 us after it
    assert corners[0] == pytest.approx(4e-6) and corners[-1] == pytest.approx(25e-6)
    assert len(corners) == 526 and all(b - a == pytest.approx(40e-9) for a, b in zip(corners, corners[1:]))
    assert lines[1].startswith("VSTEPS steps 0 pwl(0 0") and lines[-1] == "RSTEPS steps 0 1meg"
    # none at or before zero, and overlapping windows merge
    assert float(twopass.window_lines([0.5e-6])[2].split()[1]) == pytest.approx(40e-9)
    merged = [float(word) for line in twopass.window_lines([5e-6, 9e-6])[2:-2] for word in line.split()[1::2]]
    assert len(merged) == len(set(merged)) and merged[-1] == pytest.approx(29e-6)


# STARTING STATES OTHER THAN THE RECORDED ONE

def test_started_replaces_and_releases():
    nodes = {"outp": 0.35, "xdut.xbuf.sump": 0.34, "xdut.xbuf.xamp.firstp": 0.5, "xdut.xlna.sump": 0.16}
    start = state.started(nodes, ["outp=0.8", "xdut.xbuf.sump=0.8"], ["xdut.xbuf."])
    assert start == {"outp": 0.8, "xdut.xbuf.sump": 0.8, "xdut.xlna.sump": 0.16}
    assert state.started(nodes) == nodes


@pytest.mark.parametrize("pair, reason", [("outp", "NODE=VOLTS"), ("outp=high", "NODE=VOLTS"), ("outp=nan", "NODE=VOLTS"),
                                          ("nowhere=0.8", "does not hold")])
def test_started_refuses_bad_node_sets(pair, reason):
    with pytest.raises(MeasureError, match=reason):
        state.started({"outp": 0.35}, [pair])


def test_settling_holds_each_code_in_turn():
    lines = twopass.settle_control([3, 12], 20, "2m")
    # code 3 is 0011 in binary: bits 1 and 0 to vdd, bits 3 and 2 to vss
    assert lines[1:9] == ["alter @r.xbench.xcode.rh0[resistance] = 1e4", "alter @r.xbench.xcode.rl0[resistance] = 1e13",
                          "alter @r.xbench.xcode.rh1[resistance] = 1e4", "alter @r.xbench.xcode.rl1[resistance] = 1e13",
                          "alter @r.xbench.xcode.rh2[resistance] = 1e13", "alter @r.xbench.xcode.rl2[resistance] = 1e4",
                          "alter @r.xbench.xcode.rh3[resistance] = 1e13", "alter @r.xbench.xcode.rl3[resistance] = 1e4"]
    assert lines[9:12] == ["tran 10u 20m 0 2m", "wrnodev settled_03.ic", "destroy all"]
    assert "alter @r.xbench.xcode.rh3[resistance] = 1e4" in lines[12:20]
    assert lines[20:22] == ["tran 10u 20m 0 2m", "wrnodev settled_12.ic"]
    assert "reset" not in lines and lines[0] == ".control" and lines[-1] == ".endc"


@pytest.mark.parametrize("text, failed", [("Error: no such vector v(x)\n", True), ("doAnalyses: TRAN:  Timestep too small\n", True),
                                          ("Warning: Dynamic gmin stepping failed\nNote: Dynamic gmin stepping completed\n", False),
                                          ("error = 0.5\n", False)])
def test_ngspice_failures_are_recognised(text, failed):
    assert bool(twopass.FAILURES.search(text)) == failed


def test_failing_line_is_quoted_whole():
    with pytest.raises(MeasureError, match=r'^run.log: doAnalyses: TRAN:  Timestep too small; time = 4e-05, timestep = 2.5e-19: trouble with node "xdut.xbias.vn"$'):
        twopass.check_log("run.log", "Note: fine\n" + STOP, 1)
    with pytest.raises(MeasureError, match="exit code 2"):
        twopass.check_log("run.log", "Note: fine\n", 2)
    twopass.check_log("run.log", "Note: fine\n", 0)
