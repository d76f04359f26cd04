from pathlib import Path

import pytest

from botkeep import array_read as read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 0.6
TRIP = 0.4
NS = 1e-9


# SIGNALS
def ramp(times, start, end, low, high):
    """low until start, a straight line to high at end, high after."""
    values = []
    for time in times:
        share = min(1.0, max(0.0, (time - start) / (end - start)))
        values.append(low + share * (high - low))
    return values


def waveforms(trips_ns, ones_falling=(), stop_ns=200.0, drop=()):
    """rwl15 through half vdd at 15 ns, and each zero column's rbl through TRIP at 15 + trips_ns[column]."""
    times = [k * 0.5 * NS for k in range(int(stop_ns / 0.5) + 1)]
    columns = {"time": times, "v(rwl15)": ramp(times, 10 * NS, 20 * NS, 0.0, VDD)}
    for column in range(read.COLUMNS):
        if column in trips_ns:
            # from vdd at 15 ns, one third of the way to 0 V at the trip
            end = (15 + 3 * trips_ns[column]) * NS
            line = ramp(times, 15 * NS, end, VDD, 0.0)
        elif column in ones_falling:
            line = ramp(times, 30 * NS, 60 * NS, VDD, 0.0)
        else:
            line = [VDD] * len(times)
        columns[f"v(rbl{column})"] = line
    for name in drop:
        del columns[name]
    return columns


def zeros(times_ns):
    return {column: times_ns(column) for column in read.ZERO_COLUMNS}


def measure(columns, window_ns=100.0):
    return read.measure(columns, VDD, TRIP, window=window_ns * NS)


# CROSSINGS
def test_crossing_of_a_known_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    assert read.crossing(times, [0.0, 0.2, 0.6, 0.6], 0.3, "rise", 0.0) == pytest.approx(1.25)
    assert read.crossing(times, [0.6, 0.6, 0.2, 0.0], 0.3, "fall", 0.0) == pytest.approx(1.75)


def test_crossing_in_the_wrong_direction_is_none():
    times = [0.0, 1.0, 2.0]
    assert read.crossing(times, [0.6, 0.3, 0.0], 0.3, "rise", 0.0) is None
    assert read.crossing(times, [0.0, 0.3, 0.6], 0.3, "fall", 0.0) is None


def test_crossing_outside_its_window_is_none():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.6, 0.6, 0.0, 0.0]
    assert read.crossing(times, values, 0.3, "fall", 0.0, 1.2) is None
    assert read.crossing(times, values, 0.3, "fall", 1.8) is None


# MEASURE
def test_known_read_time_and_worst_column():
    result = measure(waveforms(zeros(lambda column: 10 + column)))
    assert result.wordline_ns == pytest.approx(15.0)
    assert result.t_rbl_ns == pytest.approx(25.0)
    assert result.worst_column == 15
    assert result.trips_ns[1] == pytest.approx(11.0)
    assert result.bit_errors == 0


def test_worst_column_in_both_orders():
    near_slow = measure(waveforms(zeros(lambda column: 30 - column)))
    assert near_slow.worst_column == 1
    assert near_slow.t_rbl_ns == pytest.approx(29.0)
    far_slow = measure(waveforms(zeros(lambda column: 10 + column)))
    assert far_slow.worst_column == 15


def test_equal_times_give_the_far_column():
    assert measure(waveforms(zeros(lambda column: 12.0))).worst_column == 15


def test_a_falling_one_is_a_bit_error():
    result = measure(waveforms(zeros(lambda column: 12.0), ones_falling=(4,)))
    assert result.bit_errors == 1
    assert "rbl4" in result.errors[0]
    assert result.t_rbl_ns == pytest.approx(12.0)


def test_a_one_falling_after_the_window_is_no_error():
    assert measure(waveforms(zeros(lambda column: 12.0), ones_falling=(4,)), window_ns=20.0).bit_errors == 0


def test_a_zero_that_never_trips_is_a_bit_error_and_no_time():
    trips = zeros(lambda column: 12.0)
    del trips[15]
    result = measure(waveforms(trips))
    assert result.bit_errors == 1
    assert result.t_rbl_ns is None
    assert result.worst_column is None


def test_a_zero_too_slow_for_the_window_is_a_bit_error():
    result = measure(waveforms(zeros(lambda column: 10 + column)), window_ns=20.0)
    assert result.bit_errors == 3
    assert result.t_rbl_ns is None


def test_a_discharged_rbl_before_the_wordline_is_an_error():
    columns = waveforms(zeros(lambda column: 12.0))
    columns["v(rbl3)"] = [0.0] * len(columns["time"])
    columns["v(rbl6)"] = [0.0] * len(columns["time"])
    result = measure(columns)
    assert result.bit_errors == 2
    assert result.t_rbl_ns is None


def test_a_missing_rbl_fails():
    with pytest.raises(read.ArrayError, match="v\\(rbl7\\)"):
        measure(waveforms(zeros(lambda column: 12.0), drop=("v(rbl7)",)))


def test_a_missing_wordline_fails():
    with pytest.raises(read.ArrayError, match="rwl15"):
        measure(waveforms(zeros(lambda column: 12.0), drop=("v(rwl15)",)))


def test_a_wordline_that_never_rises_fails():
    columns = waveforms(zeros(lambda column: 12.0))
    columns["v(rwl15)"] = [0.2] * len(columns["time"])
    with pytest.raises(read.ArrayError, match="never rises"):
        measure(columns)


def test_a_run_shorter_than_the_window_fails():
    with pytest.raises(read.ArrayError, match="before the window ends"):
        measure(waveforms(zeros(lambda column: 12.0), stop_ns=80.0), window_ns=100.0)


@pytest.mark.parametrize("trip", [0.0, VDD, -0.1, 0.7])
def test_a_trip_outside_the_rail_fails(trip):
    with pytest.raises(read.ArrayError, match="outside the rail"):
        read.measure(waveforms(zeros(lambda column: 12.0)), VDD, trip)


# DIFFERENCE
def test_difference_in_both_orders():
    assert read.difference_percent(11.0, 10.0) == pytest.approx(10.0)
    assert read.difference_percent(10.0, 11.0) == pytest.approx(100.0 / 11.0)


@pytest.mark.parametrize("drawn, schematic", [(None, 10.0), (10.0, None), (0.0, 10.0), (10.0, -1.0)])
def test_difference_without_two_times_fails(drawn, schematic):
    with pytest.raises(read.ArrayError):
        read.difference_percent(drawn, schematic)


# WAVEFORM FILES
def test_table_reads_its_vectors():
    columns = read.read_table(CASES / "array_read_table.dat")
    assert sorted(columns) == ["time", "v(rbl0)", "v(rwl15)"]
    assert columns["time"][2] == pytest.approx(2e-9)
    assert read.crossing(columns["time"], columns["v(rbl0)"], 0.35, "fall", 0.0) == pytest.approx(1.5e-9)


@pytest.mark.parametrize("name, message", [("array_read_ragged.dat", "holds 2 values"),
                                           ("array_read_garbled.dat", "garbled number nan"),
                                           ("array_read_backwards.dat", "backwards"),
                                           ("array_read_absent.dat", "does not exist")])
def test_broken_tables_fail(name, message):
    with pytest.raises(read.ArrayError, match=message):
        read.read_table(CASES / name)


def test_a_table_without_its_header_fails(tmp_path):
    lines = (CASES / "array_read_table.dat").read_text().splitlines()[1:]
    path = tmp_path / "headless.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(read.ArrayError, match="no header"):
        read.read_table(path)


# NETLIST AND DECK
def test_the_schematic_array_holds_every_storage_net():
    read.check_nets(read.subckt_nets(read.SCHEMATIC))


def test_a_missing_storage_net_fails(tmp_path):
    text = (ROOT / "spice" / "botkeep_array.sp").read_text()
    assert " qb_15_15 " in text
    path = tmp_path / "botkeep_array.sp"
    path.write_text(text.replace(" qb_15_15 ", " qb_15_x "))
    with pytest.raises(read.ArrayError, match="qb_15_15"):
        read.check_nets(read.subckt_nets([path]))


def test_a_netlist_without_the_array_fails():
    with pytest.raises(read.ArrayError, match="no netlist defines"):
        read.subckt_nets([ROOT / "spice" / "botkeep_bitcell.sp"])


def test_written_state():
    state = dict(read.storage_state())
    assert len(state) == 2 * 16 * 16
    assert state["q_15_15"] is False and state["qb_15_15"] is True
    assert state["q_15_14"] is True and state["q_14_15"] is True
    assert not any(net.startswith("dummy_") for net in state)
    assert sum(not high for net, high in state.items() if net.startswith("q_")) == 8


def test_deck_drives_row_15_and_starts_from_written_cells():
    text = read.array_deck("title", "header.spice", ["array.spice"], 5.0, "out.dat")
    instance = next(line for line in text.splitlines() if line.startswith("xarray "))
    nodes = instance.split()[1:-1]
    assert len(nodes) == 83 and instance.split()[-1] == "botkeep_array"
    assert nodes[31] == "rwl15" and set(nodes[16:31]) == {"0"} and nodes[80:] == ["0", "vdd", "0"]
    assert "v(xarray.q_15_15)=0 " in text and "dummy_" not in text
    assert f" 0 {read.MAX_STEP / 5:.4g}n uic" in text
    assert "wrdata out.dat v(rwl15) v(rbl0)" in text


def test_command_fails_on_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.6\n")
    status = read.main(["--netlist", str(tmp_path / "absent.spice"), "--header", str(header),
                        "--dir", str(tmp_path / "run")])
    assert status == 1


@pytest.mark.parametrize("line", ["Error: unknown subckt: xarray botkeep_array",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.5e-07",
                                  "Warning: can't find node xarray.q_15_15"])
def test_an_ngspice_complaint_fails(line):
    with pytest.raises(read.ArrayError, match="ngspice"):
        read.check_output(f"Circuit: botkeep array read\n{line}\nNote: done\n")


def test_a_clean_ngspice_log_passes():
    read.check_output("Circuit: botkeep array read\nNote: Simulation executed from .control section\n")


def test_estimated_loads_on_the_moving_lines():
    loads = read.estimated_loads()
    assert "cwire_rwl15 rwl15 0 23.216f" in loads
    assert "cwire_rbl0 rbl0 0 15.888f" in loads and "cwire_rbl15 rbl15 0 15.888f" in loads
    assert loads.count("cwire_rbl") == 16 and "wwl" not in loads


def test_the_estimate_deck_carries_its_loads_and_the_bare_one_does_not():
    netlists = [read.SCHEMATIC[0], read.SCHEMATIC[1]]
    bare = read.array_deck("bare", "header.sp", netlists, 1.0, "bare.dat")
    loaded = read.array_deck("loaded", "header.sp", netlists, 1.0, "loaded.dat", read.estimated_loads())
    assert "cwire" not in bare
    assert loaded.count("cwire_") == 17
    assert loaded.index("cwire_rwl15") < loaded.index(".tran")
