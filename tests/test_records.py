# ============================================================================
# test_records.py   model records judged against the limits file
# ============================================================================

import shutil

import pytest

from conftest import CASES
from henna import post
from model import records

FULL_SCALE = """\
[[spec]]
name    = "full_scale"
figure  = "ramp.fs_ua"
min     = 471.04
max     = 552.96
unit    = "uA"

"""

LIMITS = FULL_SCALE + """\
[[spec]]
name    = "dwa_gain"
figure  = "model.dwa_gain_db"
min     = {limit}
unit    = "dB"
samples = 5
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    # Two samples of the synthetic run, short spectra and few draws, and the
    # curve's tolerance run replaced by its figures.
    for sample in (1, 2):
        shutil.copytree(CASES / "model_run", tmp_path / "spec" / "model" / f"tt_sample_{sample}")
    monkeypatch.setattr(records, "LONG_LENGTH", 1 << 14)
    monkeypatch.setattr(records, "LONG_CYCLES", 3)
    monkeypatch.setattr(records, "DRAWS", 3)
    monkeypatch.setattr(records, "tolerance", lambda run, work: (1e-3, 4e-4))
    return tmp_path


def limits(tmp_path, monkeypatch, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    monkeypatch.setattr(post, "LIMITS", path)


def run_records(folder):
    output = folder / "records.rst"
    records.main(["records", str(folder), "test run", str(output)])
    return output


def test_records_met(folder, monkeypatch):
    # The short spectra keep about 14 dB of DWA gain at -40 dBFS.
    limits(folder, monkeypatch, LIMITS.format(limit=10))
    text = run_records(folder).read_text()
    assert "against the 10 dB row" in text
    assert text.count("     - met") == 6
    assert text.rstrip().endswith("None.")


def test_records_list_every_miss_and_fail(folder, monkeypatch):
    limits(folder, monkeypatch, LIMITS.format(limit=200))
    output = folder / "records.rst"
    with pytest.raises(SystemExit, match="7 records missed"):
        records.main(["records", str(folder), "test run", str(output)])
    text = output.read_text()
    assert text.count("     - missed") == 6
    assert "tt_sample_2 at -40 dBFS: DWA gain" in text
    assert "3 of 3 random element sets below 200 dB" in text


def test_records_tolerance_miss_fails(folder, monkeypatch):
    limits(folder, monkeypatch, LIMITS.format(limit=10))
    monkeypatch.setattr(records, "tolerance", lambda run, work: (1e-3, 0.003))
    with pytest.raises(SystemExit, match="1 records missed"):
        run_records(folder)
    assert "the curve moved 0.003 LSB" in (folder / "records.rst").read_text()


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "model_inl"\nfigure = "model.inl_gap_lsb"\nmax = 0.15\n',
    '[[spec]]\nname = "dwa_gain"\nfigure = "model.dwa_gain_db"\nunit = "dB"\n',
    '[[spec]]\nname = "dwa_gain"\nfigure = "model.dwa_gain_db"\nmin = 0.02\nunit = "kdB"\n',
])
def test_records_without_the_row_fail_and_write_nothing(folder, monkeypatch, text):
    limits(folder, monkeypatch, FULL_SCALE + text)
    with pytest.raises(SystemExit, match="dwa_gain"):
        run_records(folder)
    assert not (folder / "records.rst").exists()


def test_records_take_the_limit_of_the_locked_row():
    assert records.dwa_gain_limit() == post.limit_row("dwa_gain")["min"]


def test_records_without_model_runs_fail(tmp_path, monkeypatch):
    limits(tmp_path, monkeypatch, LIMITS.format(limit=20))
    with pytest.raises(FileNotFoundError):
        run_records(tmp_path)


@pytest.mark.parametrize("limit, missed, random_below", [
    # The short spectra give 61.0, 43.5 and 13.6 dB at -6, -20 and -40 dBFS
    # in both samples, and the three random sets 59.9 dB or more. A limit
    # between those values splits the rows, so a limit halved or doubled,
    # or a comparison turned round, lists other rows.
    (50, 4, None),
    (60.5, 5, "1 of 3 random element sets below 60.5 dB"),
])
def test_records_split_at_the_limit(folder, monkeypatch, limit, missed, random_below):
    limits(folder, monkeypatch, LIMITS.format(limit=limit))
    with pytest.raises(SystemExit, match=f"{missed} records missed"):
        run_records(folder)
    text = (folder / "records.rst").read_text()
    assert text.count("     - met") == 2
    assert text.count("     - missed") == 4
    for sample in ("tt_sample_1", "tt_sample_2"):
        assert f"{sample} at -6 dBFS" not in text
        assert f"{sample} at -20 dBFS: DWA gain 43.5 dB" in text
        assert f"{sample} at -40 dBFS: DWA gain 13.6 dB" in text
    assert ("random element sets below" in text) == (random_below is not None)
    if random_below:
        assert random_below in text
