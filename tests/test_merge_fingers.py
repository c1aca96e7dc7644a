from pathlib import Path

import pytest

from rioneuron.merge_fingers import MergeError, main, merge

CASE = Path(__file__).resolve().parent / "cases" / "merge_fingers_small.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_merge_by_terminals_and_length():
    text, fingers, count = merge(CASE.read_text())
    assert (fingers, count) == (7, 5)
    merged = devices(text)

    # X0 and X1 are one device of the pair's side with its drain and source either way round
    terminals, sizes = merged["X0"]
    assert terminals == ["tail", "inp", "d1", "tail", "sky130_fd_pr__pfet_01v8"]
    assert float(sizes["w"]) == 30 and sizes["nf"] == "2"
    assert float(sizes["ad"]) == pytest.approx(2.175 + 2.175)     # on tail
    assert float(sizes["as"]) == pytest.approx(2.175 + 1.0)       # on d1
    assert float(sizes["ps"]) == pytest.approx(15.29 + 5)

    # a dummy with every terminal on one net keeps the whole area, split between its sides
    terminals, sizes = merged["X3"]
    assert float(sizes["w"]) == 30
    assert float(sizes["ad"]) + float(sizes["as"]) == pytest.approx(2.175 + 1200 + 2.175 + 2.175)

    # another length is another device
    assert float(merged["X5"][1]["l"]) == 2 and float(merged["X6"][1]["l"]) == 1


def test_fingers_of_another_width_stay_apart():
    text = CASE.read_text().replace(
        "X2 tail inn d2 tail sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.25",
        "X2 tail inn d2 tail sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.25\n"
        "X8 d2 inn tail tail sky130_fd_pr__pfet_01v8 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=10 l=0.25")
    _, fingers, count = merge(text)
    assert (fingers, count) == (8, 6)


def test_other_lines_are_copied():
    text, _, _ = merge(CASE.read_text())
    assert "X7 net_1 vss vss sky130_fd_pr__res_high_po_0p35 l=1" in text
    assert "C0 tail vss 12.5f" in text and "C1 d1 d2 0.4f" in text
    assert text.splitlines()[0].startswith("* made-up")
    assert "merged by rioneuron/merge_fingers.py" in text
    assert text.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("broken", [
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1\n",
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=x\n",
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 pd=1 ps=1 mult=2\n",
    "+ w=1\n",
])
def test_unread_lines_fail(broken):
    text = CASE.read_text().replace(".ends pair", broken + ".ends pair")
    with pytest.raises(MergeError):
        merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
