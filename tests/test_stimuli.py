"""The committed bench stimuli (benches/inc/) equal a fresh run of their generator,
and the words have the counts the column bench expects."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_stimuli as g  # noqa: E402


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
