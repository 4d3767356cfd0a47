# ngspice log tests

import pytest

from linquad import ngspice


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-20: trouble with node \"x\"",
])
def test_failed_lines(line):
    assert ngspice.FAILURES.search(line)


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Starting source stepping",
    "Note: Dynamic gmin stepping completed",
    "error = 1.5e-3",
])
def test_lines_that_pass(line):
    assert not ngspice.FAILURES.search(line)


@pytest.mark.parametrize("deck", ["op\n", "  ac lin 1 500k 500k\n", "dc vdd 0 1 0.1\n"])
def test_steady_analyses(deck):
    assert ngspice.STEADY_ANALYSIS.search("* title\n.control\n" + deck + ".endc\n")


def test_transient_alone_is_not_steady():
    assert not ngspice.STEADY_ANALYSIS.search("* title\n.control\ntran 1n 1u\n.endc\n")


def fake_ngspice(folder, log):
    """Put an ngspice on PATH that prints log and exits 0."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{log}\nLOG\n")
    script.chmod(0o755)
    return folder


def test_failed_operating_point_fails_a_steady_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'Warning: source stepping failed')}:/usr/bin:/bin")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* title\n.control\nop\n.endc\n.end\n", tmp_path, "deck")


def test_failed_operating_point_passes_a_transient(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, 'Warning: source stepping failed')}:/usr/bin:/bin")
    ngspice.run("* title\n.control\ntran 1n 1u\n.endc\n.end\n", tmp_path, "deck")
