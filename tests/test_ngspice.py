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
