# Phase noise plot replay tests

import pytest

from benches import decks
from tools import plot_noise


def test_replay_reads_the_log(tmp_path):
    print("a replayed deck returns the log it left")
    (tmp_path / "run.log").write_text("tank 1 2 3\n")
    result = plot_noise.replay(tmp_path, 5)
    assert result.returncode == 0
    assert result.stdout == "tank 1 2 3\n"


def test_replay_without_log_fails(tmp_path):
    print("a deck with no log cannot be replayed")
    with pytest.raises(decks.RunLimit, match="missing"):
        plot_noise.replay(tmp_path, 5)
