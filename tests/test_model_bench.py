# ============================================================================
# test_model_bench.py   readers and sample choice of the model bench
# ============================================================================

import shutil
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from henna import post
from model import bench, noise, transfer

sys.path.insert(0, str(CASES))
import model_cases as case  # noqa: E402

RUN = CASES / "model_run"
BAND = 20e3 - 20


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def replace_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    lines = [line.split() for line in path.read_text().splitlines()]
    index = lines[0].index(name)
    path.write_text("\n".join(" ".join(w for i, w in enumerate(line) if i != index)
                              for line in lines) + "\n")


def test_cases_match_their_generator(tmp_path):
    case.write(tmp_path)
    for name in ("static.dat", "noise.dat", "curve.dat", "header.spice", "generated.txt"):
        assert (tmp_path / name).read_text() == (RUN / name).read_text(), name


# ----------------------------------------------------------------------------
# Static deck
# ----------------------------------------------------------------------------
def test_static_elements_and_load(run):
    elements, point, load, _ = bench.read_static(run, case.VDD)
    assert np.allclose(elements.current, case.unit_currents(), rtol=1e-12)
    # 1 nS (1 + k/64) from the three-point sweep, 2 nS at element 64
    assert np.allclose(elements.conductance, 1e-9 * (1 + np.arange(1, 65) / 64), rtol=1e-6)
    assert elements.conductance[-1] == pytest.approx(2e-9, rel=1e-6)
    assert elements.conductance[0] == pytest.approx(1.015625e-9, rel=1e-6)
    assert load == pytest.approx(612.5, rel=1e-12)
    assert point["idiff"] == pytest.approx(8e-6 * 64.1, rel=1e-12)
    assert elements.errors[19] == pytest.approx(1.1 * 64 / 64.1 - 1, rel=1e-9)


def test_static_conductance_follows_the_sign_of_the_sweep(run):
    # The levels written in reverse order give the same conductances.
    lines = (run / "static.dat").read_text().splitlines()
    (run / "static.dat").write_text("\n".join([lines[0], lines[3], lines[2], lines[1]]) + "\n")
    elements = bench.read_static(run, case.VDD)[0]
    assert np.allclose(elements.conductance, case.conductances(), rtol=1e-6)


def test_static_missing_file_fails(run):
    (run / "static.dat").unlink()
    with pytest.raises(FileNotFoundError):
        bench.read_static(run, case.VDD)


@pytest.mark.parametrize("change", [
    lambda line: line.replace("0.6", "0.6x", 1),
    lambda line: line.rsplit(" ", 1)[0],
    lambda line: line.replace("0.6", "nan", 1),
])
def test_static_garbled_file_fails(run, change):
    replace_line(run / "static.dat", 2, change)
    with pytest.raises(ValueError):
        bench.read_static(run, case.VDD)


@pytest.mark.parametrize("column", ["unit17", "voutp", "gate64", "iload"])
def test_static_missing_column_fails(run, column):
    drop_column(run / "static.dat", column)
    with pytest.raises(ValueError, match=column):
        bench.read_static(run, case.VDD)


def test_static_needs_three_levels(run):
    lines = (run / "static.dat").read_text().splitlines()
    (run / "static.dat").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(ValueError, match="not 3"):
        bench.read_static(run, case.VDD)


def test_static_unresolved_cell_voids_the_run(run):
    text = (run / "static.dat").read_text().splitlines()
    names = text[0].split()
    index = names.index("gate33")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[index] = "-0.6"
    (run / "static.dat").write_text("\n".join([text[0]] + [" ".join(r) for r in rows]) + "\n")
    with pytest.raises(ValueError, match="33"):
        bench.read_static(run, case.VDD)


@pytest.mark.parametrize("scale, fails", [(470.0 / 512.8, True), (472.0 / 512.8, False),
                                          (552.0 / 512.8, False), (554.0 / 512.8, True)])
def test_static_full_scale_from_the_limits_file(run, scale, fails):
    path = run / "static.dat"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[0] = repr(float(row[0]) * scale)
    path.write_text("\n".join([lines[0]] + [" ".join(r) for r in rows]) + "\n")
    if fails:
        with pytest.raises(ValueError, match="outside full scale"):
            bench.read_static(run, case.VDD)
    else:
        bench.read_static(run, case.VDD)


def test_static_reads_the_supply_of_its_run(run):
    # At 0.9 V half the cell swing is 0.275 V, so 0.6 V gates still resolve;
    # at 1.6 V it is 0.625 V and they do not.
    bench.read_static(run, 0.9)
    with pytest.raises(ValueError, match="not resolved"):
        bench.read_static(run, 1.6)


# ----------------------------------------------------------------------------
# Noise split from the static deck
# ----------------------------------------------------------------------------
def test_noise_split_of_the_case(run):
    split = bench.read_static(run, case.VDD)[3]
    white = 2e-3                       # trapezoid over log frequency
    assert split["sinks"] == pytest.approx(3.0e-9, rel=1e-9)
    assert split["reference"] == pytest.approx(2.0e-9, rel=1e-9)
    assert split["cascodes"] == pytest.approx(0.5e-9, rel=white)
    assert split["bias"] == pytest.approx(np.sqrt(4 + 1 + 0.25) * 1e-9, rel=white)
    assert split["loadp_flicker"] == pytest.approx(1.06e-9, rel=1e-9)
    assert split["loadp_thermal"] == pytest.approx(0.74e-9, rel=white)
    assert split["loadn_thermal"] == pytest.approx(0.74e-9, rel=white)
    assert split["loadn_flicker"] == pytest.approx(0, abs=1e-15)
    assert split["loads"] == pytest.approx(np.sqrt(0.74 ** 2 * 2 + 1.06 ** 2) * 1e-9, rel=white)
    assert split["rest"] == pytest.approx(1.5e-9, rel=5e-3)


def test_noise_split_groups_add_up_to_the_total(run):
    split = bench.read_static(run, case.VDD)[3]
    groups = ("sinks", "cascodes", "bias", "loads", "rest")
    assert np.sqrt(sum(split[g] ** 2 for g in groups)) == pytest.approx(split["total"], rel=1e-9)
    loads = split["loadp_thermal"] ** 2 + split["loadp_flicker"] ** 2
    loads += split["loadn_thermal"] ** 2 + split["loadn_flicker"] ** 2
    assert np.sqrt(loads) == pytest.approx(split["loads"], rel=1e-9)


def test_noise_missing_file_fails(run):
    (run / "noise.dat").unlink()
    with pytest.raises(FileNotFoundError):
        bench.read_static(run, case.VDD)


@pytest.mark.parametrize("column", ["loadp_flicker", "onoise_spectrum", "filter"])
def test_noise_missing_column_fails(run, column):
    drop_column(run / "noise.dat", column)
    with pytest.raises(ValueError, match=column):
        bench.read_static(run, case.VDD)


def test_noise_garbled_file_fails(run):
    replace_line(run / "noise.dat", 30, lambda line: line.replace("e", "f", 1))
    with pytest.raises(ValueError):
        bench.read_static(run, case.VDD)


def test_noise_flicker_above_its_load_fails(run):
    path = run / "noise.dat"
    lines = path.read_text().splitlines()
    index = lines[0].split().index("loadp_flicker")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = repr(3 * float(row[index]))
    path.write_text("\n".join([lines[0]] + [" ".join(r) for r in rows]) + "\n")
    with pytest.raises(ValueError, match="more flicker"):
        bench.read_static(run, case.VDD)


# ----------------------------------------------------------------------------
# Curve deck
# ----------------------------------------------------------------------------
def test_curve_plateaus_and_inl(run):
    levels = bench.read_curve(run, case.VDD)
    assert levels.shape == (65,)
    assert np.allclose(levels, case.transistor_levels(), rtol=1e-12)
    inl = transfer.inl(levels)
    # The bump at code 40 is the only difference from the model's own curve.
    elements, point, load, _ = bench.read_static(run, case.VDD)
    difference = inl - transfer.inl(bench.model_curve(elements, point, load))
    assert difference[40] == pytest.approx(0.05, abs=1e-6)
    assert np.max(np.abs(np.delete(difference, 40))) < 1e-6


def test_gaps_real_and_shuffled(run):
    # The model misses only the bump, 0.05 LSB at code 40. Shuffled, the one
    # element 10 % high lands elsewhere, and the INL steps by 0.1 / (1 + 0.1/64)
    # between the two places. Past code 40 (24 places of 64) the bump adds to
    # that, so the median of the shuffles is the step alone.
    elements, point, load, _ = bench.read_static(run, case.VDD)
    result = bench.gaps(elements, point, load, bench.read_curve(run, case.VDD))
    assert result["gap"] == pytest.approx(0.05, abs=1e-6)
    assert result["gap_code"] == 40
    assert result["shuffled"] == pytest.approx(0.1 / (1 + 0.1 / 64), abs=1e-5)


def test_curve_missing_file_fails(run):
    (run / "curve.dat").unlink()
    with pytest.raises(FileNotFoundError):
        bench.read_curve(run, case.VDD)


def test_curve_garbled_file_fails(run):
    replace_line(run / "curve.dat", 70, lambda line: line.replace("0.6", "O.6", 1))
    with pytest.raises(ValueError):
        bench.read_curve(run, case.VDD)


@pytest.mark.parametrize("rows, match", [(slice(0, 150), "not every plateau"),
                                         (slice(4, None), "not every plateau")])
def test_curve_cut_short_fails(run, rows, match):
    lines = (run / "curve.dat").read_text().splitlines()
    (run / "curve.dat").write_text("\n".join([lines[0]] + lines[1:][rows]) + "\n")
    with pytest.raises(ValueError, match=match):
        bench.read_curve(run, case.VDD)


@pytest.mark.parametrize("element, row, code", [(5, 3 * 60 + 1, 4), (64, 1, 64)])
def test_curve_wrong_switch_pair_fails(run, element, row, code):
    # Row 3 s + 1 is the first point of step s, code 64 - s.
    path = run / "curve.dat"
    lines = path.read_text().splitlines()
    index = lines[0].split().index(f"gate{element}")
    for number in (row, row + 1, row + 2):
        words = lines[number].split()
        words[index] = repr(-float(words[index]))
        lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=f"code {code}: switch pairs \\[{element}\\]"):
        bench.read_curve(run, case.VDD)


def test_curve_missing_gate_column_fails(run):
    drop_column(run / "curve.dat", "gate12")
    with pytest.raises(ValueError, match="gate12"):
        bench.read_curve(run, case.VDD)


# ----------------------------------------------------------------------------
# Supply of a finished run
# ----------------------------------------------------------------------------
def test_vdd_of_header_then_deck(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param vdd=1.08\n")
    assert bench.vdd_of(tmp_path) == pytest.approx(1.08)
    (tmp_path / "header.spice").write_text("* slow\n.param vdd=1.32\n")
    assert bench.vdd_of(tmp_path) == pytest.approx(1.32)


def test_vdd_of_without_a_supply_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(ValueError, match="no supply"):
        bench.vdd_of(tmp_path)


def test_static_of_a_finished_run(run):
    elements = bench.static_of(run)[0]
    assert elements.mean == pytest.approx(8e-6 * 64.1 / 64)


# ----------------------------------------------------------------------------
# Samples that run the curve
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("seed, sample", [("1", 1), ("5", 5), ("70003", 3), (" 2 ", 2),
                                          ("", None)])
def test_sample_number(seed, sample):
    assert bench.sample_number({"SIGNOFF_SEED": seed}) == sample


@pytest.mark.parametrize("seed", ["x", "-1", "2.5", "0", "70000", "1e3"])
def test_sample_number_garbled_fails(seed):
    with pytest.raises(ValueError, match="not the seed"):
        bench.sample_number({"SIGNOFF_SEED": seed})


def test_sample_number_missing_fails():
    with pytest.raises(ValueError, match="not set"):
        bench.sample_number({"SIGNOFF_DIR": "/tmp"})


def test_curve_runs_in_the_samples_of_the_rows():
    # model_inl and model_discrimination read samples 1 to 3, dwa_gain 1 to 5.
    rows = post.spec_rows()
    assert [bench.curve_wanted(rows, sample) for sample in (1, 2, 3, 4, 5)] == \
        [True, True, True, False, False]
    assert not bench.curve_wanted(rows, None)


def test_curve_samples_follow_the_rows():
    rows = [{"name": "dwa_gain", "figure": "model.dwa_gain_db", "samples": 5},
            {"name": "gap", "figure": "model.inl_gap_lsb", "samples": 4},
            {"name": "ratio", "figure": "model.gap_ratio", "samples": 2}]
    assert [bench.curve_wanted(rows, sample) for sample in (1, 4, 5)] == [True, True, False]
    assert [bench.curve_wanted(rows[::-1], sample) for sample in (1, 4, 5)] == [True, True, False]
    assert not bench.curve_wanted(rows[:1], 1)
    assert bench.curve_wanted([{"figure": "model.curve_inl_lsb"}], None)
    assert not bench.curve_wanted([{"figure": "ramp.inl_lsb", "samples": 9}], 1)


@pytest.mark.parametrize("samples", ["3", 0, 2.5])
def test_curve_choice_refuses_a_garbled_row(samples):
    with pytest.raises(ValueError, match="samples"):
        bench.curve_wanted([{"name": "gap", "figure": "model.inl_gap_lsb",
                             "samples": samples}], 1)


def test_curve_choice_reads_the_project_row(tmp_path, monkeypatch):
    # The project's own row is in the configuration, the locked rows in the
    # file that it includes.
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "model_inl"\nfigure = "model.inl_gap_lsb"\n'
                      'max = 0.15\nsamples = 2\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n\n[[spec]]\nname = "model_discrimination"\n'
                      'figure = "model.gap_ratio"\nmax = 0.2\nsamples = 4\n')
    rows = post.spec_rows(config)
    assert {row["name"] for row in rows} == {"model_inl", "model_discrimination"}
    assert bench.curve_wanted(rows, 4) and not bench.curve_wanted(rows, 5)


# ----------------------------------------------------------------------------
# Noise members of the static deck
# ----------------------------------------------------------------------------
def test_noise_members_hold_each_load_flicker():
    netlist = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text()
                        for cell in ("henna_sinks", "henna_bias", "henna_load"))
    members = bench.noise_members(netlist)
    assert members["loadp_flicker"] == ['"onoise_n.xdut.xload.xloadp1.nr1_body 1/f noise"',
                                        '"onoise_n.xdut.xload.xloadp2.nr1_body 1/f noise"']
    assert members["loadn_flicker"] == ['"onoise_n.xdut.xload.xloadn1.nr1_body 1/f noise"',
                                        '"onoise_n.xdut.xload.xloadn2.nr1_body 1/f noise"']
    assert "onoise_n.xdut.xload.xloadp2.nr1" in members["loadp"]
    assert "onoise_r.xdut.xload.xcapn.r1" in members["loadn"]
    assert members["reference"][0] == "onoise_n.xdut.xbias.xref1.nsg13_lv_nmos"
    lines = noise.control_lines(members)
    assert 'let loadp_flicker = loadp_flicker + "onoise_n.xdut.xload.xloadp1.nr1_body 1/f noise"^2' \
        in lines
