import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402

NAMES = ["time", "v(vdd)", "v(bot)", "v(ready)", "v(vddd)"] + [f"v({g})" for g in measure.GATES]
RAIL = 2.6


def gates_for(state):
    """Gate levels that form one state, or every switch off for None."""
    on = measure.STATES[state] if state else set()
    levels = []
    for gate in measure.GATES:
        if gate in measure.PMOS:
            levels.append(0.0 if gate in on else RAIL)
        else:
            levels.append(RAIL if gate in on else 0.0)
    return levels


def write(path, rows):
    lines = [" ".join(NAMES)]
    for time, rail, bottom, ready, state in rows:
        values = [time, rail, bottom, ready, 1.2] + gates_for(state)
        lines.append(" ".join(f"{value:.9g}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def moves(rows, levels, states):
    """Appends one move every 100 us from 200 us, each with a 0.5 us dead time."""
    time = 200e-6
    for level, state in zip(levels, states):
        rows.append((time, 2.6, level, 1.2, None))
        rows.append((time + 0.5e-6, 2.6, level, 1.2, state))
        rows.append((time + 50e-6, 2.6, level, 1.2, state))
        time += 100e-6
    return rows


def cycle(vc=None):
    """A clean AS SP AP SP AS run, with 0.5 us dead times; vc overrides the move levels."""
    vc = vc or [0.8838, 1.7675, 1.7325, 0.8663]
    rows = [(0.0, 0.0, 0.6, 0.0, "AS"), (10e-6, 2.4, 0.6, 0.0, "AS"), (100e-6, 2.6, 0.65, 1.2, "AS")]
    return moves(rows, vc, ["SP", "AP", "SP", "AS"])


def test_clean_cycle_has_no_error(tmp_path):
    figures = measure.system(measure.read_table(write(tmp_path / "t.dat", cycle())), ["AS", "SP", "AP", "SP", "AS"])
    assert figures["errors"] == 0
    assert figures["moves"] == 4
    assert figures["t_ready_us"] == pytest.approx(100.0)
    assert figures["vc_move1_v"] == pytest.approx(0.8838)


def test_move_far_from_its_threshold_is_wrong(tmp_path):
    # 0.84 V is 5 % below the rising threshold of 0.884 V
    figures = measure.system(measure.read_table(write(tmp_path / "t.dat", cycle([0.84, 1.7675, 1.7325, 0.8663]))),
                             ["AS", "SP", "AP", "SP", "AS"])
    assert figures["wrong_moves"] == 1
    assert figures["errors"] == 1


def test_missing_and_extra_states_are_counted(tmp_path):
    rows = cycle()
    del rows[9:12]  # the second SP with its dead time
    figures = measure.system(measure.read_table(write(tmp_path / "t.dat", rows)), ["AS", "SP", "AP", "SP", "AS"])
    assert figures["sequence_errors"] == 1
    assert figures["wrong_moves"] == 1  # AP straight to AS is no move at all
    rows = cycle() + [(700e-6, 2.6, 0.8663, 1.2, "SP")]
    figures = measure.system(measure.read_table(write(tmp_path / "u.dat", rows)), ["AS", "SP", "AP", "SP", "AS"])
    assert figures["sequence_errors"] == 1


def test_overlap_is_counted_once_per_event(tmp_path):
    rows = cycle()
    path = write(tmp_path / "t.dat", rows)
    lines = path.read_text().splitlines()
    fields = lines[4].split()  # the dead time before the first move
    s1 = NAMES.index("v(g_s1)")
    p1b = NAMES.index("v(g_p1b)")
    fields[s1] = "0"
    fields[p1b] = str(RAIL)
    lines[4] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    figures = measure.system(measure.read_table(path), ["AS", "SP", "AP", "SP", "AS"])
    assert figures["overlaps"] == 1


@pytest.mark.parametrize("order", [(1.65, 3.7), (3.7, 1.65)])
def test_rail_excursions_either_way_in_both_orders(tmp_path, order):
    rows = cycle()
    rows.insert(3, (150e-6, order[0], 0.65, 1.2, "AS"))
    rows.insert(4, (160e-6, 2.6, 0.65, 1.2, "AS"))
    rows.insert(5, (170e-6, order[1], 0.65, 1.2, "AS"))
    rows.insert(6, (180e-6, 2.6, 0.65, 1.2, "AS"))
    figures = measure.system(measure.read_table(write(tmp_path / "t.dat", rows)), ["AS", "SP", "AP", "SP", "AS"])
    assert figures["rail_min_v"] == pytest.approx(1.65)
    assert figures["rail_max_v"] == pytest.approx(3.7)
    assert figures["errors"] == 2


def test_long_gap_counts(tmp_path):
    rows = cycle()
    time, rail, level, ready, _ = rows[3]
    rows.insert(4, (time + 0.4e-6, rail, level, ready, None))
    rows[5] = (time + 5e-6, rail, level, ready, "SP")
    figures = measure.system(measure.read_table(write(tmp_path / "t.dat", rows)), ["AS", "SP", "AP", "SP", "AS"])
    assert figures["long_gaps"] == 1


def test_no_ready_is_an_error(tmp_path):
    rows = [(time, rail, level, 0.0, state) for time, rail, level, _, state in cycle()]
    figures = measure.system(measure.read_table(write(tmp_path / "t.dat", rows)), ["AS", "SP", "AP", "SP", "AS"])
    assert "t_ready_us" not in figures
    assert figures["errors"] == 1


def test_garbled_and_missing_tables_fail(tmp_path):
    path = write(tmp_path / "t.dat", cycle())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.TableError):
        measure.read_table(path)
    path.write_text(" ".join(NAMES) + "\n1 2 3\n4 5 6\n")
    with pytest.raises(measure.TableError):
        measure.read_table(path)
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "measure.py"), "system", str(tmp_path / "none.dat")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors" not in result.stdout


def discharge(vc=None):
    """A run that starts in AP on a charged bank and falls through SP to AS, as from 1.8 V."""
    vc = vc or [1.7325, 0.8663]
    rows = [(0.0, 0.0, 1.8, 0.0, None), (20e-6, 1.8, 1.8, 1.2, "AP")]
    return moves(rows, vc, ["SP", "AS"])


def run_measure(table):
    return subprocess.run([sys.executable, str(ROOT / "tests" / "measure.py"), "system", str(table)],
                          capture_output=True, text=True)


def figures_of(result):
    return dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines()))


def test_states_file_sets_the_expected_sequence(tmp_path):
    table = write(tmp_path / "system.dat", discharge())
    (tmp_path / "system.states").write_text("AP SP AS\n")
    result = run_measure(table)
    assert result.returncode == 0
    assert figures_of(result)["errors"] == 0
    (tmp_path / "system.states").write_text("AS SP AP SP AS\n")
    figures = figures_of(run_measure(table))
    assert figures["sequence_errors"] == 2
    assert figures["errors"] == 2


def test_without_states_file_the_full_cycle_is_expected(tmp_path):
    figures = figures_of(run_measure(write(tmp_path / "system.dat", discharge())))
    assert figures["sequence_errors"] == 2
    figures = figures_of(run_measure(write(tmp_path / "cycle.dat", cycle())))
    assert figures["errors"] == 0


@pytest.mark.parametrize("text", ["", "AP XX AS\n", "ap sp as\n"])
def test_garbled_states_file_fails(tmp_path, text):
    table = write(tmp_path / "system.dat", discharge())
    (tmp_path / "system.states").write_text(text)
    result = run_measure(table)
    assert result.returncode != 0
    assert "errors" not in result.stdout


def charged_start(first="SP", level=1.2, rail=2.4, rise=0.05):
    """A start into cells at `level`: every switch off, then `first` at 60 us, READY at 150 us,
    and the cells `rise` higher at 180 us."""
    return [(0.0, 1.0, level, 0.0, None), (60e-6, 1.9, level, 0.0, None), (60.2e-6, rail, level, 0.0, first),
            (150e-6, rail, level, 1.2, first), (180e-6, rail, level + rise, 1.2, first)]


def test_charged_start_in_the_asked_state_has_no_error(tmp_path):
    figures = measure.start(measure.read_table(write(tmp_path / "t.dat", charged_start())), 180e-6)
    assert figures["wrong_states"] == 0
    assert figures["rail_excursions"] == 0
    assert figures["first_state"] == 1
    assert figures["t_first_us"] == pytest.approx(60.2)
    assert figures["t_ready_us"] == pytest.approx(150.0)


def test_charged_start_in_all_series_is_counted(tmp_path):
    # the fault: all-series from the shorted comparators, rail near 4 x 1.2 V, then SP after READY
    rows = charged_start(first="AS", rail=4.27)
    rows[3:] = [(150e-6, 4.27, 1.2, 1.2, "AS"), (150.5e-6, 4.0, 1.2, 1.2, None),
                (151e-6, 2.4, 1.2, 1.2, "SP"), (180e-6, 2.4, 1.25, 1.2, "SP")]
    figures = measure.start(measure.read_table(write(tmp_path / "t.dat", rows)), 180e-6)
    assert figures["wrong_states"] == 1
    assert figures["rail_excursions"] == 1
    assert figures["rail_max_v"] == pytest.approx(4.27)
    assert figures["first_state"] == 0


@pytest.mark.parametrize("level, first", [(0.80, "AS"), (0.89, "AS"), (0.89, "SP"), (1.78, "SP"), (1.78, "AP"),
                                          (1.9, "AP")])
def test_charged_start_accepts_either_state_near_a_threshold(tmp_path, level, first):
    table = write(tmp_path / "t.dat", charged_start(first=first, level=level, rail=2.6, rise=0))
    assert measure.start(measure.read_table(table), 180e-6)["wrong_states"] == 0


@pytest.mark.parametrize("level, first", [(0.80, "SP"), (1.2, "AP"), (1.9, "SP"), (1.2, "AS")])
def test_charged_start_far_from_a_threshold_is_wrong(tmp_path, level, first):
    table = write(tmp_path / "t.dat", charged_start(first=first, level=level, rail=2.6, rise=0))
    assert measure.start(measure.read_table(table), 180e-6)["wrong_states"] == 1


def test_charged_start_gap_after_the_first_decision_is_counted(tmp_path):
    rows = charged_start()
    rows.insert(3, (100e-6, 2.4, 1.2, 0.0, None))
    rows.insert(4, (105e-6, 2.4, 1.2, 0.0, None))
    rows.insert(5, (105.1e-6, 2.4, 1.2, 0.0, "SP"))
    figures = measure.start(measure.read_table(write(tmp_path / "t.dat", rows)), 180e-6)
    assert figures["wrong_states"] == 1


def test_charged_start_without_ready_or_end_or_switch_has_no_figures(tmp_path):
    rows = [(time, rail, level, 0.0, state) for time, rail, level, _, state in charged_start()]
    with pytest.raises(measure.TableError):
        measure.start(measure.read_table(write(tmp_path / "t.dat", rows)), 180e-6)
    with pytest.raises(measure.TableError):
        measure.start(measure.read_table(write(tmp_path / "u.dat", charged_start())), 200e-6)
    rows = [(time, rail, level, ready, None) for time, rail, level, ready, _ in charged_start()]
    with pytest.raises(measure.TableError):
        measure.start(measure.read_table(write(tmp_path / "v.dat", rows)), 180e-6)
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "measure.py"), "start",
                             str(write(tmp_path / "w.dat", charged_start())), "200"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "wrong_states" not in result.stdout


def test_charged_start_ignores_gates_below_the_drive_floor(tmp_path):
    # at a 0.3 V rail an NMOS gate at 0.25 V is above half the rail but turns no switch on
    path = write(tmp_path / "t.dat", charged_start())
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[NAMES.index("v(vdd)")] = "0.3"
    fields[NAMES.index("v(g_s2)")] = "0.25"
    fields[NAMES.index("v(g_s1)")] = "0.3"
    fields[NAMES.index("v(g_p1t)")] = "0.3"
    fields[NAMES.index("v(g_p2t)")] = "0.3"
    fields[NAMES.index("v(g_p3t)")] = "0.3"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    figures = measure.start(measure.read_table(path), 180e-6)
    assert figures["t_first_us"] == pytest.approx(60.2)
    assert figures["wrong_states"] == 0
