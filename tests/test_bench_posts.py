"""Post scripts of the step, test-mode and receiver testbenches"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bowdac_measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F0 = 2.4e9


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_testmode(path, senses, states, vdd=1.2, force_drop=0.1, period=50e-9, settle=0.0, early_senses=None):
    # test_clk rises at every multiple of the period, and each slot holds one state
    t = np.arange(0, 6 * period, 0.1e-9)
    slot = np.minimum((t // period).astype(int), 5)
    since_edge = t - slot * period
    columns = {"time": t}
    columns["v(test_clk)"] = np.where((slot > 0) & (since_edge < period / 2), vdd, 0.0)
    state = np.array(states)[slot]
    for bit in range(3):
        columns[f"v(seg{bit})"] = vdd * ((state >> bit) & 1)

    # sense holds early_senses until settle after each edge
    early = np.array(senses if early_senses is None else early_senses)[slot]
    sense = np.where(since_edge < settle, early, np.array(senses)[slot])
    columns["v(force)"] = sense + force_drop
    columns["v(sense)"] = sense
    columns["v(drain)"] = sense
    write_table(path, columns)


def run_testmode(tmp_path, monkeypatch, capsys, senses, states=(0, 1, 2, 3, 4, 0), **shape):
    write_testmode(tmp_path / "testmode.txt", senses, states, **shape)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    load("testmode_post").main()
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def exact_senses(fingers, per_finger_siemens):
    return [0.0] + [1e-3 / (count * per_finger_siemens) for count in fingers] + [0.0]


def test_testmode_exact_ratio(tmp_path, monkeypatch, capsys):
    print("testmode post: segments exactly at their finger ratio")
    module = load("testmode_post")
    figures = run_testmode(tmp_path, monkeypatch, capsys, exact_senses(module.FINGERS, 0.5e-3))
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["segment1_ms"] == pytest.approx(module.FINGERS[0] * 0.5, rel=1e-6)


@pytest.mark.parametrize("segment", [0, 3])
def test_testmode_one_segment_strong(tmp_path, monkeypatch, capsys, segment):
    print(f"testmode post: segment {segment + 1} 10 % too strong")
    module = load("testmode_post")
    senses = exact_senses(module.FINGERS, 0.5e-3)
    senses[segment + 1] /= 1.10
    figures = run_testmode(tmp_path, monkeypatch, capsys, senses)
    shares = np.array(module.FINGERS, dtype=float)
    shares /= shares.sum()
    expected = 100 * (1.10 / (1 + 0.10 * shares[segment]) - 1)
    assert figures["ratio_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_testmode_refuses_wrong_state(tmp_path, monkeypatch, capsys):
    print("testmode post: a sequencer that skips segment 2 must fail")
    module = load("testmode_post")
    with pytest.raises(MeasureError, match="seg reads 3"):
        run_testmode(tmp_path, monkeypatch, capsys, exact_senses(module.FINGERS, 0.5e-3), states=(0, 1, 3, 3, 4, 0))


def test_testmode_refuses_high_sense(tmp_path, monkeypatch, capsys):
    print("testmode post: a sense reading above 0.2 V must fail")
    module = load("testmode_post")
    senses = exact_senses(module.FINGERS, 0.5e-3)
    senses[2] = 0.5
    with pytest.raises(MeasureError):
        run_testmode(tmp_path, monkeypatch, capsys, senses)


def test_testmode_refuses_force_at_compliance(tmp_path, monkeypatch, capsys):
    print("testmode post: a force path that needs 0.97 V, so the source delivers under 1 mA, must fail")
    module = load("testmode_post")
    with pytest.raises(MeasureError, match="compliance"):
        run_testmode(tmp_path, monkeypatch, capsys, exact_senses(module.FINGERS, 0.5e-3), force_drop=0.97)


@pytest.mark.parametrize("settle, seen", [(35e-9, False), (45e-9, True)])
def test_testmode_strobe(tmp_path, monkeypatch, capsys, settle, seen):
    print(f"testmode post: segment 1 reads 30 % high until {settle * 1e9:.0f} ns after its edge, "
          f"which the strobe at 40 ns must {'see' if seen else 'not see'}")
    module = load("testmode_post")
    senses = exact_senses(module.FINGERS, 0.5e-3)
    early = list(senses)
    early[1] *= 1.3
    figures = run_testmode(tmp_path, monkeypatch, capsys, senses, settle=settle, early_senses=early)
    share = module.FINGERS[0] / sum(module.FINGERS)
    expected = 100 * (1 - (1 / 1.3) / (1 + (1 / 1.3 - 1) * share)) if seen else 0.0
    assert figures["ratio_error_pct"] == pytest.approx(expected, rel=1e-4, abs=1e-6)


def test_testmode_refuses_a_clock_faster_than_the_strobe(tmp_path, monkeypatch, capsys):
    print("testmode post: test_clk at 50 MHz, whose next edge comes before the strobe, must fail")
    module = load("testmode_post")
    with pytest.raises(MeasureError, match="before the strobe"):
        run_testmode(tmp_path, monkeypatch, capsys, exact_senses(module.FINGERS, 0.5e-3), period=20e-9)


def test_testmode_refuses_missing_clock_edges(tmp_path, monkeypatch, capsys):
    print("testmode post: a table that ends before the wrap to none must fail")
    module = load("testmode_post")
    path = tmp_path / "testmode.txt"
    write_testmode(path, exact_senses(module.FINGERS, 0.5e-3), (0, 1, 2, 3, 4, 0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2300]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match="rises 4 times"):
        module.main()


def test_testmode_missing_file(tmp_path, monkeypatch):
    print("testmode post: no table must fail")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        load("testmode_post").main()


def write_step(path, envelope_cycles, dips=(0.02, 0.035)):
    # cosine at f0 whose amplitude follows the given per-cycle envelope
    cycles = len(envelope_cycles)
    t = np.linspace(0, cycles / F0, cycles * 200 + 1)
    envelope = np.array(envelope_cycles)[np.minimum((t * F0).astype(int), cycles - 1)]
    out = envelope * np.cos(2 * np.pi * F0 * t)

    # vdd dips in a 2-cycle triangle starting 2 cycles after each step, and once more well after it
    vdd = np.full_like(t, 1.2)
    for start, dip in zip([12, 24, 4], list(dips) + [0.08]):
        vdd -= dip * np.interp(t * F0, [start + 2, start + 3, start + 4], [0, 1, 0], left=0, right=0)
    write_table(path, {"time": t, "v(out)": out, "v(drain)": 0.8 + 2 * out,
                       "v(xdut.xcore.xarray.xcell30_mid)": 0.5 + 0.1 * out, "v(vdd)": vdd})


def run_step(tmp_path, monkeypatch, capsys, envelope, dips=(0.02, 0.035)):
    write_step(tmp_path / "step.txt", envelope, dips)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    load("step_post").main()
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_step_settling_known(tmp_path, monkeypatch, capsys):
    print("step post: the down step settles in 2 cycles, the up step in 4")
    envelope = [1.0] * 12 + [0.6, 0.3, 0.16] + [0.13] * 9 + [0.5, 0.7, 0.8, 0.85, 0.87] + [0.91] * 8
    figures = run_step(tmp_path, monkeypatch, capsys, envelope)
    assert figures["settle_cycles"] == 4
    assert figures["drain_peak_v"] == pytest.approx(0.8 + 2 * 1.0, rel=1e-3)


def test_step_settling_order(tmp_path, monkeypatch, capsys):
    print("step post: the worse step is taken when it comes first")
    envelope = [1.0] * 12 + [0.6, 0.4, 0.3, 0.2, 0.16] + [0.13] * 7 + [0.8] + [0.91] * 12
    figures = run_step(tmp_path, monkeypatch, capsys, envelope)
    assert figures["settle_cycles"] == 4


@pytest.mark.parametrize("dips", [(0.02, 0.035), (0.035, 0.02)])
def test_step_vdd_ring(tmp_path, monkeypatch, capsys, dips):
    print(f"step post: vdd dips of {dips[0] * 1e3:.0f} and {dips[1] * 1e3:.0f} mV after the steps, 80 mV before them")
    envelope = [1.0] * 12 + [0.13] * 12 + [0.91] * 12
    figures = run_step(tmp_path, monkeypatch, capsys, envelope, dips)
    assert figures["vdd_step_mv"] == pytest.approx(35.0, rel=1e-3)


def test_step_missing_vdd(tmp_path, monkeypatch):
    print("step post: a record without the vdd pin must fail")
    write_step(tmp_path / "step.txt", [1.0] * 12 + [0.13] * 12 + [0.91] * 12)
    lines = (tmp_path / "step.txt").read_text().splitlines()
    (tmp_path / "step.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        load("step_post").main()


def test_step_short_record(tmp_path, monkeypatch, capsys):
    print("step post: a record cut short must fail")
    with pytest.raises(MeasureError):
        run_step(tmp_path, monkeypatch, capsys, [1.0] * 20)


def write_receiver(folder, a0=4.0, pole=50e6, swings=((50e-9, 125e-9),), vdd=1.2):
    # return ratio a0 / (1 + j f / pole)^2: unity gain where f = pole sqrt(a0 - 1)
    frequency = np.logspace(5, 10, 101)
    ratio = a0 / (1 + 1j * frequency / pole) ** 2
    with open(folder / "receiver_loop.txt", "w") as handle:
        handle.write(" frequency loopgain loopgain\n")
        for f, value in zip(frequency, ratio):
            handle.write(f" {f:.12e} {value.real:.12e} {value.imag:.12e}\n")
    # ck rests at half the supply and swings rail to rail only inside the given spans
    t = np.linspace(0, 125e-9, 125 * 2400 // 10 + 1)
    square = vdd * (np.sin(2 * np.pi * F0 * t + 0.3) > 0)
    ck = np.full_like(t, vdd / 2)
    for start, stop in swings:
        inside = (t >= start) & (t < stop)
        ck[inside] = square[inside]
    write_table(folder / "receiver_ck.txt", {"time": t, "v(xcore.xdrivers.ck)": ck, "v(vdd)": np.minimum(1, t / 100e-9) * vdd})


def run_receiver(tmp_path, monkeypatch, capsys, **options):
    write_receiver(tmp_path, **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    load("receiver_post").main()
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_receiver_known_loop_and_startup(tmp_path, monkeypatch, capsys):
    print("receiver post: two equal poles at a gain of 4 give 60 degrees; full swing from 50 ns")
    figures = run_receiver(tmp_path, monkeypatch, capsys)
    # 180 - 2 atan(sqrt(3)) = 60 degrees
    assert figures["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)
    # swinging from cycle 120 (50 ns), the third full cycle ends at cycle 123
    assert figures["startup_ns"] == pytest.approx(123 / F0 * 1e9, abs=1e-6)


def test_receiver_lower_margin(tmp_path, monkeypatch, capsys):
    print("receiver post: a gain of 10 gives 180 - 2 atan(3), 36.9 degrees")
    figures = run_receiver(tmp_path, monkeypatch, capsys, a0=10.0)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 2 * np.degrees(np.arctan(3.0)), abs=0.5)


@pytest.mark.parametrize("swings, cycle", [(((10e-9, 20e-9), (60e-9, 125e-9)), 144),
                                            (((20e-9, 60e-9), (70e-9, 125e-9)), 168)])
def test_receiver_startup_takes_the_last_run(tmp_path, monkeypatch, capsys, swings, cycle):
    print("receiver post: a clock that drops out counts from its last full-swing run")
    figures = run_receiver(tmp_path, monkeypatch, capsys, swings=swings)
    assert figures["startup_ns"] == pytest.approx((cycle + 3) / F0 * 1e9, abs=1e-6)


def test_receiver_no_clock_prints_no_startup(tmp_path, monkeypatch, capsys):
    print("receiver post: a clock that never swings leaves startup_ns unprinted, so its row fails")
    figures = run_receiver(tmp_path, monkeypatch, capsys, swings=())
    assert "startup_ns" not in figures
    assert "phase_margin_deg" in figures


def test_receiver_no_loop_gain_prints_no_margin(tmp_path, monkeypatch, capsys):
    print("receiver post: a loop gain below 1 leaves phase_margin_deg unprinted")
    figures = run_receiver(tmp_path, monkeypatch, capsys, a0=0.5)
    assert "phase_margin_deg" not in figures
    assert "startup_ns" in figures


def test_receiver_missing_table_fails(tmp_path, monkeypatch, capsys):
    print("receiver post: no loop table must fail")
    write_receiver(tmp_path)
    (tmp_path / "receiver_loop.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="receiver_loop"):
        load("receiver_post").main()


def test_receiver_garbled_table_fails(tmp_path, monkeypatch, capsys):
    print("receiver post: a garbled clock table must fail")
    write_receiver(tmp_path)
    (tmp_path / "receiver_ck.txt").write_text(" time v(xcore.xdrivers.ck) v(vdd)\n 0 0 0\n 1e-9 x 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="non-number"):
        load("receiver_post").main()


def write_named_receiver(folder, prefix, clock, **options):
    # the same loop and clock as write_receiver, under other table and net names
    write_receiver(folder, **options)
    (folder / "receiver_loop.txt").rename(folder / f"{prefix}_loop.txt")
    clock_table = (folder / "receiver_ck.txt").read_text().replace("v(xcore.xdrivers.ck)", f"v({clock})", 1)
    (folder / "receiver_ck.txt").unlink()
    (folder / f"{prefix}_ck.txt").write_text(clock_table)


def run_named_receiver(tmp_path, monkeypatch, capsys, argv, **options):
    write_named_receiver(tmp_path, "clkrx", "clk", **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    load("receiver_post").main(argv)
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_receiver_named_tables(tmp_path, monkeypatch, capsys):
    print("receiver post: clkrx tables with clk give 36.9 degrees and full swing from 50 ns")
    figures = run_named_receiver(tmp_path, monkeypatch, capsys, ["--tables", "clkrx", "--clock", "clk"], a0=10.0)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 2 * np.degrees(np.arctan(3.0)), abs=0.5)
    assert figures["startup_ns"] == pytest.approx(123 / F0 * 1e9, abs=1e-6)


def test_receiver_named_clock_late_run(tmp_path, monkeypatch, capsys):
    print("receiver post: the named clock dropping out counts from its last full-swing run")
    swings = ((20e-9, 60e-9), (70e-9, 125e-9))
    figures = run_named_receiver(tmp_path, monkeypatch, capsys, ["--tables", "clkrx", "--clock", "clk"],
                                 swings=swings)
    assert figures["startup_ns"] == pytest.approx(171 / F0 * 1e9, abs=1e-6)


def test_receiver_named_clock_missing_fails(tmp_path, monkeypatch, capsys):
    print("receiver post: a clock net that is not in the table must fail")
    write_named_receiver(tmp_path, "clkrx", "clk")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match=r"v\(xcore.xdrivers.ck\)"):
        load("receiver_post").main(["--tables", "clkrx"])


def test_receiver_named_tables_missing_fails(tmp_path, monkeypatch, capsys):
    print("receiver post: the default table names in a clkrx run folder must fail")
    write_named_receiver(tmp_path, "clkrx", "clk")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="receiver_loop"):
        load("receiver_post").main(["--clock", "clk"])


def test_receiver_named_garbled_loop_fails(tmp_path, monkeypatch, capsys):
    print("receiver post: a garbled clkrx loop table must fail")
    write_named_receiver(tmp_path, "clkrx", "clk")
    (tmp_path / "clkrx_loop.txt").write_text(" frequency loopgain loopgain\n 1e5 4 0\n 1e6 nope 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="non-number"):
        load("receiver_post").main(["--tables", "clkrx", "--clock", "clk"])


def test_receiver_unknown_option_fails(tmp_path, monkeypatch):
    print("receiver post: an unknown option must stop the script")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        load("receiver_post").main(["--net", "clk"])
