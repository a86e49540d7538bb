import subprocess

import pytest

from tahpixelcharge import records


def fake_run(monkeypatch, code, output):
    def run(command, **_):
        return subprocess.CompletedProcess(command, code, stdout=output, stderr="")
    monkeypatch.setattr(records.subprocess, "run", run)


def test_figures_of_a_clean_run(monkeypatch):
    fake_run(monkeypatch, 0, "hit tt: peak_mv=120.31, return_us=1.06\nrow hit_amplitude, met on the schematic: 120.3 mV\n")
    values, folder, missed = records.signoff_sim("hit", "tt")
    assert values == {"peak_mv": 120.31, "return_us": 1.06}
    assert folder.endswith("tahpixelcharge.sim.hit/spec/hit/tt")
    assert missed == []


def test_a_missed_row_keeps_the_figures(monkeypatch):
    fake_run(monkeypatch, 1, "hit slow: peak_mv=104.48\nrow hit_amplitude, missed on the schematic: 104.5 mV (at least 120) at slow\n")
    values, _, missed = records.signoff_sim("hit", "slow")
    assert values == {"peak_mv": 104.48}
    assert missed == ["hit_amplitude, 104.5 mV (at least 120) at slow"]


@pytest.mark.parametrize("code, output", [
    (1, "model fast: the command of bench model exited with 1\nrow model_agreement, not measured: no value\n"),
    (1, "hit tt: peak_mv=120.3\n"),
    (2, "SIGNOFF ERROR: another run is using build/signoff/tahpixelcharge.sim.model\n"),
    (0, "hit tt: peak_mv=12O.3\n"),
    (0, "nothing printed\n"),
])
def test_a_run_without_sound_figures_fails(monkeypatch, code, output):
    fake_run(monkeypatch, code, output)
    with pytest.raises(records.RecordError):
        records.signoff_sim("hit", "tt")
