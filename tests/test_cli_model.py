import pytest

from catpix import cli
from catpix.model import budget, pelgrom
from catpix.model.budget import Window
from catpix.spice import runner

from conftest import CASES, ROOT

MODEL = CASES / "model"
REFERENCE = "tests/cases/model/reference.toml"
FIGURES = ("noise_illumination.png", "noise_cpd.png", "avt_width.png")
PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def first_table(text: str, name: str) -> list[str]:
    return next(row.split() for row in text.splitlines() if row.split()[:1] == [name])


def fake_measure(*arguments, **options):
    return [Window(runner.corner("tt"), 190e-15, 200e-15, 0.498, 0.2, 0.1e-12)]


# model --point

def test_reference_point(capsys):
    assert cli.main(["model", "--point", REFERENCE]) == 0
    out = capsys.readouterr().out
    assert REFERENCE in out
    assert first_table(out, "point")[-2:] == ["0.3728", "1.2700"]
    assert "no cap" in out


@pytest.mark.parametrize("case, key", [
    ("c_pd_ff_text", "c_pd_ff"),
    ("c_pd_ff_missing", "c_pd_ff"),
    ("temperature_k_nan", "temperature_k"),
    ("vrst_bool", "vrst"),
    ("vos_mv_text", "vos_mv"),
    ("t_int_max_ms_inf", "t_int_max_ms"),
    ("unknown_key", "junction_depth_um"),
])
def test_garbled_point_is_named(capsys, case, key):
    assert cli.main(["model", "--point", str(MODEL / f"{case}.toml")]) == 2
    captured = capsys.readouterr()
    assert f"point.{key}" in captured.err or f"key(s): {key}" in captured.err
    assert captured.out == ""


def test_missing_point_is_named(capsys, tmp_path):
    missing = tmp_path / "point.toml"
    assert cli.main(["model", "--point", str(missing)]) == 2
    assert str(missing) in capsys.readouterr().err


@pytest.mark.parametrize("option, value", [
    ("--t-int-max-ms", "-1"),
    ("--t-int-max-ms", "nan"),
    ("--t-int-max-ms", "abc"),
    ("--photocurrents-pa", "0"),
])
def test_bad_model_option_is_refused(capsys, option, value):
    with pytest.raises(SystemExit) as stop:
        cli.main(["model", "--point", REFERENCE, option, value])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert option in err
    assert f"got {value}" in err or f"got {value!r}" in err


def test_zero_cap_on_the_reference_point(capsys):
    assert cli.main(["model", "--point", REFERENCE, "--t-int-max-ms", "0"]) == 0
    assert "no cap" in capsys.readouterr().out


@pytest.mark.parametrize("zero", ["0", "0.00", "0e0"])
def test_zero_cap_overrides_the_point_file(capsys, zero):
    assert cli.main(["model", "--point", str(MODEL / "capped.toml"), "--t-int-max-ms", zero]) == 0
    assert "no cap" in capsys.readouterr().out


@pytest.mark.parametrize("options, cap", [
    ([], "t_int,max 33.33 ms"),
    (["--t-int-max-ms", "20"], "t_int,max 20 ms"),
])
def test_cap_of_the_block_budget(capsys, monkeypatch, options, cap):
    monkeypatch.setattr(budget, "measure", fake_measure)
    assert cli.main(["model"] + options) == 0
    assert cap in capsys.readouterr().out


def test_zero_cap_of_the_block_budget(capsys, monkeypatch):
    monkeypatch.setattr(budget, "measure", fake_measure)
    assert cli.main(["model", "--t-int-max-ms", "0"]) == 0
    assert "no cap" in capsys.readouterr().out


# plot

def test_plot_writes_small_pngs(capsys, tmp_path):
    assert cli.main(["plot", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(FIGURES)
    for name in FIGURES:
        data = (tmp_path / name).read_bytes()
        assert data.startswith(PNG), name
        assert data[-8:-4] == b"IEND", name
        assert len(data) < 60_000, (name, len(data))


def test_plot_to_missing_folder_is_named(capsys, tmp_path):
    out = tmp_path / "figures"
    assert cli.main(["plot", "--out", str(out)]) == 2
    assert str(out) in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# fit

def test_fit_with_unknown_kit(capsys, tmp_path):
    table = tmp_path / "table.toml"
    assert cli.main(["fit", "--short", "--kit", "nokit", "--out", str(table)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_fit_refuses_no_workers(capsys, tmp_path):
    table = tmp_path / "table.toml"
    with pytest.raises(SystemExit) as stop:
        cli.main(["fit", "--short", "--kit", "nokit", "--out", str(table), "--workers", "0"])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert "--workers" in err and "got 0" in err
    assert list(tmp_path.iterdir()) == []


def test_fit_that_fails_its_checks_writes_no_table(capsys, monkeypatch, tmp_path):
    size = pelgrom.Size("pfet", 3.0, 3.0)
    kit = 8.282
    # a reach of 0.9 is 10 % from 1, past the fit's 5 %
    failing = pelgrom.SizeFit(size, 40, kit / 3, kit, kit, 0.9, 0.9 * kit, 0.1, 0.0, 0.0)
    monkeypatch.setattr(pelgrom, "fit", lambda *arguments, **options: [failing])
    table = tmp_path / "table.toml"
    assert cli.main(["fit", "--out", str(table)]) == 1
    assert "reaches the gate" in capsys.readouterr().err
    assert not table.exists()
