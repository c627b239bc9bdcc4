# ----------------------------------------------------------------------------
# test_tester.py    Known answers for the tester procedure's own logic
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from bobsled import tester
from bobsled.tester import ProcedureError, Search


def run_search(search, trip):
    """Drive a search with an ideal comparator that reads 1 below the trip."""
    levels = []
    while not search.done():
        levels.append(search.level())
        search.record(int(search.level() < trip))
    return search.trip(), levels


# ----------------------------------------------------------------------------
# Threshold search
# ----------------------------------------------------------------------------

def test_search_finds_the_first_level_that_reads_0():
    trip, levels = run_search(Search(0.05, 12), 0.21234)
    assert trip == pytest.approx(0.2124)
    assert len(levels) == 12


def test_search_moves_up_after_1_and_down_after_0():
    search = Search(0.0, 4, resolution=1.0)
    assert search.level() == 8.0
    search.record(1)
    assert search.level() == 12.0
    search.record(0)
    assert search.level() == 10.0


def test_search_on_a_grid_level_takes_that_level():
    trip, _ = run_search(Search(0.0, 6, resolution=1.0), 17.0)
    assert trip == 17.0
    trip, _ = run_search(Search(0.0, 6, resolution=1.0), 16.5)
    assert trip == 17.0


def test_search_that_never_reads_0_fails():
    with pytest.raises(ProcedureError, match="never reads 0"):
        run_search(Search(0.05, 8), 1.0)


def test_search_that_reads_0_at_once_fails():
    with pytest.raises(ProcedureError, match="already"):
        run_search(Search(0.05, 8), 0.0)


def test_unfinished_search_fails():
    search = Search(0.05, 8)
    search.record(1)
    with pytest.raises(ProcedureError, match="stopped"):
        search.trip()


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_undecided_output_fails():
    with pytest.raises(ProcedureError, match="undecided"):
        tester.decide(0.6, 1.2, 3)
    assert tester.decide(1.1, 1.2, 3) == 1
    assert tester.decide(0.1, 1.2, 3) == 0


def sequencer_run(bits, strobe=None, passes=None):
    """Recorded vectors of a sequencer that strobes every period and reports CMP_OUT."""
    time = np.linspace(0, tester.edge_time(len(bits) + 1), 20001)
    period = np.floor(time / tester.PERIOD).astype(int) - 1
    inside = time - tester.edge_time(0) - period * tester.PERIOD
    out = np.array([bits[p] if 0 <= p < len(bits) and s >= tester.STROBE_DELAY else
                    (bits[p - 1] if 1 <= p <= len(bits) else 0) for p, s in zip(period, inside)])
    reported = np.array([(passes or bits)[p - 1] if 1 <= p <= len(bits) else 0 for p in period])
    high = (inside >= tester.STROBE_DELAY) & (period < len(bits))
    if strobe is not None:
        high &= period != strobe
    return {"time": time, tester.OUT: 1.2 * out, tester.STROBE: 1.2 * high,
            tester.PASS: 1.2 * reported, tester.VALID: 1.2 + 0 * time}


def test_decisions_read_each_strobe():
    vectors = sequencer_run([1, 1, 0, 0])
    assert tester.decisions(vectors, [0, 1, 2, 3], 1.2) == [1, 1, 0, 0]


def test_missing_strobe_fails():
    vectors = sequencer_run([1, 1, 0, 0], strobe=2)
    with pytest.raises(ProcedureError, match="no strobe in period 2"):
        tester.decisions(vectors, [0, 1, 2, 3], 1.2)


def test_pass_bit_unlike_cmp_out_fails():
    vectors = sequencer_run([1, 1, 0, 0], passes=[1, 0, 0, 0])
    with pytest.raises(ProcedureError, match="differs from CMP_OUT"):
        tester.decisions(vectors, [0, 1, 2, 3], 1.2)


def test_only_the_matching_code_is_judged():
    assert tester.expected((0, "pass_low", "off")) == 0
    assert tester.expected((0, "pass_low", "-6dB")) == 1
    assert tester.expected((0, "pass_low", "0dB")) is None
    assert tester.expected((0, "pass_high", "-6dB")) is None
    assert tester.expected((0, "pass_high", "0dB")) == 1
    assert tester.expected((0, "pass_dead4", "0dB_dead4")) == 0
    assert tester.expected((0, "trip_off", "off")) is None


# ----------------------------------------------------------------------------
# Sequence and stimulus
# ----------------------------------------------------------------------------

def test_plan_settles_each_code_before_its_pass_strobe():
    codes, strobes, _ = tester.plan()
    assert codes[0] == (1, "off")
    starts = dict(codes)
    for period, name, code in strobes:
        last_change = max(start for start in starts if start <= period)
        assert starts[last_change] == code or (code, starts[last_change]) == ("0dB_dead4", "0dB_dead4")
        if name.startswith("pass") and period - last_change < tester.CODE_SETTLE:
            # only a strobe that follows its own code without a change may skip settling
            previous = [p for p, _, _ in strobes if p < period]
            assert previous and max(previous) == period - 1
    first = strobes[0][0]
    assert first - 1 >= tester.ENTRY_SETTLE


def test_plan_judges_one_bit_of_each_pass():
    _, strobes, _ = tester.plan()
    passes = [(name, code) for _, name, code in strobes if name.startswith("pass")]
    assert passes == [("pass_low", "off"), ("pass_low", "-6dB"), ("pass_dead4", "0dB_dead4"),
                      ("pass_weak", "0dB_weak"), ("pass_high", "0dB")]
    searches = [name for _, name, _ in strobes if name.startswith("trip")]
    assert searches.count("trip_off") == tester.OFF_SEARCH[1]
    assert searches.count("trip_m6") == tester.M6_SEARCH[1]


def test_threshold_is_constant_during_each_pass():
    _, strobes, moves = tester.plan()
    passes = {}
    for period, name, _ in strobes:
        if name.startswith("pass"):
            passes.setdefault(name, []).append(period)
    for name, periods in passes.items():
        for move_period, _, _ in moves:
            assert not (min(periods) <= move_period < max(periods)), (name, move_period)


def test_dead_group_code_shows_the_minus_6_db_code():
    assert tester.CODES["0dB_dead4"] == tester.CODES["-6dB"]
    assert tester.CODES["0dB"] == (2, 0)


def test_controls_meet_the_sequencer_wait():
    codes, strobes, _ = tester.plan()
    hold, steps, _ = tester.controls(codes)
    first_hold_edge = hold[1][0] + tester.PERIOD / 2
    assert first_hold_edge == pytest.approx(tester.edge_time(strobes[0][0] - tester.CODE_SETTLE))
    minus6 = next(period for period, code in codes if code == "-6dB")
    change = next(time for time, level in steps[0] if time > 0 and level == 1)
    assert change == pytest.approx(tester.edge_time(minus6) - tester.PERIOD / 2)
    assert (minus6 + tester.CODE_SETTLE, "pass_low", "-6dB") in strobes


def test_weak_outn_case_clamps_only_its_own_code():
    assert tester.CODES["0dB_weak"] == (2, 1)
    assert [code for code, (_, clamped) in tester.CODES.items() if clamped] == ["0dB_weak"]
    assert tester.expected((0, "pass_weak", "0dB_weak")) == 0
    codes, strobes, _ = tester.plan()
    weak = next(period for period, code in codes if code == "0dB_weak")
    after = next(period for period, code in codes if period > weak)
    assert (after - 1, "pass_weak", "0dB_weak") in strobes
    assert after - 1 - weak == tester.CODE_SETTLE


def test_plan_fits_its_period_count():
    codes, strobes, _ = tester.plan()
    assert strobes[-1][0] + 2 <= 49


def test_board_brings_out_outn(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "board.spice").write_text(
        ".subckt board A B\n+ C\nxip A B C OUTP OUTN bobsled_tx\n.ends board\n")
    text = tester.board_with_outn(str(tmp_path))
    assert text.startswith(".subckt board_outn A B\n+ C OUTN\n")


def test_board_without_outn_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "board.spice").write_text(".subckt board A B\nxip A B OUTP bobsled_tx\n.ends\n")
    with pytest.raises(ProcedureError, match="OUTN"):
        tester.board_with_outn(str(tmp_path))


def test_deck_enters_test_mode_after_one_clock_period():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    text, strobes, stop = tester.deck("t", 1.2, "h.spice", "n.spice", root)
    line = next(line for line in text.splitlines() if line.startswith("vten"))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    assert values[2] == pytest.approx(1.5 * tester.PERIOD)
    assert values[-1] == 1.2
    assert stop > tester.edge_time(strobes[-1][0] + 1) + tester.PASS_READ
    assert 'sim_args=["test_sequencer.vvp"]' in text


def test_servo_steps_add_up_to_the_search():
    current, base = tester.servo_sources([(5, "step", 0.0512), (6, "set", 0.001)], 0.2)
    values = [float(word) for word in current.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
    assert area / tester.SERVO_C == pytest.approx(0.0512)
    assert pairs[1][0] > tester.edge_time(5) + tester.READ_DELAY
    assert pairs[-1][0] < tester.edge_time(6) + tester.STROBE_DELAY
    levels = [float(word) for word in base.split()][1::2]
    assert levels[0] == 0.2 and levels[-1] == pytest.approx(0.201)


def test_replay_rejects_a_threshold_off_the_search():
    _, strobes, _ = tester.plan()
    time = np.linspace(0, tester.edge_time(strobes[-1][0]) + tester.PERIOD, 200001)
    vectors = {"time": time, tester.OUT: 0 * time, tester.VTH: 0 * time + 0.2548,
               tester.VDET: 0 * time, tester.STROBE: 0 * time + 1.2, tester.PASS: 0 * time,
               tester.VALID: 0 * time + 1.2}
    with pytest.raises(ProcedureError, match="VTH at strobe"):
        tester.analyse(vectors, strobes, 1.2)


def test_pwl_steps_hold_then_move():
    text = tester.pwl([(0.0, 0), (10e-9, 1), (20e-9, 0)], 1.2)
    values = [float(word) for word in text.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == (10e-9, 0.0)
    assert pairs[2][1] == pytest.approx(1.2)
    assert pairs[3] == (20e-9, pytest.approx(1.2))
    assert pairs[4][1] == 0.0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ProcedureError, match="missing"):
        tester.procedure(str(tmp_path), 1.2, str(tmp_path / "missing.spice"),
                         str(tmp_path / "missing.spice"), str(tmp_path))


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(ProcedureError, match="is missing"):
        tester.compile_sequencer(str(tmp_path), str(tmp_path))


def test_broken_sequencer_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "test_sequencer.sv").write_text("module test_sequencer(input logic clk;\n")
    with pytest.raises(ProcedureError, match="iverilog failed"):
        tester.compile_sequencer(str(tmp_path), str(tmp_path))


def fake_runs(monkeypatch, tmp_path, outcomes):
    """procedure() with simulate() replaced: each call takes the next outcome."""
    for name in ("h.spice", "n.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    calls = []

    def simulate(name, text, folder):
        calls.append((name, text))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        raise ProcedureError("stand-in run ends here")

    monkeypatch.setattr(tester, "compile_sequencer", lambda root, folder: None)
    monkeypatch.setattr(tester, "simulate", simulate)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with pytest.raises(ProcedureError) as raised:
        tester.procedure(str(tmp_path), 1.2, str(tmp_path / "h.spice"), str(tmp_path / "n.spice"), root)
    return calls, str(raised.value)


def test_time_step_stop_fails_without_a_second_run(monkeypatch, tmp_path):
    stop = ProcedureError("testmode: ngspice failed (timestep too small), see testmode.log")
    calls, message = fake_runs(monkeypatch, tmp_path, [stop])
    assert [name for name, _ in calls] == ["testmode"]
    assert "timestep too small" in message
    assert "cshunt" not in calls[0][1]


def test_other_failure_is_not_run_again(monkeypatch, tmp_path):
    crash = ProcedureError("testmode: ngspice failed (exit 1), see testmode.log")
    calls, message = fake_runs(monkeypatch, tmp_path, [crash])
    assert len(calls) == 1 and "exit 1" in message


@pytest.mark.parametrize("case, reason", [
    ("ngspice_timestep.txt", "timestep too small"),
    ("ngspice_unknown_subckt.txt", "error"),
])
def test_simulate_fails_on_a_stopped_run(monkeypatch, tmp_path, case, reason):
    cases = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
    monkeypatch.setenv("PATH", os.path.join(cases, "fake_ngspice") + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", os.path.join(cases, case))
    with pytest.raises(ProcedureError, match=f"(?i){reason}"):
        tester.simulate("testmode", "* deck\n", str(tmp_path))


# ----------------------------------------------------------------------------
# Step guard
# ----------------------------------------------------------------------------

def guard_times(text):
    values = [float(word) for word in text.split()]
    return values[0::2], values[1::2]


def test_guard_covers_every_period_from_the_first_strobe_to_the_last():
    _, strobes, _ = tester.plan()
    times, _ = guard_times(tester.guard_points(strobes))
    periods = {int(time // tester.PERIOD) - 1 for time in times[1:]}
    read = [period for period, _, _ in strobes]
    assert periods == set(range(min(read), max(read) + 1))
    # the periods between the weak OUTN pass and the 0 dB pass, where the
    # sequencer strobes but the procedure reads nothing
    assert periods > set(read)
    for period in periods:
        inside = [time - tester.edge_time(period) for time in times[1:]
                  if int(time // tester.PERIOD) - 1 == period]
        assert inside[0] == pytest.approx(tester.GUARD[0])
        assert inside[-1] == pytest.approx(tester.GUARD[1])


def test_guard_breakpoints_are_evenly_spaced_and_alternate():
    times, levels = guard_times(tester.guard_points([(7, "trip_off", "off")]))
    gaps = np.diff(times[1:])
    assert gaps == pytest.approx(np.full(len(gaps), tester.GUARD_STEP))
    assert all(a != b for a, b in zip(levels, levels[1:]))


def test_guard_window_holds_the_latch_after_the_strobe():
    assert tester.GUARD[0] > tester.STROBE_DELAY
    assert tester.GUARD[1] < tester.READ_DELAY


def test_deck_has_the_guard_and_no_shunt():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    text, strobes, _ = tester.deck("t", 1.2, "h.spice", "n.spice", root)
    line = next(line for line in text.splitlines() if line.startswith("vguard"))
    assert tester.guard_points(strobes) in line
    assert "cshunt" not in text
    assert f"set xtrtol={tester.XTRTOL}" in text
