"""Bench time table tests"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bench_times.py"


def make_run(folder, bench, corner, start, stop, log):
    run = folder / bench / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    (run / "deck.sp").write_text("* deck\n")
    os.utime(run / "deck.sp", (start, start))
    os.utime(run / "command.log", (stop, stop))


def test_wall_from_first_and_last_file_and_printed_cpu(tmp_path):
    make_run(tmp_path, "lane_long", "tt", 1000.0, 1000.0 + 12 * 60,
             "lane: start\ncharacterisation_cpu_min = 3.25\nbench_cpu_min = 14.5\n")
    make_run(tmp_path, "model", "ss_hot", 500.0, 500.0 + 90, "characterisation_cpu_min = 3.0\n")
    make_run(tmp_path, "ring", "tt", 0.0, 300.0, "no figures\n")
    deck = tmp_path / "deskew" / "ss_hot"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("ngspice output\n")
    (deck / "run.sp").write_text("* deck\n")
    os.utime(deck / "run.sp", (0.0, 0.0))
    os.utime(deck / "run.log", (600.0, 600.0))
    spice_log = tmp_path / "ring" / "tt" / "ring.log"
    spice_log.write_text("Total analysis time (seconds) = 120\n")
    os.utime(spice_log, (100.0, 100.0))
    times = bench_times.run_times(tmp_path)
    print(f"run_times: {times}")
    assert times[("lane_long", "tt")] == (12.0, {"characterisation_cpu_min": 3.25,
                                                 "bench_cpu_min": 14.5})
    assert times[("model", "ss_hot")] == (1.5, {"characterisation_cpu_min": 3.0})
    assert times[("ring", "tt")] == (5.0, {"ngspice_cpu_min": 2.0})
    assert times[("deskew", "ss_hot")] == (10.0, {})


def test_missing_or_empty_folder_fails(tmp_path):
    for folder in (tmp_path / "absent", tmp_path):
        result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True,
                                text=True)
        assert result.returncode != 0 and "bench_times:" in result.stderr
