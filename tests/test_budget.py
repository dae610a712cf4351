"""Per-cell CPU records: the limit, and missing or garbled records."""

import json

import pytest

from wardix import budget


def write_records(folder, characterisation=(60.0, 40.0), strikes=(30.0, 50.0)):
    (folder / "seu" / "cell").mkdir(parents=True)
    (folder / "cpu.json").write_text(json.dumps(
        [{"cell": "cell", "cpu_s": value} for value in characterisation] + [{"cell": "other", "cpu_s": 999}]))
    for corner, value in zip(("tt", "ss"), strikes):
        (folder / "seu" / "cell" / f"{corner}.json").write_text(json.dumps({"cpu_s": value}))


def test_parts_add_up_per_cell(tmp_path):
    write_records(tmp_path)
    parts = budget.spent("cell", tmp_path / "cpu.json", {"strikes": tmp_path / "seu" / "cell"}, ["tt", "ss"])
    assert parts == {"characterisation": 100.0, "strikes tt": 30.0, "strikes ss": 50.0}


def test_just_past_the_limit_is_over():
    assert "within" in budget.line("cell", {"characterisation": 360.0})
    assert "OVER" in budget.line("cell", {"characterisation": 200.0, "strikes tt": 160.1})


def test_missing_corner_record_fails(tmp_path):
    write_records(tmp_path)
    (tmp_path / "seu" / "cell" / "ss.json").unlink()
    with pytest.raises(budget.BudgetError):
        budget.spent("cell", tmp_path / "cpu.json", {"strikes": tmp_path / "seu" / "cell"}, ["tt", "ss"])


@pytest.mark.parametrize("text", ["{not json", '{"runs": 3}', '{"cpu_s": "many"}', '{"cpu_s": -1}'])
def test_garbled_record_fails(tmp_path, text):
    write_records(tmp_path)
    (tmp_path / "seu" / "cell" / "tt.json").write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.spent("cell", tmp_path / "cpu.json", {"strikes": tmp_path / "seu" / "cell"}, ["tt", "ss"])


def test_cell_without_characterisation_fails(tmp_path):
    write_records(tmp_path)
    with pytest.raises(budget.BudgetError):
        budget.spent("missing", tmp_path / "cpu.json", [tmp_path / "seu" / "cell"], ["tt", "ss"])


def write_samples(folder, values):
    folder.mkdir(parents=True)
    for corner, seconds in values.items():
        for seed, value in enumerate(seconds, start=1):
            (folder / f"{corner}-{seed}.json").write_text(json.dumps({"cpu_s": value}))


def test_sampled_bench_adds_its_samples(tmp_path):
    write_records(tmp_path)
    write_samples(tmp_path / "transparent" / "cell", {"tt": (1.5, 2.0, 1.0), "ss": (3.0,)})
    (tmp_path / "transparent" / "cell" / "tt.json").write_text(json.dumps({"cpu_s": 500}))
    parts = budget.spent("cell", tmp_path / "cpu.json", {"write": tmp_path / "transparent" / "cell"}, ["tt", "ss"],
                         sampled={"write"})
    assert parts == {"characterisation": 100.0, "write tt": 4.5, "write ss": 3.0}


def test_sampled_bench_without_samples_of_a_corner_fails(tmp_path):
    write_records(tmp_path)
    write_samples(tmp_path / "transparent" / "cell", {"tt": (1.5,)})
    with pytest.raises(budget.BudgetError, match="ss sample"):
        budget.spent("cell", tmp_path / "cpu.json", {"write": tmp_path / "transparent" / "cell"}, ["tt", "ss"],
                     sampled={"write"})
