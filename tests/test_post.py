import math

import numpy
import pytest

from conftest import NPN_DECK, write_raw
from sorrel import figures, post

FIN = 11e9
DECK = NPN_DECK


def run_folder(tmp_path, columns):
    (tmp_path / "run.sp").write_text(DECK)
    time = columns.pop("__time__")
    write_raw(tmp_path / "waves.raw", ["time", *columns], [time, *columns.values()])
    return tmp_path


def lo_signals(time, lag_deg, i_amplitude, q_amplitude, settle=30e-9, frequency=FIN / 2):
    phase = numpy.where(time < settle, math.radians(60) * (1 - time / settle), 0.0)
    angle = 2 * math.pi * frequency * time + phase
    i_signal = i_amplitude * numpy.cos(angle)
    q_signal = q_amplitude * numpy.cos(angle - math.radians(lag_deg))
    return {"i_p": 1.9 + i_signal / 2, "i_n": 1.9 - i_signal / 2, "q_p": 1.9 + q_signal / 2, "q_n": 1.9 - q_signal / 2}


def lock_printed(tmp_path, monkeypatch, capsys, signals, ramp):
    time = numpy.linspace(0, 110e-9, 330001)
    columns = {"__time__": time, **signals(time)}
    columns["vcc"] = numpy.minimum(time / ramp, 1.0) * 2.5
    columns["xdut.e1"] = numpy.full(time.shape, 1.1)
    columns["node"] = numpy.full(time.shape, 0.9)
    folder = run_folder(tmp_path, columns)
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    assert post.main(["lock", "--dir", str(folder)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def test_lock_figures_of_known_signals(tmp_path, monkeypatch, capsys):
    printed = lock_printed(tmp_path, monkeypatch, capsys, lambda time: lo_signals(time, 95.0, 0.4, 0.32), 2e-9)
    assert float(printed["q_lag_deg"]) == pytest.approx(95.0, abs=0.05)
    assert float(printed["swing_mvpp"]) == pytest.approx(640.0, abs=2)
    assert float(printed["vce_max_v"]) == pytest.approx(2.5 - 1.1, abs=1e-6)
    assert float(printed["drift_deg"]) < 0.05
    assert float(printed["lock_time_ns"]) == pytest.approx(30 * (1 - 2 / 60) - 1.8, abs=0.6)


def test_lock_without_input_frequency_fails(tmp_path, monkeypatch):
    time = numpy.linspace(0, 110e-9, 1001)
    columns = {"__time__": time, **lo_signals(time, 90.0, 0.4, 0.4), "vcc": numpy.full(time.shape, 2.5),
               "xdut.e1": numpy.zeros(time.shape), "node": numpy.zeros(time.shape)}
    folder = run_folder(tmp_path, columns)
    monkeypatch.delenv("SIGNOFF_FIN", raising=False)
    assert post.main(["lock", "--dir", str(folder)]) == 1


def test_missing_waves_fail(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    assert post.main(["lock", "--dir", str(tmp_path)]) == 1


def test_vce_picks_the_worst_device_in_both_orders(tmp_path):
    time = numpy.linspace(0, 1e-9, 11)
    for emitter, node, worst in ((0.2, 0.9, "xdut.xq1"), (1.8, 1.45, "xdut.xq2")):
        columns = {"__time__": time, "vcc": numpy.full(11, 2.5), "xdut.e1": numpy.full(11, emitter), "node": numpy.full(11, node)}
        folder = run_folder(tmp_path, columns)
        data = post.waves.read(folder / "waves.raw")
        value, device = post.vce_max(data, folder / "run.sp")
        assert device == worst
        assert value == pytest.approx(max(2.5 - emitter, node))


def trim_waves(per_code, ring_per_code, drift_deg=0.0):
    """Codes 0, 1, 31, 32, 62, 63 every 15 ns from 50 ns; drift_deg moves the phase across each window."""
    time = numpy.linspace(0, 140e-9, 560001)
    codes = (0, 1, 31, 32, 62, 63)
    lag = numpy.full(time.shape, 90.0 + (0 - 32) * per_code)
    ring_lag = numpy.full(time.shape, 90.0 + (0 - 32) * ring_per_code)
    for index, code in enumerate(codes[1:], start=1):
        later = time >= 50e-9 + index * 15e-9
        lag = numpy.where(later, 90.0 + (code - 32) * per_code, lag)
        ring_lag = numpy.where(later, 90.0 + (code - 32) * ring_per_code, ring_lag)
    lag = lag + drift_deg * ((time - 50e-9) % 15e-9) / 15e-9
    angle = 2 * math.pi * FIN / 2 * time
    columns = {
        "time": time, "i_p": 0.3 * numpy.cos(angle), "i_n": 0 * time,
        "q_p": 0.3 * numpy.cos(angle - numpy.radians(lag)), "q_n": 0 * time,
        "xdut.ri_p": 0.5 * numpy.cos(angle + 0.4), "xdut.ri_n": 0 * time,
        "xdut.rq_p": 0.45 * numpy.cos(angle + 0.4 - numpy.radians(ring_lag)), "xdut.rq_n": 0 * time,
        "fin": time * 0 + FIN, "dwell": time * 0 + 15e-9, "first_code_at": time * 0 + 50e-9,
    }
    code = numpy.zeros(time.shape, int)
    for index, value in enumerate(codes[1:], start=1):
        code = numpy.where(time >= 50e-9 + index * 15e-9, value, code)
    for bit in range(6):
        columns[f"code{bit}"] = 1.2 * ((code >> bit) & 1)
    return post.waves.Waves(list(columns), numpy.column_stack(list(columns.values())))


def test_trim_figures_of_a_known_trim():
    per_code = 0.21
    data = trim_waves(per_code, -0.05)
    sweep = [code * 1.0 for code in range(64)]
    sweep[40] += 0.4
    found = post.trim_figures(data, post._schedule(data), sweep)
    assert found["span_low_deg"] == pytest.approx(32 * per_code, abs=0.01)
    assert found["span_high_deg"] == pytest.approx(31 * per_code, abs=0.01)
    assert found["step_max_deg"] == pytest.approx(1.4 * per_code, rel=0.02)
    assert found["amp_imbalance_db"] == pytest.approx(0.0, abs=0.01)
    assert found["ring_span_low_deg"] == pytest.approx(-32 * 0.05, abs=0.01)
    assert found["ring_error_code63_deg"] == pytest.approx(31 * 0.05 * -1, abs=0.01)
    assert found["settling_deg"] < 0.01
    with pytest.raises(post.PostError):
        post.trim_figures(data, post._schedule(data), sweep[:63])


def test_carry_steps_of_a_known_sweep():
    # bit 4 half an LSB strong, bit 5 a quarter LSB weak: each carry in LSB of the 0 to 63 span
    ideal = numpy.arange(64.0)
    sweep = ideal + 0.5 * ((ideal.astype(int) >> 4) & 1) - 0.25 * ((ideal.astype(int) >> 5) & 1)
    lsb = (sweep[63] - sweep[0]) / 63
    error = {code: 0.2 * (code - 32) for code in (0, 1, 31, 32, 62, 63)}
    found = post.carry_figures(sweep, error)
    assert found["dac_carry_15_16_lsb"] == pytest.approx(1.5 / lsb)
    assert found["dac_carry_31_32_lsb"] == pytest.approx((1 - 0.5 - 0.25) / lsb)
    assert found["dac_carry_47_48_lsb"] == pytest.approx(1.5 / lsb)
    assert found["carry_31_32_deg"] == pytest.approx(0.2)
    assert found["carry_15_16_deg"] == pytest.approx(1.5 * 0.2 * 30 / (sweep[31] - sweep[1]))


def test_carry_steps_do_not_depend_on_the_sweep_sign():
    error = {code: 0.2 * (code - 32) for code in (0, 1, 31, 32, 62, 63)}
    rising = post.carry_figures(numpy.arange(64.0), error)
    falling = post.carry_figures(-2e-3 * numpy.arange(64.0), error)
    for name in rising:
        assert falling[name] == pytest.approx(rising[name])
    assert rising["dac_carry_31_32_lsb"] == pytest.approx(1.0)
    assert rising["carry_47_48_deg"] == pytest.approx(0.2)


def test_carry_steps_of_a_flat_sweep_fail():
    error = {code: 0.0 for code in (0, 1, 31, 32, 62, 63)}
    with pytest.raises(post.PostError):
        post.carry_figures(numpy.zeros(64), error)


def test_trim_prints_the_carry_steps():
    data = trim_waves(0.21, 0.0)
    found = post.trim_figures(data, post._schedule(data), list(range(64)))
    assert found["dac_carry_31_32_lsb"] == pytest.approx(1.0)
    assert found["carry_31_32_deg"] == pytest.approx(0.21, abs=0.005)
    assert found["carry_15_16_deg"] == pytest.approx(0.21, abs=0.005)


def test_trim_settling_shows_a_moving_phase():
    still_data = trim_waves(0.2, 0.0)
    still = post.trim_figures(still_data, post._schedule(still_data), list(range(64)))
    moving_data = trim_waves(0.2, 0.0, drift_deg=1.5)
    moving = post.trim_figures(moving_data, post._schedule(moving_data), list(range(64)))
    # a 1.5 degree drift over each 15 ns dwell moves 0.25 degree between the halves of the 5 ns window
    assert moving["settling_deg"] == pytest.approx(0.25, rel=0.1)
    assert still["settling_deg"] < 0.01


def test_trim_needs_the_ring_outputs():
    data = trim_waves(0.2, 0.0)
    names = [name for name in data.names if name != "xdut.rq_n"]
    reduced = post.waves.Waves(names, data.data[:, [data.names.index(name) for name in names]])
    with pytest.raises(post.WaveError):
        post.trim_figures(reduced, post._schedule(reduced), list(range(64)))


def sweep_text(codes=range(64), seen=None, end="\n"):
    seen = seen or {}
    lines = [f"{code} {seen.get(code, code)} {code * 1e-3 - 0.03:.6g}" for code in codes]
    return "# code, code at the dac inputs, tail difference (V)\n" + "\n".join(lines) + end


def test_trim_figures_refuse_a_sweep_with_a_lost_value():
    data = trim_waves(0.2, 0.0)
    sweep = [float(code) for code in range(64)]
    sweep[48] = math.nan
    with pytest.raises(post.PostError):
        post.trim_figures(data, post._schedule(data), sweep)


def test_trim_figures_refuse_a_wrong_code_in_a_window():
    data = trim_waves(0.2, 0.0)
    good = post.trim_figures(data, post._schedule(data), list(range(64)))
    assert good["span_low_deg"] == pytest.approx(6.4, abs=0.01)
    # bit 4 stuck high adds 16 to every scheduled code
    stuck = post.waves.Waves(list(data.names), data.data.copy())
    stuck.data[:, stuck.names.index("code4")] = 1.2
    with pytest.raises(post.PostError, match="code 16"):
        post.trim_figures(stuck, post._schedule(stuck), list(range(64)))
    # bits in the wrong order: 62 read as 31
    swapped = post.waves.Waves(list(data.names), data.data.copy())
    names = [f"code{bit}" for bit in range(6)]
    swapped.data[:, [swapped.names.index(name) for name in names]] = data.data[:, [data.names.index(name) for name in reversed(names)]]
    with pytest.raises(post.PostError):
        post.trim_figures(swapped, post._schedule(swapped), list(range(64)))


def test_sweep_file_must_hold_every_code(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    path.write_text(sweep_text())
    sweep = post._sweep(path)
    assert sweep[0] == pytest.approx(-0.03)
    assert sweep[63] == pytest.approx(0.033)
    path.write_text(sweep_text(range(63)))
    with pytest.raises(post.PostError):
        post._sweep(path)
    path.write_text("0 0 abc\n")
    with pytest.raises(post.PostError):
        post._sweep(path)


def test_sweep_file_with_a_lost_code_fails(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    path.write_text(sweep_text([code for code in range(64) if code != 23]))
    with pytest.raises(post.PostError, match="code 23"):
        post._sweep(path)
    path.write_text(sweep_text([code for code in range(64) if code != 0]))
    with pytest.raises(post.PostError, match="code 0"):
        post._sweep(path)


def test_sweep_file_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    good = sweep_text().split("\n")
    for garbled in ("23 23", "23", "23 23 -0.007 1", "23 23 -0.00.7", "23.5 23.5 -0.007", "23 23 nan", "64 64 0.034"):
        lines = list(good)
        lines[24] = garbled
        path.write_text("\n".join(lines))
        with pytest.raises(post.PostError):
            post._sweep(path)


def test_sweep_file_with_a_code_twice_fails(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    path.write_text(sweep_text([*range(64), 40]))
    with pytest.raises(post.PostError, match="twice"):
        post._sweep(path)


def test_sweep_file_with_a_wrong_code_at_the_dac_fails(tmp_path):
    # code 24 read back as 8: bit 4 did not reach the DAC
    path = tmp_path / "dac_sweep.txt"
    path.write_text(sweep_text(seen={24: 8}))
    with pytest.raises(post.PostError, match="code 24"):
        post._sweep(path)


def test_sweep_file_with_empty_lines_at_the_end_is_read(tmp_path):
    path = tmp_path / "dac_sweep.txt"
    path.write_text(sweep_text(end="\n\n\n"))
    sweep = post._sweep(path)
    assert len(sweep) == 64
    assert sweep[23] == pytest.approx(-0.007)
    path.write_text(sweep_text(end="\n  \n"))
    assert post._sweep(path) == sweep


def test_trim_run_with_a_lost_code_prints_no_figure(tmp_path, capsys):
    time = numpy.linspace(0, 140e-9, 1401)
    folder = run_folder(tmp_path, {"__time__": time, "fin": time * 0 + FIN, "dwell": time * 0 + 15e-9,
                                   "first_code_at": time * 0 + 50e-9})
    (folder / "dac_sweep.txt").write_text(sweep_text([code for code in range(64) if code != 35]))
    assert post.main(["trim", "--dir", str(folder)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "code 35" in printed.err


def test_ripple_spur_of_known_modulation():
    time = numpy.linspace(0, 136e-9, 600001)
    half = FIN / 2
    carrier = numpy.cos(2 * math.pi * half * time)
    sideband = 0.02 * numpy.cos(2 * math.pi * (half + 100e6) * time)
    columns = ["time", "i_p", "i_n", "q_p", "q_n", "xdut.xdiv.sa", "xdut.xdiv.sb", "xdut.xdiv.sc"]
    # the injected LO rides on the tails and must not count as ripple
    injected = 0.1 * numpy.cos(2 * math.pi * FIN * time) + 0.03 * numpy.cos(2 * math.pi * half * time)
    tail = 0.45 + 0.009 * numpy.sign(numpy.sin(2 * math.pi * 100e6 * time)) + injected
    common = 0 * time + 0.2
    data = post.waves.Waves(columns, numpy.column_stack([time, carrier, 0 * time, carrier + sideband, 0 * time, tail, tail + 0.1, common]))
    found = post.ripple_figures(data, FIN, post._tail_nodes(data))
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.2)
    assert found["tail_ripple_a_pct"] == pytest.approx(0.018 / 0.25 * 100, rel=0.01)
    assert found["tail_ripple_b_pct"] == pytest.approx(0.018 / 0.35 * 100, rel=0.01)


def cal_columns(time, lag_after, lag_before=97.0, code=45, cal_current=2e-3, quads_after=None):
    logic = 1.2
    start_at, done_at = 72.05e-9, 215.05e-9
    clock = numpy.where(((time - 5e-9) % 10e-9) < 5e-9, logic, 0.0)
    lag = numpy.where(time < done_at, lag_before, lag_after)
    angle = 2 * math.pi * FIN / 2 * time
    i_signal = 0.4 * numpy.cos(angle)
    q_signal = 0.4 * numpy.cos(angle - numpy.radians(lag))
    calibrating = (time > start_at) & (time < done_at)
    columns = {
        "__time__": time, "i_p": i_signal, "i_n": 0 * time, "q_p": q_signal, "q_n": 0 * time,
        "vcc": 0 * time + 2.5, "vcc_cal": 0 * time + 2.5, "vdd_cal": 0 * time + logic, "vdd_logic": 0 * time + logic,
        "iref": 0 * time + 0.9, "i(vvcc)": 0 * time - 14e-3, "i(vvcc_cal)": numpy.where(calibrating, -cal_current, -0.2e-6),
        "i(vvdd_cal)": numpy.where(calibrating, -50e-6, -0.1e-6), "i(vvdd_logic)": 0 * time - 1e-6, "i(viref)": 0 * time + 100e-6,
        "clk": clock, "start": numpy.where(time > 70e-9, logic, 0.0), "done": numpy.where(time > done_at + 0.1e-9, logic, 0.0),
        "fin": 0 * time + FIN, "xdut.e1": 0 * time + 1.2, "node": 0 * time + 0.9,
    }
    for bit in range(6):
        columns[f"code{bit}"] = 0 * time + logic * ((code >> bit) & 1)
    # IF outputs of the quads: 200 MHz from the tone above the LO, 300 MHz from the one below, with the
    # LO's phase error unless the quads see another one
    error = numpy.radians(numpy.where(time < done_at, lag_before, lag_after if quads_after is None else 90.0 + quads_after) - 90.0)
    wanted, image = 2 * math.pi * 200e6 * time, 2 * math.pi * 300e6 * time
    columns.update({
        "if_ip": 2.2 + 0.01 * numpy.cos(wanted) + 0.01 * numpy.cos(image), "if_in": 0 * time + 2.2,
        "if_qp": 2.2 + 0.01 * numpy.cos(wanted + math.pi / 2 - error) + 0.01 * numpy.cos(image - math.pi / 2 + error),
        "if_qn": 0 * time + 2.2, "upper": 0 * time + FIN / 2 + 200e6, "lower": 0 * time + FIN / 2 - 300e6,
    })
    return columns


def test_cal_figures_of_known_run(tmp_path, capsys):
    time = numpy.linspace(0, 260e-9, 780001)
    folder = run_folder(tmp_path, cal_columns(time, 90.5))
    assert post.main(["cal", "--dir", str(folder)]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}
    assert printed["cycles"] == 14
    assert printed["irr_before_db"] == pytest.approx(figures.image_rejection_db(7.0, 1.0), abs=0.05)
    assert printed["irr_after_db"] == pytest.approx(figures.image_rejection_db(0.5, 1.0), abs=0.2)
    assert printed["power_mw"] == pytest.approx(14e-3 * 2.5 * 1e3 + 0.2e-6 * 2.5e3 + 0.1e-6 * 1.2e3 + 1.2e-3 + 0.09, rel=1e-3)
    assert printed["pd_current_ua"] == pytest.approx(0.3, rel=1e-3)
    assert printed["code_after"] == 45
    assert printed["vce_max_v"] == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("quads_after, lower", [(1.5, "quads"), (0.2, "lo")])
def test_cal_rejection_is_the_lower_of_lo_and_quads(tmp_path, capsys, quads_after, lower):
    time = numpy.linspace(0, 260e-9, 780001)
    folder = run_folder(tmp_path, cal_columns(time, 90.5, quads_after=quads_after))
    assert post.main(["cal", "--dir", str(folder)]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}
    assert printed["irr_after_lo_db"] == pytest.approx(figures.image_rejection_db(0.5, 1.0), abs=0.2)
    assert printed["irr_after_quads_db"] == pytest.approx(figures.image_rejection_db(quads_after, 1.0), abs=0.2)
    assert printed["irr_after_db"] == printed[f"irr_after_{lower}_db"]
    assert printed["irr_before_quads_db"] == pytest.approx(figures.image_rejection_db(7.0, 1.0), abs=0.1)


def test_cal_without_tones_prints_nan(tmp_path, capsys):
    time = numpy.linspace(0, 260e-9, 260001)
    columns = cal_columns(time, 90.5)
    columns["if_qp"] = 0 * time + 2.2
    folder = run_folder(tmp_path, columns)
    assert post.main(["cal", "--dir", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["irr_after_quads_db"] == "nan"
    assert printed["irr_after_db"] == "nan"
    assert float(printed["irr_after_lo_db"]) > 40


def test_cal_needs_the_if_outputs(tmp_path):
    time = numpy.linspace(0, 260e-9, 26001)
    columns = cal_columns(time, 90.0)
    del columns["if_qn"]
    folder = run_folder(tmp_path, columns)
    assert post.main(["cal", "--dir", str(folder)]) == 1


def test_cal_without_done_fails(tmp_path):
    time = numpy.linspace(0, 260e-9, 26001)
    columns = cal_columns(time, 90.0)
    columns["done"] = 0 * time
    folder = run_folder(tmp_path, columns)
    assert post.main(["cal", "--dir", str(folder)]) == 1


def test_lock_before_the_supplies_settle_counts_as_zero(tmp_path, monkeypatch, capsys):
    signals = lambda time: lo_signals(time, 90.0, 0.4, 0.4, settle=5e-9)
    printed = lock_printed(tmp_path, monkeypatch, capsys, signals, 40e-9)
    assert float(printed["lock_time_ns"]) == 0.0
