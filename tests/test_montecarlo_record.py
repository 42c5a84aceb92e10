"""The Monte Carlo record on small out folders written here, as signoff sim lays them out."""

import os
import sys
from pathlib import Path

import pytest

from tools import montecarlo_record as record

CONFIG = """\
[[bench]]
name = "trim"
deck = "benches/trim.sp"
may_fail = ["tfirst", "tlast"]
"""

# Falling along the code, as on the drawn bank
STEPS = [0.756, 0.758, 0.761, 0.754, 0.399, 0.747, 0.463, 0.647, 0.607, 0.501, 0.411, 0.602, 0.387,
         0.409, 0.369]


def run_log(coarse=14, fine=1, freq=255.91, error=0.0351876, steps=STEPS, extra=""):
    lines = ["trial 256 freq_mhz 2.47799E+08",
             "Error: measure  tlast  when(WHEN) : out of interval",
             " meas tran tlast when v(clk)=9.000000e-01 rise=5 from=5.04E-07 failed!",
             f"code_coarse = {coarse}", f"code_fine = {fine}", f"freq_mhz = {freq}",
             f"error_pct = {error}"]
    lines += [f"fine_step_pct = {step}" for step in steps]
    lines += ["clock_from = 4.2379E-07", "clock_to = 4.39421E-07", extra,
              "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def post_log(duty=49.922):
    return f"duty_pct = {duty}\nclk_freq_mhz = 255.8236\n"


def out_folder(tmp_path, runs, table="| Row | Limit |\n"):
    """runs: {(corner, sample): (run.log text or None, post.log text or None)}"""
    out = tmp_path / "out"
    (out / "spec" / "trim").mkdir(parents=True)
    if table is not None:
        (out / "spec" / "table.md").write_text(table)
    for (corner, seed), (run, post) in runs.items():
        folder = out / "spec" / "trim" / f"{corner}_sample_{seed}"
        folder.mkdir()
        if run is not None:
            (folder / "run.log").write_text(run)
        if post is not None:
            (folder / "post.log").write_text(post)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return out, config


def by_sample(table):
    return {(row["corner"], row["sample"]): row for row in table}


# FIGURES

def test_every_figure_of_a_sample_is_read_as_printed(tmp_path):
    out, config = out_folder(tmp_path, {("tt", 1): (run_log(), post_log()),
                                        ("tt", 2): (run_log(13, 9, 256.6, 0.25), post_log(50.61))})
    table, differ, lines = record.record_lines(out, ["tt"], 2, config, "")
    rows = by_sample(table)
    first, second = rows[("tt", 1)], rows[("tt", 2)]
    assert first["problems"] == [] and second["problems"] == []
    assert (first["code_coarse"], first["code_fine"]) == (14, 1)
    assert first["error_pct"] == pytest.approx(0.0351876, rel=1e-9)
    assert first["duty_pct"] == pytest.approx(49.922, rel=1e-9)
    # In printed order: step 0 is FINE 0 to 1, the largest here
    assert first["fine_step_pct"] == pytest.approx(STEPS, rel=1e-9)
    assert (second["code_coarse"], second["code_fine"], second["duty_pct"]) == (13, 9, 50.61)
    assert differ == []


def test_sample_lines_keep_the_steps_in_order(tmp_path):
    out, config = out_folder(tmp_path, {("tt", 1): (run_log(), post_log()),
                                        ("tt", 2): (run_log(), post_log())})
    table, _, lines = record.record_lines(out, ["tt"], 2, config, "")
    line = next(line for line in lines if line.startswith("tt") and " 1 ok" in line)
    words = line.split()
    assert words[:8] == ["tt", "1", "ok", "14", "1", "255.910", "0.0352", "49.922"]
    assert words[8:] == [f"{step:.3f}" for step in STEPS]


@pytest.mark.parametrize("errors", [(0.05, 0.31), (0.31, 0.05)])
def test_corner_summary_spans_both_samples_in_either_order(tmp_path, errors):
    out, config = out_folder(tmp_path, {("ss", 1): (run_log(error=errors[0], coarse=1), post_log(48.2)),
                                        ("ss", 2): (run_log(error=errors[1], coarse=5), post_log(50.7))})
    table, _, lines = record.record_lines(out, ["ss"], 2, config, "")
    summary = next(line for line in lines if line.startswith("ss: "))
    assert "2 samples, 2 finished, 0 failed" in summary
    assert "error_pct 0.0500 to 0.3100" in summary
    assert "code_coarse 1 to 5" in summary
    assert "duty_pct 48.200 to 50.700" in summary
    assert "fine_step_pct 0.369 to 0.761" in summary


# FAILED SAMPLES

def test_a_sample_without_logs_is_listed_as_failed(tmp_path):
    out, config = out_folder(tmp_path, {("tt", 1): (run_log(), post_log()),
                                        ("tt", 2): (None, None)})
    table, differ, lines = record.record_lines(out, ["tt"], 3, config,
                                               "trim tt mismatch: 2 of 3 runs failed: ngspice")
    rows = by_sample(table)
    assert len(table) == 3
    assert rows[("tt", 2)]["problems"] == ["no run.log", "no post.log"]
    assert rows[("tt", 3)]["problems"] == ["no run folder"]
    assert "tt sample 2: no run.log; no post.log" in lines
    assert "tt sample 3: no run folder" in lines
    assert any(line.startswith("tt") and " 3 failed" in line for line in lines)
    assert "tt: 3 samples, 1 finished, 2 failed (samples 2, 3)" in "\n".join(lines)
    assert differ == []


@pytest.mark.parametrize("run, reason", [
    (run_log(error="abc"), "error_pct in run.log is not a finite number: 'abc'"),
    (run_log(error="nan"), "error_pct in run.log is not a finite number: 'nan'"),
    (run_log(steps=STEPS[:14]), "14 'fine_step_pct = number' lines in run.log, not 15"),
    (run_log().replace("code_coarse = 14\n", ""), "0 'code_coarse = number' lines in run.log, not 1"),
    (run_log(extra="Error: measure  settled  when(WHEN) : out of interval"),
     "ngspice: Error: measure  settled  when(WHEN) : out of interval"),
    (run_log(extra="doAnalyses: TRAN:  Timestep too small; time = 1.1e-07"),
     "ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.1e-07"),
])
def test_a_garbled_run_log_fails_its_sample(tmp_path, run, reason):
    out, config = out_folder(tmp_path, {("ff", 1): (run, post_log()), ("ff", 2): (run_log(), post_log())})
    table, _, _ = record.record_lines(out, ["ff"], 2, config, "")
    rows = by_sample(table)
    assert reason in rows[("ff", 1)]["problems"]
    assert rows[("ff", 2)]["problems"] == []


def test_a_garbled_post_log_fails_its_sample(tmp_path):
    out, config = out_folder(tmp_path, {("tt", 1): (run_log(), "clock measurement failed: no edges\n"),
                                        ("tt", 2): (run_log(), post_log("49.9.1"))})
    table, _, _ = record.record_lines(out, ["tt"], 2, config, "")
    rows = by_sample(table)
    assert rows[("tt", 1)]["problems"] == ["0 'duty_pct = number' lines in post.log, not 1"]
    assert rows[("tt", 2)]["problems"] == ["duty_pct in post.log is not a finite number: '49.9.1'"]


def test_other_failed_counts_than_signoff_are_reported(tmp_path):
    out, config = out_folder(tmp_path, {("tt", 1): (run_log(), post_log()),
                                        ("tt", 2): (run_log(), post_log())})
    output = "trim tt mismatch: 1 of 2 runs failed: ngspice: Warning; see build/x/run.log"
    _, differ, lines = record.record_lines(out, ["tt"], 2, config, output)
    assert differ == ["tt: signoff counted 1 failed runs, the logs show 0"]
    assert differ[0] in lines


# UNREADABLE INPUTS

def test_an_out_folder_without_runs_cannot_be_recorded(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    with pytest.raises(record.RecordError, match="signoff ran no bench"):
        record.record_lines(tmp_path / "missing", ["tt"], 2, config, "")


@pytest.mark.parametrize("text, reason", [
    ("[[bench]]\nname = \"macro\"\n", "has no bench trim"),
    ("[[bench]\nname = ", "cannot read"),
])
def test_a_configuration_without_the_trim_bench_cannot_be_recorded(tmp_path, text, reason):
    out, config = out_folder(tmp_path, {("tt", 1): (run_log(), post_log())})
    config.write_text(text)
    with pytest.raises(record.RecordError, match=reason):
        record.record_lines(out, ["tt"], 2, config, "")


def test_the_table_that_signoff_wrote_is_kept_or_its_absence_noted(tmp_path):
    out, config = out_folder(tmp_path, {("tt", 1): (run_log(), post_log())}, table=None)
    _, _, lines = record.record_lines(out, ["tt"], 2, config, "")
    assert f"(no {out / 'spec' / 'table.md'})" in lines


def test_the_records_are_not_counted_as_changes():
    porcelain = " M benches/trim.sp\n?? runs/montecarlo/20261221T190000Z.txt\n?? tools/montecarlo_record.py\n"
    assert record.changed_files(porcelain) == ["benches/trim.sp", "tools/montecarlo_record.py"]


# WHOLE RUN

FAKE_SIGNOFF = """\
import sys
from pathlib import Path
out = Path(sys.argv[sys.argv.index("--out") + 1])
folder = out / "spec" / "trim" / "tt_sample_1"
folder.mkdir(parents=True)
(folder / "run.log").write_text(RUN)
(folder / "post.log").write_text(POST)
(out / "spec" / "table.md").write_text("| Fine trim step | 0.4 to 0.8 | fail |\\n")
print("trim tt mismatch: 1 of 2 runs failed: ngspice: no run; see build/x/run.log")
sys.exit(1)
"""


def test_a_whole_run_records_its_failed_sample_under_the_writer_line(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(f"#!{sys.executable}\nRUN = {run_log()!r}\nPOST = {post_log()!r}\n" + FAKE_SIGNOFF)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(record, "RECORDS", tmp_path / "records")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)

    status = record.main(["--corners", "tt", "--samples", "2", "--jobs", "1",
                          "--config", str(config), "--out", str(tmp_path / "out")])
    [written] = (tmp_path / "records").glob("*.txt")
    text = written.read_text()
    assert status == 1
    assert text.splitlines()[0] == record.HEADER
    assert "written by tools/montecarlo_record.py" in text.splitlines()[0]
    assert f"runs: signoff sim {config} trim --corner tt --samples 2 -j 1 --out {tmp_path / 'out'}" in text
    assert "status: failed: 1 of 2 samples failed (signoff sim exited 1)" in text
    assert "tt sample 2: no run folder" in text
    assert "| Fine trim step | 0.4 to 0.8 | fail |" in text
    assert "cpu_s: " in text and "commit: " in text


@pytest.mark.parametrize("argv", [["--corners", "tt,fs"], ["--corners", ""], ["--samples", "1"],
                                  ["--jobs", "0"]])
def test_bad_arguments_stop_before_any_run(argv, monkeypatch, tmp_path):
    monkeypatch.setattr(record, "RECORDS", tmp_path / "records")
    with pytest.raises(SystemExit) as stopped:
        record.main(argv)
    assert stopped.value.code == 2
    assert not (tmp_path / "records").exists()


def test_a_run_that_cannot_start_is_recorded_as_failed(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    git = next(Path(folder) / "git" for folder in os.environ["PATH"].split(os.pathsep)
               if (Path(folder) / "git").is_file())
    (empty / "git").symlink_to(git)
    monkeypatch.setenv("PATH", str(empty))
    monkeypatch.setattr(record, "RECORDS", tmp_path / "records")
    assert record.main(["--corners", "tt", "--samples", "2", "--out", str(tmp_path / "out")]) == 1
    [written] = (tmp_path / "records").glob("*.txt")
    assert written.read_text().splitlines()[-1].startswith("status: failed: cannot start signoff")
