import math

import numpy as np
import pytest

from gelid import edges

VDD = 1.8


def grid(fine_from, fine_to, fine_step):
    coarse = np.arange(0.0, 200e-6, 50e-9)
    fine = np.arange(fine_from, fine_to, fine_step)
    return np.union1d(coarse, fine)


def level(time, spans):
    high = np.zeros_like(time, dtype=bool)
    for start, end in spans:
        high |= (time >= start) & (time < end)
    return np.where(high, VDD, 0.0)


def waveforms(time, out_spans, pol_spans, sign=-1):
    return {"time": time, "v(mains)": sign * np.sin(2 * np.pi * 50 * (time - 100e-6)) * 311.0,
            "v(out)": level(time, out_spans), "v(pol)": level(time, pol_spans), "v(vdd)": np.full_like(time, VDD)}


def write(path, time, out_spans, pol_spans, sign=-1):
    columns = waveforms(time, out_spans, pol_spans, sign)
    names = ("time", "v(mains)", "v(out)", "v(pol)", "v(vdd)")
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    return str(path)


def printed(output):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in output.strip().splitlines()))


def test_edges_inside_the_fine_steps_give_their_step(tmp_path, capsys):
    path = write(tmp_path / "falling.txt", grid(99e-6, 102e-6, 2e-9), [(99.7e-6, 101.6e-6)], [(5e-6, 101.6e-6)])
    assert edges.main([path]) == 0
    assert printed(capsys.readouterr().out)["edge_step_ns"] == pytest.approx(2.0)


def test_an_output_edge_across_a_long_step_gives_that_step(tmp_path, capsys):
    path = write(tmp_path / "falling.txt", grid(99e-6, 101e-6, 2e-9), [(99.7e-6, 101.6e-6)], [(5e-6, 100.6e-6)])
    assert edges.main([path]) == 0
    assert printed(capsys.readouterr().out)["edge_step_ns"] == pytest.approx(50.0)


def test_a_pol_edge_across_a_long_step_after_the_crossing_counts():
    values = waveforms(grid(99e-6, 101e-6, 2e-9), [(99.7e-6, 100.6e-6)], [(5e-6, 101.6e-6)])
    assert edges.widest_edge_step(values) == pytest.approx(50e-9)


def test_pols_start_is_not_judged():
    values = waveforms(grid(99e-6, 102e-6, 2e-9), [(99.7e-6, 101.6e-6)], [(5e-6, 101.6e-6)])
    assert edges.widest_edge_step(values) == pytest.approx(2e-9)


def test_a_run_without_edges_prints_no_step(tmp_path, capsys):
    path = write(tmp_path / "falling.txt", grid(99e-6, 102e-6, 2e-9), [], [])
    assert edges.main([path]) == 0
    figures = printed(capsys.readouterr().out)
    assert "edge_step_ns" not in figures
    assert math.isnan(figures["edge_error_max_us"])


def test_the_widest_step_of_every_file_is_printed(tmp_path, capsys):
    good = write(tmp_path / "falling.txt", grid(99e-6, 102e-6, 2e-9), [(99.7e-6, 101.6e-6)], [(5e-6, 101.6e-6)])
    bad = write(tmp_path / "rising.txt", grid(99e-6, 99.1e-6, 2e-9), [(101.7e-6, 103.6e-6)], [(101.7e-6, 190e-6)], sign=1)
    assert edges.main([good, bad]) == 0
    assert printed(capsys.readouterr().out)["edge_step_ns"] == pytest.approx(50.0)


def test_the_later_ground_edge_of_the_runs_is_printed(tmp_path, capsys):
    time = grid(99e-6, 104e-6, 2e-9)
    falling = write(tmp_path / "falling.txt", time, [(99.7e-6, 101.6e-6)], [(5e-6, 101.6e-6)])
    rising = write(tmp_path / "rising.txt", time, [(101.7e-6, 103.6e-6)], [(101.7e-6, 190e-6)], sign=1)
    assert edges.main([falling, rising]) == 0
    assert printed(capsys.readouterr().out)["edge_error_max_us"] == pytest.approx(1.7, abs=2e-3)
    assert edges.main([falling]) == 0
    assert printed(capsys.readouterr().out)["edge_error_max_us"] == pytest.approx(1.6, abs=2e-3)


def test_a_missing_file_fails(tmp_path):
    assert edges.main([str(tmp_path / "falling.txt")]) == 1
