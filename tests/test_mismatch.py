import math

import numpy
import pytest

from sorrel import kit, mismatch, model, waves

UA = 1e-6
BINARY = model.DacCurrents(150 * UA, 150 * UA, tuple(2 ** bit * UA for bit in range(6)))
HALF = mismatch.FREQUENCY / 2


def with_bit(currents, bit, scale):
    bits = list(currents.bits)
    bits[bit] *= scale
    return model.DacCurrents(currents.fixed_a, currents.fixed_b, tuple(bits))


# top cell with sense points

def test_sensed_top_brings_out_the_tail_lines_and_keeps_the_order():
    cell = (kit.ROOT / "cells" / "sorrel_quad.spice").read_text()
    sensed = mismatch.sensed_top(cell)
    assert ".subckt sorrel_quad_sensed " in sensed
    header = sensed.split(".subckt sorrel_quad_sensed ", 1)[1].split("\n\n", 1)[0].replace("\n+", " ").split()
    assert header[-4:] == ["dac_a", "dac_b", "itail_a", "itail_b"]
    assert "ib_dac code0 code1 code2 code3 code4 code5 dac_a dac_b trim_dac" in sensed
    assert "inj_p inj_n itail_a itail_b ri_p" in sensed
    instances = lambda text: [line.split()[0] for line in text.splitlines() if line.startswith(("x", "c"))]
    assert instances(sensed) == instances(cell)


def test_sensed_top_fails_on_a_cell_it_cannot_read():
    cell = (kit.ROOT / "cells" / "sorrel_quad.spice").read_text()
    with pytest.raises(mismatch.MismatchError, match="xdac"):
        mismatch.sensed_top(cell.replace("itail_a itail_b trim_dac", "tail_a tail_b trim_dac"))
    with pytest.raises(mismatch.MismatchError, match="subckt"):
        mismatch.sensed_top(cell.replace(".subckt sorrel_quad ", ".subckt other "))


# code sources

def bit_expressions(rows, reach_at):
    lines = mismatch.code_sources(rows, reach_at).splitlines()
    return [line.split("v = ", 1)[1].replace("{vdd_logic}", "1") for line in lines if line.startswith("bbit")]


def code_at(expressions, time, reached, edges=1.0, walk=0.0, style=0.0):
    code = 0
    for bit, text in enumerate(expressions):
        text = text.replace("v(edges)", repr(edges)).replace("v(walk)", repr(walk)).replace("v(style)", repr(style))
        for other in range(model.BITS):
            text = text.replace(f"v(reach{other})", repr(reached >> other & 1))
        level = eval(text, {"tanh": math.tanh, "u": lambda x: float(x > 0), "time": time})
        assert level == pytest.approx(round(level), abs=1e-3)
        code |= round(level) << bit
    return code


def test_code_sources_follow_the_schedule_and_the_code_reached():
    rows = mismatch.fit_rows()
    reach = mismatch.reach_row(0, rows)
    expressions = bit_expressions(rows, reach[1])
    assert len(expressions) == 6
    middles = [(start + stop) / 2 for _, _, start, stop in rows]
    last = rows[-1][0]
    # before the pause the reach sources hold the last fit code, so any value set later moves nothing yet
    assert [code_at(expressions, time, reached=last) for time in middles] == list(mismatch.ORDER)
    assert code_at(expressions, (reach[2] + reach[3]) / 2, reached=last) == last
    assert code_at(expressions, (reach[2] + reach[3]) / 2, reached=37) == 37
    assert code_at(expressions, (reach[2] + reach[3]) / 2, reached=26) == 26
    assert code_at(expressions, mismatch.hold_time(rows) + 50e-12, reached=37) == last


def test_code_sources_walk_one_bit_at_a_time_in_dc():
    rows = mismatch.fit_rows()
    expressions = bit_expressions(rows, mismatch.reach_row(0, rows)[1])
    # ngspice gives time the swept value in a dc sweep
    for style in (0.0, 1.0):
        walked = [code_at(expressions, float(position), edges=0.0, walk=float(position), style=style,
                          reached=rows[-1][0]) for position in range(7)]
        assert walked == [0, 1, 2, 4, 8, 16, 32]
    # the stepped walk switches each bit whole between two points of the sweep
    between = [code_at(expressions, position, edges=0.0, walk=position, style=1.0, reached=rows[-1][0])
               for position in (2.5, 2.52, 5.5, 5.52)]
    assert between == [2, 4, 16, 32]


def test_walk_decks_run_one_dc_sweep_each_way_on_the_session_circuit():
    session = ("* title\nxdut a b top\n.include sensed.spice\n.control\ntran 1p 93n\n.endc\n.end\n")
    up = mismatch.walk_deck(session, "up")
    down = mismatch.walk_deck(session, "down")
    for text in (up, down):
        assert text.startswith("* title\nxdut a b top\n.include sensed.spice\n.control\n")
        assert "tran" not in text and text.count(".control") == 1 and text.rstrip().endswith(".end")
        assert "alter vreceiver dc = 0" in text and "wrdata dac_walk.txt" in text
    assert f"dc vwalk 0 6 {model.WALK_STEP:g}" in up and "alter vstyle dc = 0" in up and "gminfactor=3" in up
    assert f"dc vwalk 6 0 {-model.WALK_STEP:g}" in down and "alter vstyle dc = 1" in down
    assert "gminfactor" not in down
    with pytest.raises(mismatch.MismatchError, match="no DAC walk named sideways"):
        mismatch.walk_deck(session, "sideways")


def test_every_source_edge_is_smooth():
    rows = mismatch.fit_rows()
    text = mismatch.code_sources(rows, mismatch.reach_row(0, rows)[1]).lower()
    assert "pwl" not in text and "pulse" not in text


def test_schedule_fits_the_time_point_budget():
    rows = mismatch.fit_rows()
    assert [row[0] for row in rows] == list(mismatch.ORDER)
    assert rows[-1][3] < mismatch.reach_row(0, rows)[1] - 10 * model.EDGE_TAU
    assert mismatch.stop_time(rows) / mismatch.TRANSIENT_STEP < mismatch.TIME_POINT_BUDGET * 0.98


def test_deck_fills_every_field(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = mismatch.session_deck(header, netlist, mismatch.fit_rows(), python="/usr/bin/python3")
    assert "@" not in deck.replace("@header@", "")
    assert f"stop when time > {mismatch.hold_time(mismatch.fit_rows()):.6g}" in deck
    assert "shell /usr/bin/python3 -m sorrel.mismatch reach" in deck


# reach table

def test_reach_table_round_trip(tmp_path):
    for code in (0, 37, 63):
        mismatch.write_reach(tmp_path / "reach.raw", code)
        assert mismatch.read_reach(tmp_path / "reach.raw") == code
    # ngspice must be able to load it as a plot
    data = waves.read(tmp_path / "reach.raw")
    assert float(data["bit5"][0]) == 1.0 and float(data["bit1"][0]) == 1.0 and float(data["code"][0]) == 63


def test_a_missing_or_garbled_reach_table_fails(tmp_path):
    path = tmp_path / "reach.raw"
    with pytest.raises(mismatch.MismatchError, match="no code reached"):
        mismatch.read_reach(path)
    mismatch.write_reach(path, 37)
    good = path.read_text()
    path.write_text(good.replace("\t1\n", "\t0\n", 1))
    with pytest.raises(mismatch.MismatchError, match="do not spell"):
        mismatch.read_reach(path)
    path.write_text(good.replace(" 0\t37", " 0\tnan?"))
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_reach(path)
    path.write_text(good.rsplit("\t", 1)[0])
    with pytest.raises(mismatch.MismatchError, match="garbled"):
        mismatch.read_reach(path)
    with pytest.raises(model.ModelError):
        mismatch.write_reach(path, 64)


# figures

def test_carries_of_binary_bits_are_one_step():
    for code in mismatch.CARRIES:
        assert mismatch.carry_lsb(BINARY, code) == pytest.approx(1.0)


def test_a_strong_or_weak_msb_moves_the_middle_carry_both_ways():
    # bit 5 of 33 uA against 31 uA below it: the carry is 2 uA, and the mean step 64/63 uA
    strong = with_bit(BINARY, 5, 33 / 32)
    assert mismatch.carry_lsb(strong, 32) == pytest.approx(2 * 63 / 64)
    assert mismatch.carry_lsb(strong, 16) == pytest.approx(63 / 64)
    # 30 uA turns the phase back at the carry
    weak = with_bit(BINARY, 5, 30 / 32)
    assert mismatch.carry_lsb(weak, 32) == pytest.approx(-1 * 63 / 61)


def test_spans_and_raw_error_of_a_known_curve():
    phase = model.Curve(-0.3, 10.0, 0.0)
    found = mismatch.curve_figures(BINARY, phase)
    # x is (code - 31.5)/181.5 with binary bits of 1 uA over 300 uA of fixed halves
    assert found["raw_error_deg"] == pytest.approx(-0.3 + 10.0 * 2 * 0.5 / 363)
    assert found["span_low_deg"] == pytest.approx(10.0 * 2 * 32 / 363)
    assert found["span_high_deg"] == pytest.approx(10.0 * 2 * 31 / 363)
    assert found["carry_31_32_deg"] == pytest.approx(10.0 * 2 / 363)
    falling = mismatch.curve_figures(BINARY, model.Curve(-0.3, -10.0, 0.0))
    assert falling["span_low_deg"] == pytest.approx(-found["span_low_deg"])


def test_range_margin_is_taken_at_the_nearer_end_in_either_order():
    # x runs from -31.5/181.5 at code 0 to +31.5/181.5 at code 63, so the curve moves 1.7355 deg each way
    reach = 10.0 * 31.5 / 181.5
    late = mismatch.curve_figures(BINARY, model.Curve(-0.3, 10.0, 0.0))
    assert late["range_margin_deg"] == pytest.approx(reach - 0.3)
    early = mismatch.curve_figures(BINARY, model.Curve(0.3, 10.0, 0.0))
    assert early["range_margin_deg"] == pytest.approx(reach - 0.3)
    assert mismatch.range_margin(1.0, 4.0, 6.0) == pytest.approx(3.0)
    assert mismatch.range_margin(-1.0, 6.0, 4.0) == pytest.approx(3.0)


def test_an_error_beyond_the_range_or_a_falling_curve_gives_a_negative_margin():
    outside = mismatch.curve_figures(BINARY, model.Curve(-2.0, 10.0, 0.0))
    assert outside["range_margin_deg"] == pytest.approx(10.0 * 31.5 / 181.5 - 2.0)
    assert outside["range_margin_deg"] < 0
    falling = mismatch.curve_figures(BINARY, model.Curve(0.0, -10.0, 0.0))
    assert falling["range_margin_deg"] == pytest.approx(-10.0 * 31.5 / 181.5)


def lo_data(steps, stop, code_of=None, step=2e-12):
    """Quad-base waveforms whose Q lags I by 90 + the error of each (start, stop, error) step, and code pins."""
    time = numpy.linspace(0, stop, round(stop / step) + 1)
    error = numpy.zeros_like(time)
    for start, end, value in steps:
        error[(time >= start) & (time < end)] = value
    angle = 2 * math.pi * HALF * time
    columns = {"time": time,
               "i_p": 0.2 * numpy.cos(angle), "i_n": -0.2 * numpy.cos(angle),
               "q_p": 0.2 * numpy.cos(angle - numpy.radians(90 + error)),
               "q_n": -0.2 * numpy.cos(angle - numpy.radians(90 + error))}
    codes = numpy.array([code_of(moment) for moment in time]) if code_of else numpy.zeros_like(time, int)
    for bit in range(model.BITS):
        columns[f"code{bit}"] = 1.2 * (codes >> bit & 1)
    return waves.Waves(list(columns), numpy.column_stack(list(columns.values())))


def write_ascii_raw(path, data, names):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {data.time.size}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    columns = [data.time] + [data[name] for name in names]
    for row in range(data.time.size):
        lines.append(f" {row}\t{columns[0][row]:.12e}")
        lines += [f"\t{column[row]:.9e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_walk(path, currents):
    rows = [" v-sweep i(vsense_a) i(vsense_b)"]
    for position in numpy.arange(0, 6 + 1e-9, model.WALK_STEP):
        nearest = round(position)
        code = 0 if nearest == 0 else 1 << (nearest - 1)
        rows.append(" {:.8e} {:.8e} {:.8e}".format(position, *currents.sides(code)))
    path.write_text("\n".join(rows) + "\n")


def test_reach_step_fits_and_calibrates_a_known_sample(tmp_path):
    # straight curve of 12 degrees a unit of x: zero at x = 0.025, which is code 36
    phase = model.Curve(-0.3, 12.0, 0.0)
    rows = mismatch.fit_rows()
    steps = [(0.0 if index == 0 else row[1], row[3] + 0.4e-9, phase.at(BINARY.fraction(row[0])))
             for index, row in enumerate(rows)]
    data = lo_data(steps, mismatch.hold_time(rows) + 0.1e-9, step=4e-12)
    write_ascii_raw(tmp_path / "lo_fit.raw", data, ["i_p", "i_n", "q_p", "q_n"])
    write_walk(tmp_path / "dac_walk.txt", BINARY)
    expected = model.calibrate(model.model_error(BINARY, phase))[2]
    assert expected == 36
    assert mismatch.reach(tmp_path) == expected
    assert mismatch.read_reach(tmp_path / "reach.raw") == expected


def test_reach_step_fails_on_a_short_transient(tmp_path):
    rows = mismatch.fit_rows()
    data = lo_data([], rows[-1][2], step=8e-12)
    write_ascii_raw(tmp_path / "lo_fit.raw", data, ["i_p", "i_n", "q_p", "q_n"])
    write_walk(tmp_path / "dac_walk.txt", BINARY)
    with pytest.raises(mismatch.MismatchError, match="paused"):
        mismatch.reach(tmp_path)
    assert not (tmp_path / "reach.raw").exists()


def test_code_seen_in_a_window_and_a_bit_that_moves():
    data = lo_data([], 10e-9, code_of=lambda moment: 37 if moment < 5e-9 else 45, step=10e-12)
    assert mismatch.code_seen(data, 1e-9, 4e-9) == 37
    assert mismatch.code_seen(data, 6e-9, 9e-9) == 45
    with pytest.raises(mismatch.MismatchError, match="bit 3 moves"):
        mismatch.code_seen(data, 4e-9, 6e-9)


# a finished session

STRAIGHT = model.Curve(-0.3, 12.0, 0.0)


def session_folder(folder, reached=36, reached_error=1.0, pins=None, stop=None, table=None):
    """Files of a session on a straight curve whose calibration reaches code 36."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = mismatch.fit_rows()
    last = mismatch.reach_row(reached, rows)
    steps = [(0.0 if index == 0 else row[1], row[3] + 0.4e-9, STRAIGHT.at(BINARY.fraction(row[0])))
             for index, row in enumerate(rows)]
    steps.append((last[1], last[3] + 1e-9, reached_error))
    shown = reached if pins is None else pins
    code_of = lambda moment: next((row[0] for row in reversed(rows) if moment >= row[1]), rows[0][0]) \
        if moment < last[1] else shown
    data = lo_data(steps, stop or last[3], code_of=code_of, step=8e-12)
    write_ascii_raw(folder / "waves.raw", data, ["i_p", "i_n", "q_p", "q_n", *(f"code{bit}" for bit in range(6))])
    write_walk(folder / "dac_walk.txt", BINARY)
    mismatch.write_reach(folder / "reach.raw", reached if table is None else table)
    return folder


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    return session_folder(tmp_path_factory.mktemp("session"))


def test_session_figures_of_a_known_sample(session):
    found = mismatch.session_figures(session, 120.0)
    assert found["code_reached"] == 36 and found["cal_first"] == 36 and found["cal_second"] == 36
    assert found["transistor_error_reached_deg"] == pytest.approx(1.0, abs=0.01)
    # 1 degree and equal amplitudes: 10 log10((1 + cos)/(1 - cos))
    expected = 10 * math.log10((1 + math.cos(math.radians(1.0))) / (1 - math.cos(math.radians(1.0))))
    assert found["irr_db"] == pytest.approx(expected, abs=0.1)
    assert 40 < found["irr_db"] < 42
    assert found["phase_linear"] == pytest.approx(12.0, abs=0.02)
    assert found["fit_rms_deg"] < 0.01
    assert found["cpu_min"] == pytest.approx(2.0)
    assert found["detector_simulated"] == 0


def test_a_worse_error_at_the_code_reached_reads_lower_either_sign(tmp_path):
    plus = mismatch.session_figures(session_folder(tmp_path / "plus", reached_error=2.0), 0.0)
    minus = mismatch.session_figures(session_folder(tmp_path / "minus", reached_error=-2.0), 0.0)
    assert plus["irr_db"] == pytest.approx(minus["irr_db"], abs=0.05)
    assert plus["irr_db"] == pytest.approx(35.2, abs=0.1)


def test_a_stopped_session_fails(tmp_path):
    rows = mismatch.fit_rows()
    session_folder(tmp_path, stop=mismatch.stop_time(rows) - 2e-9)
    with pytest.raises(mismatch.MismatchError, match="stopped"):
        mismatch.session_figures(tmp_path, 0.0)


def test_a_session_that_never_set_its_code_fails(tmp_path):
    session_folder(tmp_path / "pins", pins=48)
    with pytest.raises(mismatch.MismatchError, match="code 48 at the DAC's pins"):
        mismatch.session_figures(tmp_path / "pins", 0.0)
    session_folder(tmp_path / "table", table=40)
    with pytest.raises(mismatch.MismatchError, match="set code 40"):
        mismatch.session_figures(tmp_path / "table", 0.0)
    (tmp_path / "table" / "reach.raw").unlink()
    with pytest.raises(mismatch.MismatchError, match="no code reached"):
        mismatch.session_figures(tmp_path / "table", 0.0)


def test_main_fails_without_its_run_folder_or_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mismatch.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    assert mismatch.main([]) == 1
    assert mismatch.main(["reach", "--dir", str(tmp_path)]) == 1
    assert not (tmp_path / "reach.raw").exists()


def test_the_quad_load_loses_self_heating_in_every_device():
    text = "xq1 a b c vss npn13G2 Nx=2 ; note\nxq5 d e f vss npn13G2 Nx=4\nxr1 a b vss rppd w=4u l=1u b=0\n"
    found = mismatch.quad_without_self_heating(text)
    assert found.count("selft=0") == 2
    assert "npn13G2 Nx=2 selft=0 ; note" in found and "npn13G2 Nx=4 selft=0\n" in found
    assert mismatch.quad_without_self_heating(found) == found
    shipped = mismatch.quad_without_self_heating((kit.ROOT / "benches" / "quad_load.spice").read_text())
    assert shipped.count("selft=0") == 8
    with pytest.raises(mismatch.MismatchError, match="no npn13G2"):
        mismatch.quad_without_self_heating("xr1 a b vss rppd w=4u l=1u b=0\n")
