"""Reading figures from ngspice logs"""

import pytest

from meanta import ngspice


def test_figures_known_answer():
    log = "Doing analysis\nlevel = 2.5e-10 from= 1e-6 to= 2e-6\nfs_ua = 7.97\nfs_ua = 8.01\n  error_lsb = 0.25\n"
    found = ngspice.figures(log)
    assert found == {"fs_ua": 8.01, "error_lsb": 0.25}
    assert ngspice.figure(log, "FS_UA") == 8.01


@pytest.mark.parametrize("line", ["fs_ua = nan", "fs_ua = inf", "fs_ua = 7,97", "fs_ua = failed"])
def test_figures_refuse_garbled(line):
    with pytest.raises(RuntimeError):
        ngspice.figures(line + "\n")


def test_missing_figure_fails():
    with pytest.raises(RuntimeError):
        ngspice.figure("no figures here\n", "fs_ua")


def test_run_allows_only_the_named_failed_measures(tmp_path):
    print("a failed measure fails the run unless it is named")
    deck = tmp_path / "measure.sp"
    deck.write_text("* failed measure\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1u 10u\n"
                    "meas tran never when v(a)=2 cross=last\necho \"level = 1.5\"\n.endc\n.end\n")
    assert ngspice.figure(ngspice.run(deck, tmp_path, ["never"]), "level") == 1.5
    with pytest.raises(RuntimeError):
        ngspice.run(deck, tmp_path, ["other"])


def test_redefined_subcircuit_fails(tmp_path):
    print("ngspice keeps the first of two definitions with only a warning, so the run fails")
    deck = tmp_path / "twice.sp"
    deck.write_text("* twice\n.subckt load a b\nr1 a b 1k\n.ends\n.subckt load a b\nr1 a b 2k\n.ends\n"
                    "x1 n 0 load\nv1 n 0 1\n.control\nop\necho \"level = 1\"\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="redefinition"):
        ngspice.run(deck, tmp_path)
