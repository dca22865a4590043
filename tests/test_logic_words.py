"""Logic testbench words"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_logic_words", ROOT / "tests" / "logic" / "make_logic_words.py")
make_logic_words = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_logic_words)


def test_the_committed_words_are_the_generator_output(tmp_path):
    out = tmp_path / "words.txt"
    make_logic_words.main(["--out", str(out)])
    assert out.read_text() == (ROOT / "tests" / "cases" / "logic_words.txt").read_text()


def test_a_word_packs_reset_both_rings_valid_and_code():
    word_n = [True] + [False] * 13
    word_p = [False] * 13 + [True]
    value = make_logic_words.pack(True, word_n, word_p, True, -3)
    assert value == (1 << 35) | (1 << 21) | (1 << 20) | (1 << 6) | 0b111101
