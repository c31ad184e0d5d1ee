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


def divider(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\n.param vdd=1.8\nvdd top 0 {vdd}\nr1 top mid 1k\nr2 mid 0 3k\n.end\n")
    return deck


def test_session_keeps_the_circuit_between_batches(tmp_path):
    print("two operating points in one session, the second after the supply is altered")
    with ngspice.Session(divider(tmp_path), tmp_path) as session:
        first = ngspice.figure(session.send(["op", "let level = v(mid)", 'echo "level = $&level"']), "level")
        second = ngspice.figure(session.send(["alter vdd dc=1.0", "op", "let level = v(mid)", 'echo "level = $&level"']), "level")
    assert (first, second) == (pytest.approx(1.35), pytest.approx(0.75))
    assert (tmp_path / "divider.log").read_text().count("Doing analysis") == 2


@pytest.mark.parametrize("command", ["alter vnone dc=1", "let level = v(none)"])
def test_session_fails_on_an_error(tmp_path, command):
    print(f"'{command}' names nothing in the circuit, so the batch fails")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        with ngspice.Session(divider(tmp_path), tmp_path) as session:
            session.send(["op", command])


def test_session_fails_when_ngspice_ends(tmp_path):
    print("a session whose ngspice quits before the marker fails")
    with pytest.raises(RuntimeError, match="ended"):
        with ngspice.Session(divider(tmp_path), tmp_path) as session:
            session.send(["quit"])


def test_operating_point_reads_every_node(tmp_path):
    print("a divider with a subcircuit: node voltages by name, inner nodes by their path, branch currents kept")
    deck = tmp_path / "raw.sp"
    deck.write_text("* raw\nv1 a 0 1.8\nr1 a b 1k\nx1 b sub\n.subckt sub p\nr1 p q 1k\nr2 q 0 1k\n.ends\n"
                    ".control\nop\nset filetype=ascii\nwrite raw.raw\n.endc\n.end\n")
    ngspice.run(deck, tmp_path)
    found = ngspice.operating_point(tmp_path / "raw.raw")
    assert found["a"] == pytest.approx(1.8) and found["b"] == pytest.approx(1.2) and found["x1.q"] == pytest.approx(0.6)
    assert found["i(v1)"] == pytest.approx(-0.6e-3, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["garbled\n", "Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n",
                                  "Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\t1.0\n 1\t2.0\n"])
def test_operating_point_refuses_other_files(tmp_path, text):
    print("a garbled file, a missing value and a sweep of two points all fail")
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        ngspice.operating_point(path)
