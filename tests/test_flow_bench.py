import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import launch_check  # noqa: E402
import make_launch_table  # noqa: E402

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def case(name):
    return (CASES / name).read_text()


def demux_log(corner):
    """The demux deck's own log of the recorded signoff sim run at a corner."""
    return case(f"demux_runs/{corner}/spec/demux/{corner}/run.log")


# route violations


def test_route_violations_read_from_the_metrics():
    assert flow_bench.route_violations(case("route.json")) == 0
    assert flow_bench.route_violations('{"detailedroute__route__drc_errors": 3}') == 3


@pytest.mark.parametrize("text", [
    "",
    "not json",
    '{"detailedroute__route__wirelength": 61234}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": "0"}',
    '[0]',
])
def test_route_metrics_that_are_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        flow_bench.route_violations(text)


# slack, units and clocks


def test_worst_slacks_keep_their_sign_and_side():
    log = case("sta.log")
    assert flow_bench.worst_slack(log, "max") == pytest.approx(-12.345)
    assert flow_bench.worst_slack(log, "min") == pytest.approx(3.21)


def test_worst_slacks_in_the_other_order():
    log = "worst slack min -4.5\nworst slack max 20.25\n"
    assert flow_bench.worst_slack(log, "max") == pytest.approx(20.25)
    assert flow_bench.worst_slack(log, "min") == pytest.approx(-4.5)


@pytest.mark.parametrize("log", [
    "",
    "worst slack min 3.2\n",
    "worst slack max INF\nworst slack min 3.2\n",
    "worst slack max nan\n",
    "worst slack max -1.2.3\n",
    "worst slack max 5\nworst slack max 6\n",
])
def test_worst_slack_that_is_missing_repeated_or_garbled_fails(log):
    with pytest.raises(ValueError):
        flow_bench.worst_slack(log, "max")


def test_units_must_be_ps_and_ff():
    flow_bench.units(case("sta.log"))
    with pytest.raises(ValueError):
        flow_bench.units(" time 1ns\n capacitance 1fF\n")
    with pytest.raises(ValueError):
        flow_bench.units(" capacitance 1fF\n")


def test_clock_periods_read_with_the_generated_clock():
    assert flow_bench.clock_periods(case("sta.log")) == {"ckdiv": 640.0, "ckword": 1280.0}


def test_a_garbled_clock_row_drops_that_clock():
    log = case("sta.log").replace("1280.00        0.00    640.00", "12x0.00        0.00    640.00")
    assert "ckword" not in flow_bench.clock_periods(log)


@pytest.mark.parametrize("log", [
    "",
    "Clock                   Period          Waveform\nckdiv 640.00 0.00 320.00\n",
    "Clock                   Period          Waveform\n------\n\n",
    "Clock   Period   Waveform\n------\nckdiv 640 0 320\nckdiv 640 0 320\n",
])
def test_clock_tables_that_are_missing_or_garbled_fail(log):
    with pytest.raises(ValueError):
        flow_bench.clock_periods(log)


# constraints as written back


def test_input_delays_take_the_earliest_minimum_and_latest_maximum():
    delays = flow_bench.input_delays(case("constraints.sdc"))
    assert delays == {"dout": (12.5, 31.0), "eout": (15.5, 33.25)}


def test_input_delays_in_reversed_order():
    lines = case("constraints.sdc").splitlines()
    assert flow_bench.input_delays("\n".join(reversed(lines))) == {"dout": (12.5, 31.0), "eout": (15.5, 33.25)}


@pytest.mark.parametrize("old, new", [
    ("-clock_fall -min -add_delay [get_ports {dout[3]}]", "-min -add_delay [get_ports {dout[3]}]"),
    ("[get_clocks {ckdiv}] -clock_fall -max -add_delay [get_ports {eout[6]}]",
     "[get_clocks {ckword}] -clock_fall -max -add_delay [get_ports {eout[6]}]"),
    ("set_input_delay 12.5000", "set_input_delay 12.5x00"),
    ("-clock_fall -max -add_delay [get_ports {eout[0]}]", "-clock_fall -add_delay [get_ports {eout[0]}]"),
])
def test_input_delays_on_the_wrong_edge_or_clock_or_garbled_fail(old, new):
    text = case("constraints.sdc")
    assert old in text
    with pytest.raises(ValueError):
        flow_bench.input_delays(text.replace(old, new))


def test_a_missing_bit_fails():
    text = "\n".join(line for line in case("constraints.sdc").splitlines() if "{eout[7]}" not in line)
    with pytest.raises(ValueError):
        flow_bench.input_delays(text)


def test_derate_of_five_percent():
    assert flow_bench.derate_pct(case("constraints.sdc")) == pytest.approx(5.0)


def test_the_smaller_side_of_the_derate_counts():
    assert flow_bench.derate_pct("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") == \
        pytest.approx(3.0)
    assert flow_bench.derate_pct("set_timing_derate -late 1.0400\nset_timing_derate -early 0.9000\n") == \
        pytest.approx(4.0)


def test_a_derate_missing_on_a_side_or_on_nets_counts_as_none():
    assert flow_bench.derate_pct("set_timing_derate -late 1.0500\n") == pytest.approx(0.0)
    text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert flow_bench.derate_pct(text) == pytest.approx(0.0)
    assert flow_bench.derate_pct("") == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9x00\n",
    "set_timing_derate -early -late 1.05\n",
    "set_timing_derate -early 0.95 [get_cells {u1}]\n",
    "set_timing_derate -cell_delay -corner slow -late 1.05\n",
])
def test_garbled_derates_fail(text):
    with pytest.raises(ValueError):
        flow_bench.derate_pct(text)


# demux launch window


def test_launch_window_read_from_the_deck():
    assert launch_check.measured(demux_log("tt")) == {"dout": (6.161, 18.538), "eout": (6.162, 18.511)}


@pytest.mark.parametrize("old, new", [
    ("dout_launch_min_ps = 6.1610000000e+00\n", ""),
    ("eout_launch_edges = 3.9000000000e+01", "eout_launch_edges = 0.0000000000e+00"),
    ("eout_launch_max_ps = 1.8511000000e+01", "eout_launch_max_ps = 1.8511000000e+01x"),
    ("dout_launch_max_ps = 1.8538000000e+01", "dout_launch_max_ps = 5.0000000000e+00"),
    ("dout_launch_edges = 3.4000000000e+01\n", "dout_launch_edges = 3.4000000000e+01\ndout_launch_edges = 1\n"),
])
def test_launch_windows_that_are_missing_or_garbled_fail(old, new):
    text = demux_log("tt")
    assert old in text
    with pytest.raises(ValueError):
        launch_check.measured(text.replace(old, new))


ROW = {"dout": (6.1, 18.6), "eout": (6.1, 18.6)}


def test_inside_the_table_is_zero():
    assert launch_check.outside(ROW, {"dout": (6.161, 18.538), "eout": (6.162, 18.511)}) == 0.0


def test_distance_outside_either_edge_of_either_bus():
    assert launch_check.outside(ROW, {"dout": (4.1, 18.0), "eout": (6.5, 18.0)}) == pytest.approx(2.0)
    assert launch_check.outside(ROW, {"dout": (6.5, 18.0), "eout": (6.5, 21.6)}) == pytest.approx(3.0)
    assert launch_check.outside(ROW, {"dout": (5.1, 22.6), "eout": (6.5, 18.0)}) == pytest.approx(4.0)
    assert launch_check.outside(ROW, {"dout": (6.5, 18.0), "eout": (1.1, 19.6)}) == pytest.approx(5.0)


def test_table_rows_read_back():
    text = "# generated\ntt 6.1 18.6 6.1 18.6\nss 9.0 30.5 8.5 31.0\n"
    rows = launch_check.table_rows(text)
    assert rows["ss"] == {"dout": (9.0, 30.5), "eout": (8.5, 31.0)}
    assert rows["tt"] == ROW


@pytest.mark.parametrize("text", [
    "tt 6.1 18.6 6.1\n",
    "tt 6.1 18.6 6.1 18.6\ntt 6.1 18.6 6.1 18.6\n",
    "tt 18.6 6.1 6.1 18.6\n",
    "tt 6.1 18.6 6.1 1x.6\n",
])
def test_garbled_tables_fail(text):
    with pytest.raises(ValueError):
        launch_check.table_rows(text)


def test_table_rows_are_widened_outward():
    window = {"dout": (6.157, 18.531), "eout": (-3.25, 18.5)}
    assert make_launch_table.row("tt", window) == "tt 6.1 18.6 -3.3 18.5"


def test_the_committed_table_covers_every_corner_and_names_its_generator():
    rows = launch_check.table_rows((ROOT / "flow" / "demux_launch.txt").read_text())
    assert set(rows) == set(make_launch_table.CORNERS)
    assert (ROOT / "flow" / "demux_launch.txt").read_text().startswith("# generated by flow/make_launch_table.py")


def make_table(runs, output):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "make_launch_table.py"), *map(str, runs),
                           "--output", str(output)], capture_output=True, text=True)


def test_the_committed_table_is_its_generator_output_on_the_recorded_runs(tmp_path):
    runs = [CASES / "demux_runs" / corner for corner in make_launch_table.CORNERS]
    for corner in make_launch_table.CORNERS:
        assert f"\nCircuit: * run at {corner}, " in demux_log(corner)
    made = make_table(runs, tmp_path / "demux_launch.txt")
    assert made.returncode == 0, made.stderr
    committed = (ROOT / "flow" / "demux_launch.txt").read_text().splitlines()
    assert (tmp_path / "demux_launch.txt").read_text().splitlines() == committed


def test_every_recorded_run_lies_inside_the_committed_table():
    rows = launch_check.table_rows((ROOT / "flow" / "demux_launch.txt").read_text())
    for corner in make_launch_table.CORNERS:
        assert launch_check.outside(rows[corner], launch_check.measured(demux_log(corner))) == 0.0
        assert case(f"demux_runs/{corner}/spec/demux/{corner}/post.log") == "launch_outside_table_ps = 0\n"


def test_the_generator_fails_without_a_run(tmp_path):
    runs = [CASES / "demux_runs" / "tt", tmp_path, CASES / "demux_runs" / "ff"]
    made = make_table(runs, tmp_path / "demux_launch.txt")
    assert made.returncode != 0
    assert "run.log" in made.stderr
    assert not (tmp_path / "demux_launch.txt").exists()


# counts and path depth

PATH_REPORT = """Startpoint: lms.acc1[3]$_SDFFE_PP0P_
            (rising edge-triggered flip-flop clocked by ckdiv)
Endpoint: lms.up1$_SDFFE_PP0P_
Path Type: max
  Delay    Time   Description
---------------------------------------------------------
  0.000   0.000 ^ lms.acc1[3]$_SDFFE_PP0P_/CLK (DFFHQNx2_ASAP7_75t_R)
 61.000  61.000 v lms.acc1[3]$_SDFFE_PP0P_/QN (DFFHQNx2_ASAP7_75t_R)
 20.000  81.000 ^ _1201_/Y (INVx2_ASAP7_75t_R)
 30.000 111.000 v _1202_/Y (NAND2x1_ASAP7_75t_R)
 40.000 151.000 ^ _1203_/Y (OA21x2_ASAP7_75t_R)
  0.000 151.000 ^ lms.up1$_SDFFE_PP0P_/D (DFFHQNx2_ASAP7_75t_R)
        151.000   data arrival time
-------------------------------------------------------------
       1275.000   data required time
       -151.000   data arrival time
-------------------------------------------------------------
       1124.000   slack (MET)
"""

# a port start, with less slack than the path above
PORT_REPORT = """Startpoint: bus_addr[4] (input port clocked by ckword)
Endpoint: regs.scan_bits[16]$_SDFFE_PN1P_
Path Type: max
 512.0  974.7 v input external delay
   6.6  981.3 v bus_addr[4] (in)
  41.9 1023.2 v input166/Y (BUFx2_ASAP7_75t_R)
  54.7 1078.0 v _13911_/Y (BUFx2_ASAP7_75t_R)
   0.1 1078.1 v regs.scan_bits[16]$_SDFFE_PN1P_/D (DFFHQx4_ASAP7_75t_R)
       1078.1   data arrival time
         -4.2   slack (VIOLATED)
"""


def test_path_depth_counts_the_cells_between_the_flops():
    assert flow_bench.path_depth(PATH_REPORT) == 3


def test_path_depth_takes_the_path_with_the_least_slack_in_either_order():
    assert flow_bench.path_depth(PATH_REPORT + PORT_REPORT) == 2
    assert flow_bench.path_depth(PORT_REPORT + PATH_REPORT) == 2


def test_hold_paths_are_left_out():
    hold = PORT_REPORT.replace("Path Type: max", "Path Type: min")
    assert flow_bench.path_depth(hold + PATH_REPORT) == 3


@pytest.mark.parametrize("log", ["", "Startpoint: x\n", PATH_REPORT.replace("data arrival time", ""),
                                 PATH_REPORT.replace("Endpoint:", "Ending:"),
                                 PATH_REPORT.replace("Path Type: max", "Path Type: min")])
def test_a_missing_path_fails(log):
    with pytest.raises(ValueError):
        flow_bench.path_depth(log)


def test_counts_are_read_once():
    assert flow_bench.count("cells = 8123\nflops = 1311\n", "flops") == 1311
    with pytest.raises(ValueError):
        flow_bench.count("cells = 8123\ncells = 8124\n", "cells")
    with pytest.raises(ValueError):
        flow_bench.count("cells = many\n", "cells")
    with pytest.raises(ValueError):
        flow_bench.count("cells = 12.5\n", "cells")


def test_counts_must_agree_between_corners():
    figures = {}
    flow_bench.keep_count(figures, "cells", 11973, "slow")
    flow_bench.keep_count(figures, "cells", 11973, "fast")
    assert figures["cells"] == 11973
    with pytest.raises(ValueError, match="fast corner"):
        flow_bench.keep_count(figures, "cells", 11974, "fast")
