import os
from pathlib import Path

import pytest

from stitchcells_lef import TECH_LEF, LefCheckError, built_lefs, check_lef, tech_lef

REPO = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("STITCHCELLS_BUILD", REPO / "build"))
SEMICOLON_CASE = REPO / "tests" / "cases" / "macro_semicolon.lef"
CASE_MACRO_LINE = "MACRO nfet_w420_l150_f2 ; \n"


def mended_case(folder):
    """The case with the semicolon dropped, as src/emit/lef.rs writes it."""
    text = SEMICOLON_CASE.read_text()
    assert text.count(CASE_MACRO_LINE) == 1
    path = Path(folder) / "mended.lef"
    path.write_text(text.replace(CASE_MACRO_LINE, "MACRO nfet_w420_l150_f2\n"))
    return path


def test_every_built_lef_reads_cleanly(tmp_path):
    failures = []
    for index, lef in enumerate(built_lefs(BUILD / "lef")):
        try:
            check_lef(lef, tmp_path / f"{index}-{lef.stem}")
        except LefCheckError as error:
            failures.append(str(error))
    assert not failures, "\n\n".join(failures)


def test_macro_semicolon_case_fails(tmp_path):
    with pytest.raises(LefCheckError, match="LEFPARS-1") as caught:
        check_lef(SEMICOLON_CASE, tmp_path)
    assert SEMICOLON_CASE.name in str(caught.value)


def test_case_without_semicolon_passes(tmp_path):
    # The case fails for its semicolon alone
    check_lef(mended_case(tmp_path), tmp_path / "run")


def test_warning_alone_fails(tmp_path):
    # An undefined layer is only a warning, and openroad still exits with 0
    path = tmp_path / "undefined_layer.lef"
    path.write_text(mended_case(tmp_path).read_text().replace("LAYER met1 ;", "LAYER metX ;"))
    with pytest.raises(LefCheckError, match="undefined layer"):
        check_lef(path, tmp_path / "run")


def test_lef_without_macro_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(LefCheckError, match="no library cell"):
        check_lef(path, tmp_path / "run")


def test_tech_lef_warnings_are_not_judged(tmp_path, monkeypatch):
    # A technology LEF that warns by itself: the cell's LEF is still judged alone
    kit = tmp_path / "pdk"
    tlef = kit / TECH_LEF
    tlef.parent.mkdir(parents=True)
    text = tech_lef().read_text()
    assert text.rstrip().endswith("END LIBRARY")
    extra_via = "VIA STITCHCELLS_TEST DEFAULT\n  LAYER metX ;\n  RECT -0.1 -0.1 0.1 0.1 ;\nEND STITCHCELLS_TEST\n\n"
    tlef.write_text(text.rstrip()[: -len("END LIBRARY")] + extra_via + "END LIBRARY\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))

    check_lef(mended_case(tmp_path), tmp_path / "good")
    log = (tmp_path / "good" / "openroad.log").read_text()
    assert "[WARNING ODB-0209]" in log, log

    with pytest.raises(LefCheckError, match="LEFPARS-1"):
        check_lef(SEMICOLON_CASE, tmp_path / "bad")


def test_missing_openroad_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(LefCheckError, match="openroad is not on PATH"):
        check_lef(mended_case(tmp_path), tmp_path / "run")


def test_missing_tech_lef_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LefCheckError, match="technology LEF .* does not exist"):
        check_lef(mended_case(tmp_path), tmp_path / "run")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LefCheckError, match="PDK_ROOT"):
        check_lef(mended_case(tmp_path), tmp_path / "run")


def test_empty_lef_folder_fails(tmp_path):
    with pytest.raises(LefCheckError, match="holds no .lef file"):
        built_lefs(tmp_path)
    with pytest.raises(LefCheckError, match="does not exist"):
        built_lefs(tmp_path / "missing")


@pytest.mark.parametrize("home", ["empty", "unset"])
def test_no_home_needed(home, tmp_path, monkeypatch):
    folder = tmp_path / "home"
    folder.mkdir()
    if home == "empty":
        monkeypatch.setenv("HOME", str(folder))
    else:
        monkeypatch.delenv("HOME", raising=False)
    check_lef(mended_case(tmp_path), tmp_path / "run")
    assert not any(folder.iterdir())
