import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kalvex.prbs import prbs

spec = importlib.util.spec_from_file_location("lane", Path(__file__).parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def test_transmitter_rests_at_zero_through_the_operating_point():
    points = lane.transmitter([1, 0, 1], start=2e-9)
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    assert value[0] == 0.0
    assert np.all(value[time <= 2e-9] == 0.0)


def test_transmitter_levels_and_edges():
    points = lane.transmitter([1, 1, 0], start=1e-9)
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    assert np.interp(1e-9 + 1.5 * lane.UI, time, value) == pytest.approx(lane.AMPLITUDE)
    assert np.interp(1e-9 + 2.9 * lane.UI, time, value) == pytest.approx(-lane.AMPLITUDE)
    # 20 to 80% of the swing in 25 ps
    swing = np.linspace(-lane.AMPLITUDE, lane.AMPLITUDE, 2)
    edge = np.interp([0.2, 0.8], [0, 1], [0, lane.RAMP])
    assert edge[1] - edge[0] == pytest.approx(25e-12)
    assert swing[1] - swing[0] == pytest.approx(0.45)


def test_code_bits_msb_first():
    assert lane.code_bits(5, 3) == ["vdd", "0", "vdd"]
    assert lane.code_bits(32, 6) == ["vdd", "0", "0", "0", "0", "0"]
    with pytest.raises(ValueError):
        lane.code_bits(64, 6)


def test_signed_trim_sign_bit():
    assert lane.signed_trim(3) == ["0", "0", "0", "0", "vdd", "vdd"]
    assert lane.signed_trim(-3) == ["vdd", "0", "0", "0", "vdd", "vdd"]
    with pytest.raises(ValueError):
        lane.signed_trim(32)


def square(time, period, start, high, vdd=0.7, edge=10e-12):
    """Clock of a given period and high time, first rising at start, with linear edges."""
    phase = np.mod(time - start, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return np.where(time >= start, wave, 0.0) * vdd


def clock_table(ck180_delay=80e-12, ck0_high=80e-12):
    time = np.arange(0, 6e-9, 0.5e-12)
    return {
        "time": time,
        "v(xlane.ck0)": square(time, 160e-12, 20e-12, ck0_high),
        "v(xlane.ck180)": square(time, 160e-12, 20e-12 + ck180_delay, 80e-12),
        "v(rstb)": np.where(time > 0.4e-9, 0.7, 0.0),
        "v(ckdiv)": square(time, 640e-12, 0.4e-9 + 3 * 160e-12 - 30e-12, 320e-12),
    }


def test_reset_order_counts_the_ck0_edges_before_ckdiv():
    table = clock_table()
    delay, edges = lane.reset_order(table, 0.7)
    # rstb crosses mid-supply at 0.4 ns, ck0 rises at 0.505, 0.665 and 0.825 ns
    assert edges == 3
    assert delay == pytest.approx(3 * 160e-12 - 30e-12 + 5e-12, abs=1e-12)


def test_reset_order_fails_without_a_release_or_a_ckdiv_edge():
    table = clock_table()
    table["v(rstb)"] = np.zeros_like(table["time"])
    with pytest.raises(lane.measure.MeasurementError):
        lane.reset_order(table, 0.7)
    table = clock_table()
    table["v(ckdiv)"] = np.zeros_like(table["time"])
    with pytest.raises(lane.measure.MeasurementError):
        lane.reset_order(table, 0.7)


def test_clock_spacing_and_duty_known_answer():
    spacing, duty = lane.clock_spacing(clock_table(ck180_delay=76e-12, ck0_high=90e-12), 0.7)
    assert spacing == pytest.approx(np.full(spacing.size, 76e-12), abs=0.2e-12)
    assert duty == pytest.approx(np.full(duty.size, 90 / 160), abs=0.002)
    # ck180 late by more than half a period is measured to its next edge, not the one before
    spacing, _ = lane.clock_spacing(clock_table(ck180_delay=84e-12), 0.7)
    assert spacing.mean() == pytest.approx(84e-12, abs=0.2e-12)


# slicer decisions and demux positions

SENT = prbs(7, 256)


def demux_table(ck0_parity=1, sent=SENT, errors=None, vdd=0.7):
    """Lane table whose slicers decide the sent bits, ck0 the even ones, and whose demux puts ck0 at ck0_parity.

    Each decision shows 30 ps after its clock edge, and each word 60 ps
    before the ckdiv edge that captures it. The error slicers fire on a one
    after a one unless errors gives their decisions.
    """
    time = np.arange(0, 16e-9, 2e-12)
    table = {
        "time": time,
        "v(xlane.ck0)": square(time, 160e-12, 20e-12, 80e-12),
        "v(xlane.ck180)": square(time, 160e-12, 100e-12, 80e-12),
        "v(ckdiv)": square(time, 640e-12, 130e-12, 320e-12),
    }
    decided = {"d": sent, "e": sent & np.roll(sent, 1) if errors is None else errors}

    # slicer outputs, held until the next decision
    for slicer, (clock, plus, minus) in lane.SLICER_NETS.items():
        edges = lane.measure.crossings(time, table[f"v(xlane.{clock})"], vdd / 2)
        bits = decided[slicer[0]][np.round((edges - 25e-12) / 80e-12).astype(int)]
        held = np.searchsorted(edges + 30e-12, time, side="right") - 1
        value = np.where(held >= 0, bits[np.maximum(held, 0)], 0)
        table[f"v(xlane.{plus})"] = vdd * value
        table[f"v(xlane.{minus})"] = vdd * (1 - value)

    # word w, position p holds bit 8 w + p + 16 + ck0_parity, so ck0's even bits land at ck0_parity
    captures = lane.capture_edges(table, vdd)
    word = np.searchsorted(captures - 60e-12, time, side="right") - 1
    for name, kind in (("dout", "d"), ("eout", "e")):
        for position in range(8):
            index = 8 * np.maximum(word, 0) + position + 16 + ck0_parity
            table[f"v({name}{position})"] = vdd * np.where(word >= 0, decided[kind][index], 0)
    return table


def carried_slicers(table, vdd=0.7, streams=None):
    if streams is None:
        streams = {name: lane.words(table, vdd, name) for name in ("dout", "eout")}
    return lane.position_slicers(streams, lane.capture_edges(table, vdd), lane.slicer_decisions(table, vdd),
                                 16, 128)


def test_slicer_decisions_read_each_slicer_once_an_edge_of_its_clock():
    decisions = lane.slicer_decisions(demux_table(), 0.7)
    assert set(decisions) == {"de", "ee", "do", "eo"}
    for slicer, first in (("de", 2105e-12), ("do", 2025e-12)):
        edges, bits = decisions[slicer]
        assert edges[0] == pytest.approx(first, abs=0.5e-12)
        assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 160e-12), abs=0.5e-12)
        # the last edge whose reading instant, 1.5 UI on, still lies in the table
        assert edges[-1] + 1.5 * lane.UI <= 16e-9 < edges[-1] + 160e-12 + 1.5 * lane.UI
        assert bits.tolist() == SENT[np.round((edges - 25e-12) / 80e-12).astype(int)].tolist()
    index = np.round((decisions["eo"][0] - 25e-12) / 80e-12).astype(int)
    assert decisions["eo"][1].tolist() == (SENT & np.roll(SENT, 1))[index].tolist()


def test_slicer_decisions_of_outputs_that_are_not_complements_are_undecided():
    table = demux_table()
    table["v(xlane.edn)"] = table["v(xlane.edp)"].copy()
    table["v(xlane.eop)"] = np.where(table["time"] > 3e-9, 0.35, table["v(xlane.eop)"])
    decisions = lane.slicer_decisions(table, 0.7)
    assert np.all(decisions["de"][1] == lane.measure.UNDECIDED)
    edges, bits = decisions["eo"]
    assert np.all(bits[edges + 1.5 * lane.UI > 3e-9] == lane.measure.UNDECIDED)
    assert np.all(bits[edges + 1.5 * lane.UI < 3e-9] != lane.measure.UNDECIDED)
    assert np.all(decisions["do"][1] != lane.measure.UNDECIDED)


def test_demux_order_puts_the_ck180_half_at_the_even_positions():
    carried = carried_slicers(demux_table(ck0_parity=1))
    for position in range(8):
        odd = position % 2 == 1
        assert carried[("dout", position)] == (("de",) if odd else ("do",))
        assert carried[("eout", position)] == (("ee",) if odd else ("eo",))
        assert lane.model_slicer("dout", position) == ("de" if odd else "do")
        assert lane.model_slicer("eout", position) == ("ee" if odd else "eo")
    assert lane.position_mismatches(carried) == 0


def test_swapped_demux_order_mismatches_every_position():
    carried = carried_slicers(demux_table(ck0_parity=0))
    assert carried[("dout", 0)] == ("de",) and carried[("eout", 7)] == ("eo",)
    assert lane.position_mismatches(carried) == 16


def test_an_error_slicer_on_dout_is_a_mismatch():
    table = demux_table()
    streams = {"dout": lane.words(table, 0.7, "eout"), "eout": lane.words(table, 0.7, "dout")}
    carried = carried_slicers(table, streams=streams)
    assert carried[("dout", 1)] == ("ee",) and carried[("eout", 0)] == ("do",)
    assert lane.position_mismatches(carried) == 16


def test_data_and_error_slicers_deciding_alike_leave_the_half_decided():
    # every one fires the error slicer, so it decides exactly as the data slicer of its half
    carried = carried_slicers(demux_table(errors=SENT))
    assert carried[("dout", 0)] == ("do", "eo") and carried[("eout", 1)] == ("de", "ee")
    assert lane.position_mismatches(carried) == 0
    assert lane.position_mismatches(carried_slicers(demux_table(ck0_parity=0, errors=SENT))) == 16


def test_a_position_matching_no_slicer_fails():
    table = demux_table()
    data = lane.words(table, 0.7, "dout")
    data[8 * 10 + 3] ^= 1
    with pytest.raises(lane.measure.MeasurementError, match="dout3 carries no slicer"):
        carried_slicers(table, streams={"dout": data, "eout": lane.words(table, 0.7, "eout")})


def test_a_position_matching_slicers_of_both_halves_fails():
    table = demux_table(sent=np.ones(256, dtype=np.int8), errors=np.ones(256, dtype=np.int8))
    with pytest.raises(lane.measure.MeasurementError, match="dout0 carries de and ee and do and eo"):
        carried_slicers(table)


def test_a_window_too_short_for_the_lags_fails():
    table = demux_table()
    streams = {name: lane.words(table, 0.7, name) for name in ("dout", "eout")}
    captures = lane.capture_edges(table, 0.7)
    decisions = lane.slicer_decisions(table, 0.7)
    # the first word's bits need four decisions of the ck180 half before it, the slicers hold two
    decisions = {slicer: (edges[edges > captures[0] - 400e-12], bits[edges > captures[0] - 400e-12])
                 for slicer, (edges, bits) in decisions.items()}
    with pytest.raises(lane.measure.MeasurementError, match="no slicer"):
        lane.position_slicers(streams, captures, decisions, 0, 64)
    with pytest.raises(lane.measure.MeasurementError, match="no whole captured word"):
        lane.position_slicers(streams, captures, decisions, 1, 8)
    with pytest.raises(lane.measure.MeasurementError, match="no whole captured word"):
        lane.position_slicers(streams, captures, decisions, 8 * captures.size, 8)


def test_undecided_bits_never_match():
    table = demux_table()
    capture = lane.capture_edges(table, 0.7)[9]
    table["v(dout5)"] = np.where(abs(table["time"] - capture) < 100e-12, 0.35, table["v(dout5)"])
    with pytest.raises(lane.measure.MeasurementError, match="dout5 carries no slicer"):
        carried_slicers(table)

    # a decision the ck180 error slicer did not make
    table = demux_table()
    for net in ("eop", "eon"):
        table[f"v(xlane.{net})"] = np.where(abs(table["time"] - 8e-9) < 100e-12, 0.7, table[f"v(xlane.{net})"])
    with pytest.raises(lane.measure.MeasurementError, match=r"eout[0246] carries no slicer"):
        carried_slicers(table)

    # an undecided bit against an undecided decision is no match either
    undecided = lane.measure.UNDECIDED
    decided = np.array([0, 1, undecided, 1], dtype=np.int8)
    assert not lane.carries(np.array([1, undecided], dtype=np.int8), np.array([2, 3]), decided)
    assert not lane.carries(np.array([1, undecided], dtype=np.int8), np.array([2, 4]), decided)
    assert lane.carries(np.array([1, 1], dtype=np.int8), np.array([2, 4]), decided)
    assert lane.carries(np.array([0, 1], dtype=np.int8), np.array([2, 3]), decided, lags=1)
    assert not lane.carries(np.array([0, 1], dtype=np.int8), np.array([2, 3]), decided, lags=0)


def lane_decks(monkeypatch, tmp_path, bits, uis=(80e-12,)):
    """The lane decks written for each UI, with ngspice stopped before it runs."""
    decks = []

    def run(deck, folder):
        decks.append(deck)
        raise lane.ngspice.SimulationError("stop")

    monkeypatch.setattr(lane.ngspice, "run", run)
    codes = {"ctle": 5, "tap1": 0, "tap2": 0, "threshold": 20, "trim": {"de": 0, "ee": 0, "do": 0, "eo": 0}}
    for ui in uis:
        with pytest.raises(lane.ngspice.SimulationError):
            lane.lane("", tmp_path, 0.7, codes, 10e-12, bits, ui)
    return decks


def test_lane_deck_writes_the_slicer_outputs(monkeypatch, tmp_path):
    decks = lane_decks(monkeypatch, tmp_path, np.array([1, 0] * 8))
    written = next(line for line in decks[0].splitlines() if line.startswith("wrdata")).split()
    for net in ("edp", "edn", "odp", "odn", "eep", "een", "eop", "eon"):
        assert f"v(xlane.{net})" in written
    text = (lane.ROOT / "spice" / "rx_lane.sp").read_text()
    assert "xeven sp sn ck0 odp odn edp edn eep een" in text
    assert "xodd sp sn ck180 edp edn odp odn eop eon" in text


def supply_table(currents, total=None):
    """Lane table with a constant current in each cell ammeter, and 5 mA everywhere before 1 ns."""
    time = np.linspace(0, 4e-9, 401)
    table = {"time": time}
    for path, current in currents.items():
        table[f"i(v.{path})"] = np.where(time < 1e-9, 5e-3, current)
    drawn = sum(table[f"i(v.{path})"] for path in currents)
    table["i(vdd)"] = -drawn if total is None else np.full(time.size, -total)
    return table


def every_supply(current=1e-3):
    return {path: current for paths in lane.SUPPLIES.values() for path in paths}


def test_energy_split_known_answer():
    currents = every_supply()
    currents["xlane.xafe.xgain.vsupply_first"] = 2e-3
    currents["xlane.xafe.xgain.vsupply_second"] = 3e-3
    split = lane.energy_split(supply_table(currents), 0.7, 12.5e9, 1e-9, 4e-9)
    assert split["gain_cell"]["current"] == pytest.approx(5e-3)
    assert split["strongarm"]["current"] == pytest.approx(4e-3)
    assert split["rx_bias"]["current"] == pytest.approx(1e-3)
    # 1 mA at 0.7 V and 12.5 Gb/s is 56 fJ a bit
    assert split["rx_bias"]["energy"] == pytest.approx(56e-15)
    assert split["gain_cell"]["energy"] == pytest.approx(5 * 56e-15)


def test_energy_split_sums_instances_in_either_order():
    first = every_supply()
    first["xlane.vsupply_data"], first["xlane.vsupply_error"] = 1e-3, 4e-3
    second = every_supply()
    second["xlane.vsupply_data"], second["xlane.vsupply_error"] = 4e-3, 1e-3
    for currents in (first, second):
        split = lane.energy_split(supply_table(currents), 0.7, 12.5e9, 1e-9, 4e-9)
        assert split["demux"]["current"] == pytest.approx(5e-3)
        assert split["clk_div"]["current"] == pytest.approx(1e-3)


def test_energy_split_counts_the_window_only():
    split = lane.energy_split(supply_table(every_supply(2e-3)), 0.7, 12.5e9, 0.0, 0.9e-9)
    assert split["ctle"]["current"] == pytest.approx(5e-3)
    split = lane.energy_split(supply_table(every_supply(2e-3)), 0.7, 12.5e9, 1e-9, 4e-9)
    assert split["ctle"]["current"] == pytest.approx(2e-3)


def test_energy_split_closes_on_the_lane_total():
    table = supply_table(every_supply())
    split = lane.energy_split(table, 0.7, 12.5e9, 1e-9, 4e-9)
    energy = lane.measure.energy_per_bit(table["time"], -table["i(vdd)"], 0.7, 12.5e9, 1e-9, 4e-9)
    assert lane.split_error_pct(split, energy) == pytest.approx(0.0, abs=1e-9)
    # a supply current that no ammeter sees shows as the missing share
    cells = sum(len(paths) for paths in lane.SUPPLIES.values())
    table = supply_table(every_supply(), total=1.25 * cells * 1e-3)
    energy = lane.measure.energy_per_bit(table["time"], -table["i(vdd)"], 0.7, 12.5e9, 1e-9, 4e-9)
    assert lane.split_error_pct(split, energy) == pytest.approx(20.0)
    with pytest.raises(lane.measure.MeasurementError):
        lane.split_error_pct(split, 0.0)


def test_energy_split_fails_on_a_missing_or_dead_ammeter():
    table = supply_table(every_supply())
    del table["i(v.xlane.xafe.vsupply_ctle)"]
    with pytest.raises(lane.measure.MeasurementError, match="vsupply_ctle"):
        lane.energy_split(table, 0.7, 12.5e9, 1e-9, 4e-9)
    currents = every_supply()
    currents["xlane.vsupply_clock"] = 0.0
    with pytest.raises(lane.measure.MeasurementError):
        lane.energy_split(supply_table(currents), 0.7, 12.5e9, 1e-9, 4e-9)


def test_every_cell_of_the_lane_has_an_ammeter():
    cells = {"rx_term", "rx_bias", "ctle", "gain_cell", "doc", "summer", "strongarm", "slicer_ref",
             "slicer_trim", "clk_buf", "clk_div", "demux"}
    assert set(lane.SUPPLIES) == cells
    text = "".join((lane.ROOT / "spice" / f"{level}.sp").read_text().lower()
                   for level in ("rx_lane", "rx_afe", "gain_stage", "dfe_half"))
    names = {path.split(".")[-1] for paths in lane.SUPPLIES.values() for path in paths}
    for name in names:
        assert f"\n{name} vdd " in text
    # no leaf cell takes the bare supply, which would leave its current out of the split
    instances = [line.split() for line in text.replace("\n+", " ").splitlines()]
    supplies = [words[-3] for words in instances if words and words[-1] in cells]
    assert len(supplies) == 15
    assert all(supply.startswith("vdd_") for supply in supplies)


def clock_edges(start=20e-12, drift=0.0, stop=3e-9, high=60e-12):
    """ck0 of 160 ps period whose rising edge slips by drift every period."""
    time = np.arange(0, stop, 0.25e-12)
    wave = np.zeros_like(time)
    edge, cycle = start, 0
    while edge < stop:
        wave = np.maximum(wave, square(time, 1.0, edge, high) * ((time >= edge) & (time < edge + 160e-12)))
        cycle += 1
        edge = start + cycle * (160e-12 + drift)
    return time, wave


def test_settled_arrival_known_answer():
    time, wave = clock_edges(start=37e-12)
    arrival, spread = lane.settled_arrival(time, wave, 0.7, 2e-9)
    # rising edges at 37 ps + k 160 ps, mid-supply halfway up a 10 ps ramp
    assert arrival == pytest.approx(37e-12 + 13 * 160e-12 + 5e-12, abs=0.1e-12)
    assert spread == pytest.approx(0.0, abs=0.05e-12)


def test_settled_arrival_follows_a_later_clock_and_ignores_falling_edges():
    early, _ = lane.settled_arrival(*clock_edges(start=30e-12), 0.7, 2e-9)
    late, _ = lane.settled_arrival(*clock_edges(start=40e-12), 0.7, 2e-9)
    assert late - early == pytest.approx(10e-12, abs=0.1e-12)
    # a 60 ps high time puts the falling edges 60 ps after the rising ones
    short, _ = lane.settled_arrival(*clock_edges(start=30e-12, high=100e-12), 0.7, 2e-9)
    assert short == pytest.approx(early, abs=0.1e-12)


def test_settled_arrival_reads_the_edges_after_start_only():
    time, wave = clock_edges(start=20e-12, stop=3e-9)
    # a clock that settles late: edges before 2 ns moved 30 ps earlier
    early = time < 1.9e-9
    shifted = np.interp(time + 30e-12, time, wave)
    wave = np.where(early, shifted, wave)
    arrival, spread = lane.settled_arrival(time, wave, 0.7, 2e-9)
    assert arrival == pytest.approx(20e-12 + 13 * 160e-12 + 5e-12, abs=0.1e-12)
    assert spread == pytest.approx(0.0, abs=0.05e-12)


def test_settled_arrival_spread_of_a_drifting_clock():
    # 0.5 ps later every period: six edges from 2 ns to 3 ns spread by 2.5 ps
    time, wave = clock_edges(start=20e-12, drift=0.5e-12)
    edges = lane.measure.crossings(time, wave, 0.35, rising=True)
    edges = edges[edges > 2e-9]
    arrival, spread = lane.settled_arrival(time, wave, 0.7, 2e-9)
    assert spread == pytest.approx(0.5e-12 * (edges.size - 1), abs=0.05e-12)
    assert arrival == pytest.approx(edges[0] + 0.5 * spread, abs=0.05e-12)
    # the same drift the other way gives the same spread, the mean now before the first edge's slot
    time, wave = clock_edges(start=60e-12, drift=-0.5e-12)
    edges = lane.measure.crossings(time, wave, 0.35, rising=True)
    edges = edges[edges > 2e-9]
    arrival, spread = lane.settled_arrival(time, wave, 0.7, 2e-9)
    assert spread == pytest.approx(0.5e-12 * (edges.size - 1), abs=0.05e-12)
    assert arrival == pytest.approx(edges[0] - 0.5 * spread, abs=0.05e-12)


def test_settled_arrival_fails_without_edges_or_with_a_missing_one():
    time, wave = clock_edges()
    with pytest.raises(lane.measure.MeasurementError):
        lane.settled_arrival(time, np.zeros_like(wave), 0.7, 2e-9)
    with pytest.raises(lane.measure.MeasurementError):
        lane.settled_arrival(time, wave, 0.7, 2.9e-9)
    gap = (time > 2.41e-9) & (time < 2.5e-9)
    with pytest.raises(lane.measure.MeasurementError, match="skipped"):
        lane.settled_arrival(time, np.where(gap, 0.0, wave), 0.7, 2e-9)


def fake_clock_run(monkeypatch, drift):
    def run(deck, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        stop = float(deck.split(f"tran {lane.LANE_STEP:.1e} ")[1].split()[0])
        time, wave = clock_edges(start=25e-12, drift=drift, stop=stop + 1e-12)
        np.savetxt(folder / "clock.txt", np.column_stack([time, wave]), header="time v(xlane.ck0)", comments="")
        return ""

    monkeypatch.setattr(lane.ngspice, "run", run)


def test_clock_arrival_runs_past_the_settled_edges(monkeypatch, tmp_path):
    fake_clock_run(monkeypatch, 0.0)
    arrival, spread = lane.clock_arrival("", tmp_path, 0.7)
    assert arrival > lane.ARRIVAL_START
    assert arrival == pytest.approx(25e-12 + 13 * 160e-12 + 5e-12, abs=0.1e-12)
    assert spread < 0.05e-12


def test_clock_arrival_fails_while_ck0_still_drifts(monkeypatch, tmp_path):
    fake_clock_run(monkeypatch, 0.4e-12)
    with pytest.raises(lane.measure.MeasurementError, match="not settled"):
        lane.clock_arrival("", tmp_path, 0.7)


def test_clock_arrival_fails_on_a_short_or_missing_table(monkeypatch, tmp_path):
    def run(deck, folder):
        time, wave = clock_edges(stop=1.2e-9)
        np.savetxt(Path(folder) / "clock.txt", np.column_stack([time, wave]), header="time v(xlane.ck0)",
                   comments="")
        return ""

    monkeypatch.setattr(lane.ngspice, "run", run)
    with pytest.raises(lane.measure.MeasurementError):
        lane.clock_arrival("", tmp_path, 0.7)
    monkeypatch.setattr(lane.ngspice, "run", lambda deck, folder: "")
    with pytest.raises(lane.measure.MeasurementError):
        lane.clock_arrival("", tmp_path / "empty", 0.7)


def test_transmitter_points_only_at_edges():
    # every PWL point is a breakpoint that cuts ngspice's time step, so a run
    # of equal bits adds none
    points = lane.transmitter([1, 1, 1, 1, 0, 0, 0, 1], start=1e-9)
    value = [point[1] for point in points]
    flat = [index for index in range(1, len(value) - 1) if value[index - 1] == value[index] == value[index + 1]]
    assert flat == []
    assert len(points) == 2 + 1 + 2 + 2 + 1


def test_bench_clock_sets_no_breakpoints():
    text = lane.source_lines([(0.0, 0.0), (1e-9, 0.0)], 20e-12)
    clocks = [line for line in text.splitlines() if line.startswith(("vckp", "vckn"))]
    assert len(clocks) == 2
    assert all("SIN(" in line and "PULSE" not in line for line in clocks)


def test_bench_clock_rises_through_its_middle_at_the_delay():
    delay = 23e-12
    text = lane.source_lines([(0.0, 0.0), (1e-9, 0.0)], delay)
    words = next(line for line in text.splitlines() if line.startswith("vckp")).split("(")[1].rstrip(")").split()
    mid, amplitude, frequency, _, _, phase = (float(word) for word in words)
    time = np.linspace(0, 2 * lane.UI, 20001)
    wave = mid + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    rising = time[1:][(wave[:-1] < mid) & (wave[1:] >= mid)]
    assert rising[0] == pytest.approx(delay, abs=0.05e-12)
    assert frequency == pytest.approx(1 / (2 * lane.UI))


# bit rate

FAST = 62.5e-12


def test_transmitter_bits_last_one_ui_at_16_gbps():
    points = lane.transmitter([1, 1, 0, 1], start=1e-9, ui=FAST)
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    assert np.interp(1e-9 + 1.9 * FAST, time, value) == pytest.approx(lane.AMPLITUDE)
    assert np.interp(1e-9 + 2.9 * FAST, time, value) == pytest.approx(-lane.AMPLITUDE)
    assert np.interp(1e-9 + 3.9 * FAST, time, value) == pytest.approx(lane.AMPLITUDE)
    # the zero starts at its own edge, 2 UI of 62.5 ps in, and the ramp keeps its 25 ps from 20 to 80%
    falling = [point for point in points if point[0] == pytest.approx(1e-9 + 2 * FAST)]
    assert falling == [pytest.approx((1e-9 + 2 * FAST, lane.AMPLITUDE))]
    assert time[-1] == pytest.approx(1e-9 + 4 * FAST)


def sine_clocks(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(("vckp", "vckn")):
            found[line.split()[0]] = [float(word) for word in line.split("(")[1].rstrip(")").split()]
    return found


@pytest.mark.parametrize("ui, frequency", [(80e-12, 6.25e9), (FAST, 8e9), (100e-12, 5e9)])
def test_bench_clock_runs_at_half_the_bit_rate(ui, frequency):
    delay = 17e-12
    clocks = sine_clocks(lane.source_lines([(0.0, 0.0), (1e-9, 0.0)], delay, ui))
    assert set(clocks) == {"vckp", "vckn"}
    for words in clocks.values():
        assert words[2] == pytest.approx(frequency, rel=1e-6)
    mid, amplitude, _, _, _, phase = clocks["vckp"]
    time = np.linspace(0, 2 * ui, 20001)
    wave = mid + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    rising = time[1:][(wave[:-1] < mid) & (wave[1:] >= mid)]
    assert rising[0] == pytest.approx(delay, abs=0.05e-12)

    # ckinn has two thirds of the swing and falls through its middle 3 ps late
    mid_n, amplitude_n, _, _, _, phase_n = clocks["vckn"]
    assert mid_n == mid
    assert amplitude_n == pytest.approx(-2 / 3 * amplitude, rel=1e-5)
    wave = mid + amplitude_n * np.sin(2 * np.pi * frequency * time + np.radians(phase_n))
    falling = time[1:][(wave[:-1] > mid) & (wave[1:] <= mid)]
    assert falling[0] == pytest.approx(delay + 3e-12, abs=0.05e-12)


def test_clock_arrival_at_16_gbps(monkeypatch, tmp_path):
    def run(deck, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        assert "8.000000e+09" in deck
        stop = float(deck.split(f"tran {lane.LANE_STEP:.1e} ")[1].split()[0])
        assert stop == pytest.approx(lane.ARRIVAL_START + (lane.ARRIVAL_PERIODS + 0.5) * 2 * FAST)
        time = np.arange(0, stop + 1e-12, 0.25e-12)
        np.savetxt(folder / "clock.txt", np.column_stack([time, square(time, 2 * FAST, 25e-12, FAST)]),
                   header="time v(xlane.ck0)", comments="")
        return ""

    monkeypatch.setattr(lane.ngspice, "run", run)
    arrival, spread = lane.clock_arrival("", tmp_path, 0.7, FAST)
    # first rising edge after 2 ns: 25 ps + 16 periods of 125 ps, mid-supply halfway up the ramp
    assert arrival == pytest.approx(25e-12 + 16 * 125e-12 + 5e-12, abs=0.1e-12)
    assert spread < 0.05e-12


def test_settled_arrival_takes_the_clock_period_from_the_ui():
    time = np.arange(0, 3e-9, 0.25e-12)
    wave = square(time, 2 * FAST, 30e-12, FAST)
    arrival, _ = lane.settled_arrival(time, wave, 0.7, 2e-9, FAST)
    assert arrival == pytest.approx(30e-12 + 16 * 125e-12 + 5e-12, abs=0.1e-12)
    # a 125 ps clock read as a 160 ps one skips edges
    with pytest.raises(lane.measure.MeasurementError, match="skipped"):
        lane.settled_arrival(time, wave, 0.7, 2e-9)



def test_lane_cursors_add_the_tap_feedback_back():
    bits = prbs(7, 300)
    signs = 2.0 * bits - 1.0
    index = np.arange(20, 274)
    halves = np.where(index % 2, "odd", "even")
    cursors = np.array([0.010, 0.158, 0.020, 0.012])
    weights = [0.018, 0.009]
    summer = np.convolve(signs, cursors)[index + 1] - weights[0] * signs[index - 1] - weights[1] * signs[index - 2]
    summer += np.where(halves == "odd", 0.002, -0.001)
    fits = lane.lane_cursors({"values": summer, "index": index, "halves": halves}, bits, weights)
    for fit in fits.values():
        assert fit["cursors"] == pytest.approx(cursors, abs=1e-12)
        assert fit["residual"] == pytest.approx(0.0, abs=1e-12)
    assert fits["joint"]["offsets"] == {"even": pytest.approx(-0.001), "odd": pytest.approx(0.002)}


def test_cursor_gap_is_the_largest_of_hm1_h0_h1():
    h = np.array([0.0, 0.5e-3, 1.0e-3, 66.0e-3, -1.8e-3, -6.2e-3])
    fitted = np.array([0.8e-3, 66.1e-3, -0.5e-3, -9.9e-3])
    # h2 differs most but is left out
    assert lane.cursor_gap(fitted, h, 3) == pytest.approx(1.3e-3)
    assert lane.cursor_gap(fitted - np.array([0.0, 2.5e-3, 0.0, 0.0]), h, 3) == pytest.approx(2.4e-3)
    with pytest.raises(lane.measure.MeasurementError):
        lane.cursor_gap(fitted, h, 0)
    with pytest.raises(lane.measure.MeasurementError):
        lane.cursor_gap(np.array([np.nan, 0.0, 0.0]), h, 3)

def test_lane_instance_drives_tap2_as_sign_and_magnitude():
    codes = {"ctle": 0, "tap1": 3, "tap2": -5, "threshold": 0, "trim": {"de": 0, "ee": 0, "do": 0, "eo": 0}}
    words = lane.lane_instance(codes).replace("\n+", "").split()
    assert words[11:24] == ["0", "0", "0", "0", "vdd", "vdd", "0", "0", "0", "vdd", "0", "vdd", "vdd"]
    codes["tap2"] = 5
    assert lane.lane_instance(codes).replace("\n+", "").split()[23] == "0"


def test_lane_deck_runs_the_bits_at_the_rate(monkeypatch, tmp_path):
    decks = lane_decks(monkeypatch, tmp_path, np.array([1, 0] * 50), (80e-12, FAST))
    for deck, ui in zip(decks, (80e-12, FAST)):
        stop = float(deck.split(f"tran {lane.LANE_STEP:.1e} ")[1].split()[0])
        assert stop == pytest.approx(lane.IDLE + 102 * ui, rel=1e-4)
        assert sine_clocks(deck)["vckp"][2] == pytest.approx(1 / (2 * ui), rel=1e-6)


@pytest.mark.parametrize("rate", [0.0, -16e9, float("nan"), float("inf")])
def test_run_refuses_a_bad_rate_before_any_simulation(monkeypatch, tmp_path, rate):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(lane.blocks, "simulate", lambda *args, **keywords: pytest.fail("blocks were simulated"))
    with pytest.raises(ValueError, match="bit rate"):
        lane.run("tt", 1.0, rate)


def test_main_passes_the_rate_and_fails_on_a_bad_one(monkeypatch, capsys):
    given = []
    monkeypatch.setattr(lane, "run", lambda corner, wirescale, rate: given.append((corner, wirescale, rate)) or 0)
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "--corner", "tt", "--rate", "16e9"])
    with pytest.raises(SystemExit) as stop:
        lane.main()
    assert stop.value.code == 0
    assert given == [("tt", 1.0, 16e9)]
    monkeypatch.setattr(lane.sys, "argv", ["lane.py", "--corner", "tt"])
    with pytest.raises(SystemExit):
        lane.main()
    assert given[-1] == ("tt", 1.0, 12.5e9)

    # the real run refuses a rate that is not positive, and argparse one that is no number
    monkeypatch.undo()
    for words, code in ((["--rate=-16e9"], 1), (["--rate", "0"], 1), (["--rate", "nan"], 1),
                        (["--rate", "16G"], 2)):
        monkeypatch.setattr(lane.sys, "argv", ["lane.py", "--corner", "tt", *words])
        with pytest.raises(SystemExit) as stop:
            lane.main()
        assert stop.value.code == code, words
    assert "bit rate" in capsys.readouterr().err


def test_lane_deck_runs_again_with_gmin_stepping_where_its_operating_point_failed(tmp_path, monkeypatch):
    texts = []

    def run(text, folder):
        texts.append(text)
        if len(texts) == 1:
            (folder / "run.log").write_text("Warning: source stepping failed\nError: Transient op failed, timestep too small\n")
            raise lane.ngspice.SimulationError("ngspice reported 'Error:'")
        return "done"

    monkeypatch.setattr(lane.ngspice, "run", run)
    assert lane.run_with_fallback("deck\n" + lane.LANE_OPTIONS + "rest\n", tmp_path) == "done"
    assert lane.LANE_OPTIONS in texts[0] and lane.FALLBACK_OPTIONS not in texts[0]
    assert lane.FALLBACK_OPTIONS in texts[1] and lane.LANE_OPTIONS not in texts[1]
    assert (tmp_path / "run.source_stepping.log").exists()


def test_lane_deck_failing_otherwise_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def run(text, folder):
        calls.append(text)
        (folder / "run.log").write_text("Error: no such vector\n")
        raise lane.ngspice.SimulationError("ngspice reported 'Error:'")

    monkeypatch.setattr(lane.ngspice, "run", run)
    with pytest.raises(lane.ngspice.SimulationError):
        lane.run_with_fallback("deck\n" + lane.LANE_OPTIONS, tmp_path)
    assert len(calls) == 1


def test_clock_inputs_start_level_through_the_operating_point():
    for delay in (0.0, 17e-12, 41e-12, 75e-12):
        text = lane.source_lines([(0.0, 0.0), (1e-9, 0.0)], delay)
        clocks = sine_clocks(text)
        kicks = {line.split()[0]: float(line.split("pulse(")[1].split()[0])
                 for line in text.splitlines() if line.startswith("vkick")}
        for side, kick in (("vckp", "vkickp"), ("vckn", "vkickn")):
            mid, amplitude, _, _, _, phase = clocks[side]
            assert mid + amplitude * np.sin(np.radians(phase)) + kicks[kick] == pytest.approx(mid, abs=1e-6)
