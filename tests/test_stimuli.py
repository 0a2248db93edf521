"""The committed bench stimuli (benches/inc/) equal a fresh run of their generator,
and the words have the counts the column bench expects."""
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_stimuli as g  # noqa: E402

UNITS = {"n": 1e-9, "p": 1e-12, "": 1.0}


def pwl_times(text):
    """Time points, in seconds, of every pwl(...) source in a stimulus file."""
    out = {}
    for line in text.splitlines():
        found = re.match(r"^(V\S+)\s.*pwl\((.*)\)\s*$", line)
        if not found:
            continue
        tokens = re.sub(r"\{[^}]*\}", "L", found.group(2)).split()
        assert all(tok == "L" for tok in tokens[1::2]), line
        times = []
        for tok in tokens[0::2]:
            number = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([np]?)", tok)
            assert number, f"unreadable time {tok!r} in {found.group(1)}"
            times.append(float(number.group(1)) * UNITS[number.group(2)])
        out[found.group(1)] = times
    return out


def test_committed_equal_generated(tmp_path):
    g.main(["--out", str(tmp_path)])
    for name in ("writes.sp", "words.sp", "settle_word.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / "inc" / name).read_text(), name


def test_counts_and_distinct_words():
    words = [g.word(n) for n in range(g.N_FRAMES)]
    assert [g.count(w) for w in words] == list(range(17))
    assert len(set(words)) == 17
    assert g.word(16) == g.WEIGHTS
    assert g.count(g.WEIGHTS ^ 0xFFFF) == 0


@pytest.mark.parametrize("name", ["writes.sp", "words.sp"])
def test_pwl_strictly_increasing_with_50ps_edges(name):
    sources = pwl_times((ROOT / "benches" / "inc" / name).read_text())
    assert len(sources) >= 16
    for source, times in sources.items():
        assert all(b > a for a, b in zip(times, times[1:])), source
        edges = [b - a for a, b in zip(times[1::2], times[2::2])]
        assert edges and all(abs(e - 50e-12) < 1e-15 for e in edges), source


def test_late_edges_stay_apart():
    # four significant digits once merged the edges of words after 1 us
    late = [[t for t in times if t > 1e-6] for times in pwl_times(g.words_text()).values()]
    assert sum(len(times) for times in late) >= 16
    for times in late:
        assert all(b - a > 49e-12 for a, b in zip(times, times[1:]))


def test_pwl_refuses_changes_closer_than_an_edge():
    with pytest.raises(ValueError):
        g.pwl([(0, 0), (1000, 1), (1040, 0)])


def test_no_kit_cell_defined_by_the_project():
    # kit cells come from the kit's own netlists, through the sign-off configuration
    files = [*ROOT.glob("cells/*.sp"), *ROOT.glob("benches/*.sp"), *ROOT.glob("benches/inc/*.sp")]
    assert files
    for path in files:
        assert not re.search(r"^\.subckt\s+sg13g2_", path.read_text(), re.M | re.I), path
