"""Tests of the README results generator"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results_table  # noqa: E402


def run(spec, bench, corner, start, end, deck=True, cells="* cells\n"):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    first, last = ("run.sp", "run.log") if deck else ("command.log.cmd", "command.log")
    for name, stamp in ((first, start), (last, end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (stamp, stamp))
    (folder / "cells.spice").write_text(cells)


def test_minutes_count_decks_and_commands(tmp_path):
    run(tmp_path, "rf", "tt", 0, 120)
    run(tmp_path, "rf", "slow_hot", 0, 60)
    run(tmp_path, "model", "tt", 0, 90, deck=False)
    minutes = results_table.bench_minutes(tmp_path)
    assert minutes["rf"] == (pytest.approx(3.0), pytest.approx(2.0))
    assert minutes["model"] == (pytest.approx(1.5), pytest.approx(1.5))


def test_a_run_with_no_log_fails(tmp_path):
    run(tmp_path, "rf", "tt", 0, 60)
    (tmp_path / "rf" / "tt" / "run.log").unlink()
    with pytest.raises(SystemExit):
        results_table.bench_minutes(tmp_path)


def test_provenance_names_logic_and_model(tmp_path):
    extracted = f"* {results_table.EXTRACTED_MARK}\n"
    run(tmp_path, "rf", "tt", 0, 60, cells=extracted)
    run(tmp_path, "amp", "tt", 0, 60)
    run(tmp_path, "model", "tt", 0, 60, deck=False, cells=extracted)
    run(tmp_path, "sar_bench", "tt", 0, 1, deck=False)
    kinds = results_table.bench_netlists(tmp_path)
    assert "sar_bench" not in kinds
    text = results_table.provenance(kinds, tmp_path)
    assert "the bench rf simulated the extracted doubler core" in text
    assert "the bench amp simulated schematics only" in text
    assert "The bench sar_bench ran the SAR logic" in text
    assert "fitted to block simulations of the extracted doubler core" in text


def test_provenance_without_the_model_says_so(tmp_path):
    run(tmp_path, "rf", "tt", 0, 60)
    text = results_table.provenance(results_table.bench_netlists(tmp_path), tmp_path)
    assert text.endswith("No figure comes from the model.")


def test_commit_comes_from_the_run_folder_stamp(tmp_path):
    (tmp_path / "commit").write_text("adbfbc0\n")
    assert results_table.commit(tmp_path) == "adbfbc0"


def test_a_missing_or_garbled_stamp_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.commit(tmp_path)
    (tmp_path / "commit").write_text("not a commit\n")
    with pytest.raises(SystemExit):
        results_table.commit(tmp_path)
