# Deck runner: KLU first, Sparse where KLU fails

import os
import stat

import pytest

from benches import decks

DECK = """* solver test
V1 a 0 1
.control
option klu
tran 1p 1n
.endc
.end
"""

# A stand-in for ngspice that fails on a deck asking for KLU and passes otherwise
FAKE = """#!/bin/sh
if grep -q '^ *option klu' "$2"; then
  echo "doAnalyses: TRAN:  Timestep too small"
  exit 0
fi
echo "solver $(grep -o 'option [a-z]*' "$2")"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_failed_klu_run_goes_again_on_sparse(fake_ngspice):
    print("deck runner: a run that aborts on KLU is repeated on Sparse")
    (fake_ngspice / "run.sp").write_text(DECK)
    result = decks.ngspice(fake_ngspice, 1)
    assert "solver option sparse" in result.stdout
    assert "failed on KLU" in result.stdout
    assert "option sparse" in (fake_ngspice / "sparse_run.sp").read_text()
    assert "option klu" in (fake_ngspice / "run.sp").read_text()


def test_deck_without_klu_runs_once(fake_ngspice):
    print("deck runner: a deck on Sparse runs once, as written")
    (fake_ngspice / "run.sp").write_text(DECK.replace("option klu", "option method=trap"))
    result = decks.ngspice(fake_ngspice, 1)
    assert result.stdout.strip() == "solver option method"
    assert not (fake_ngspice / "sparse_run.sp").exists()


def test_missing_deck_fails(fake_ngspice):
    print("deck runner: a missing deck fails")
    with pytest.raises(OSError):
        decks.ngspice(fake_ngspice, 1)


def test_paused_run_is_not_a_failure():
    print("deck runner: a transient paused by 'stop when' and resumed is no failure")
    log = "condition met: stop  when time > 1.84e-07\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert not decks.aborted(log + "doAnalyses: pause requested\n\nsimulation interrupted\n")
    assert decks.aborted(log + "doAnalyses: TRAN:  Timestep too small\n")
    assert decks.aborted("simulation interrupted\n")


def test_failed_measure_is_no_reason_for_sparse():
    print("deck runner: a measure that finds nothing is the deck's own business, not the solver's")
    assert not decks.aborted("Error: measure  span  :  trig  not found\n")
