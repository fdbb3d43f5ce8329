from measure import powerup


def test_each_ramp_runs_with_the_preamble():
    control = ["set wr_vecnames", "", "* 1 US RAMP", "tran 20n 260u 0 $step_cap uic", "wrdata fast.txt vdd",
               "* 1 MS RAMP", "alterparam ramp=1m", "reset", "tran 20n 1.26m 0 $step_cap uic"]
    fast, slow = powerup.ramps(control)
    assert fast == ["set wr_vecnames", "", "* 1 US RAMP", "tran 20n 260u 0 $step_cap uic", "wrdata fast.txt vdd"]
    assert slow == ["set wr_vecnames", "", "* 1 MS RAMP", "alterparam ramp=1m", "reset", "tran 20n 1.26m 0 $step_cap uic"]


def test_a_deck_without_ramp_sections_runs_whole():
    control = ["* the reference current", "tran 20n 260u 0 $step_cap uic"]
    assert powerup.ramps(control) == [control]


def test_only_capital_headings_split():
    assert len(powerup.ramps(["* the ramp", "tran 1n 1u", "* slow RAMP", "op"])) == 1
