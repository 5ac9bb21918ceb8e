import os

import pytest

from benches.sscg import run_cache, spice
from benches.sscg.measure import MeasurementError

DECK = """divider with an output file
.include corner.spice
.param top = 2k
V1 a 0 {vdd}
R1 a b {top}
R2 b 0 1k
.control
op
let vb = v(b)
print vb
wrdata out.txt v(b)
.endc
.end
"""


def models(folder, comment="* ss", resistance="1k"):
    """A stand-in models header and the corner.spice that includes it by its own absolute path."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"{comment}\n.param vdd = 1.5\n.param unused = {resistance}\n")
    run = folder / "run"
    run.mkdir(exist_ok=True)
    (run / "corner.spice").write_text(f".include {header}\n")
    return run


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    return tmp_path / "cache"


def simulate(folder, deck=DECK):
    return spice.simulate("divider", folder, deck, ["vb"], minutes=1)


def test_a_second_run_on_the_same_content_takes_the_first(tmp_path, cache, capsys):
    first = models(tmp_path / "first", comment="* ss")
    second = models(tmp_path / "second", comment="* ss temp=125")
    figures, _ = simulate(first)
    assert figures["vb"] == pytest.approx(0.5)
    assert "s CPU, " in capsys.readouterr().out
    (first / "out.txt").unlink()

    again, _ = simulate(second)
    printed = capsys.readouterr().out
    assert "the same deck, models and cells as" in printed and str(first) in printed
    assert again == figures
    assert (second / "out.txt").is_file()
    assert (second / "run.log").read_text() == (first / "run.log").read_text()


def test_one_changed_byte_in_an_included_file_runs_again(tmp_path, cache, capsys):
    first = models(tmp_path / "first", resistance="1k")
    second = models(tmp_path / "second", resistance="2k")
    simulate(first)
    capsys.readouterr()
    simulate(second)
    assert "the same deck" not in capsys.readouterr().out


def test_a_changed_parameter_or_seed_file_runs_again(tmp_path, cache, capsys):
    first = models(tmp_path / "first")
    simulate(first)
    capsys.readouterr()
    changed = models(tmp_path / "changed")
    figures, _ = simulate(changed, DECK.replace("top = 2k", "top = 1k"))
    assert "the same deck" not in capsys.readouterr().out
    assert figures["vb"] == pytest.approx(0.75)
    seeded = models(tmp_path / "seeded")
    (seeded / "seed.spice").write_text(".option seed=3\n")
    simulate(seeded)
    assert "the same deck" not in capsys.readouterr().out


def test_a_failed_run_is_not_kept(tmp_path, cache, capsys):
    broken = DECK.replace("op\n", "op\nquit 3\n")
    with pytest.raises(MeasurementError):
        simulate(models(tmp_path / "first"), broken)
    with pytest.raises(MeasurementError):
        simulate(models(tmp_path / "second"), broken)
    assert capsys.readouterr().out.count("s CPU, ") == 2


def test_an_incomplete_entry_runs_again(tmp_path, cache, capsys):
    first = models(tmp_path / "first")
    simulate(first)
    for record in cache.rglob("record.json"):
        record.write_text("{garbled")
    capsys.readouterr()
    figures, _ = simulate(models(tmp_path / "second"))
    assert "the same deck" not in capsys.readouterr().out
    assert figures["vb"] == pytest.approx(0.5)


def test_a_missing_include_is_not_keyed(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text(DECK)
    with pytest.raises(run_cache.Unkeyed):
        run_cache.run_key(folder, "deck.sp", os.environ)
