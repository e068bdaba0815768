from pathlib import Path

import pytest

from flow.spef import SpefError, check, check_file, splits

CASES = Path(__file__).parent / "cases"
WHOLE = (CASES / "flow_spef_whole.spef").read_text()
SPLIT = (CASES / "flow_spef_split.spef").read_text()
HEADER = WHOLE[:WHOLE.index("*D_NET")]
CUT_OFF = ["_22435_:A", "_22436_:D", "_22507_:A", "_22508_:B"]


def lines(text):
    return text.splitlines(keepends=True)


def changed(text, old, new):
    assert old in text
    return text.replace(old, new)


def test_whole_nets_pass():
    assert check(lines(WHOLE)) == 4
    assert check_file(CASES / "flow_spef_whole.spef") == 4


def test_net_split_at_a_via_fails_with_its_name():
    found, count = splits(lines(SPLIT))
    assert count == 4
    assert len(found) == 1
    assert found[0].net == "net2433"
    assert found[0].pieces == 2
    assert found[0].source == "fanout2434:X"
    assert found[0].cut == CUT_OFF
    with pytest.raises(SpefError, match="net2433 is in 2 pieces"):
        check_file(CASES / "flow_spef_split.spef")


def test_split_is_found_whichever_order_the_pins_come_in():
    driver = "*I *3:X O *D sg13g2_buf_8\n"
    loads = "*I *8:A I *D sg13g2_inv_1\n"
    reordered = changed(changed(SPLIT, driver, ""), loads, loads + driver)
    found, _ = splits(lines(reordered))
    assert [(split.net, split.source, split.cut) for split in found] == [("net2433", "fanout2434:X", CUT_OFF)]


def test_split_net_is_found_first_or_last_in_the_file():
    start = SPLIT.index("*D_NET *2 ")
    end = SPLIT.index("*END", start) + len("*END\n")
    body = SPLIT[start:end]
    rest = SPLIT[:start] + SPLIT[end:]
    first = rest.replace(HEADER, HEADER + body + "\n")
    last = rest + "\n" + body
    for text in (first, last):
        found, count = splits(lines(text))
        assert count == 4
        assert [split.net for split in found] == ["net2433"]


def test_lone_pin_without_resistors_passes():
    text = HEADER + "*D_NET *13 0.0\n*CONN\n*I *12:Y O *D sg13g2_inv_1\n*END\n"
    assert check(lines(text)) == 1


def test_load_without_a_resistor_path_fails():
    text = changed(WHOLE, "3 *2:2 *8:A 3.1\n", "")
    found, _ = splits(lines(text))
    assert [(split.net, split.cut) for split in found] == [("net2433", ["_21000_:A"])]


def test_floating_piece_of_wire_fails():
    text = changed(WHOLE, "12 *2:3 *9:4 0.00031\n", "12 *2:3 *9:4 0.00031\n13 *2:6 0.00050\n")
    found, _ = splits(lines(text))
    assert [(split.net, split.pieces, split.cut) for split in found] == [("net2433", 2, [])]
    with pytest.raises(SpefError, match="a piece of wire"):
        check(lines(text))


def test_net_without_a_driver_fails():
    text = changed(WHOLE, "*I *3:X O *D sg13g2_buf_8", "*I *3:X I *D sg13g2_buf_8")
    with pytest.raises(SpefError, match="net2433 has no driver"):
        check(lines(text))


def test_port_driving_a_net_counts_as_its_driver():
    text = changed(WHOLE, "*P *1 I *C 0.0 470.4\n*I", "*P *1 O *C 0.0 470.4\n*I")
    with pytest.raises(SpefError, match="rst_n has no driver"):
        check(lines(text))


def test_every_split_net_is_named():
    text = changed(SPLIT, "2 *9:4 *12:A 6.0\n", "")
    with pytest.raises(SpefError) as failed:
        check(lines(text))
    assert "2 of 4 nets" in str(failed.value)
    assert "net2433" in str(failed.value) and "_09120_" in str(failed.value)


@pytest.mark.parametrize("text", [
    (CASES / "flow_spef_garbled.spef").read_text(),
    "",
    "*D_NET *2 0.1\n*CONN\n*I *3:X O\n*END\n",
    HEADER,
    WHOLE[:WHOLE.rindex("*END")],
    changed(WHOLE, "*D_NET *9 ", "*D_NET *2 "),
    changed(WHOLE, "2 *9:4 *12:A 6.0", "2 *9:4 *2:5 6.0"),
    changed(WHOLE, "1 *3:X *2:1 1.8", "1 *3:X *40:1 1.8"),
    changed(WHOLE, "*D_NET *9 0.00380", "*R_NET *9 0.00380"),
    changed(WHOLE, "*I *12:A I", "*I *12:A X"),
    changed(WHOLE, "2 *1:1 0.00150", "2 *1:1 many"),
    changed(WHOLE, "*END\n\n*D_NET *9", "\n*D_NET *9"),
    changed(WHOLE, "*CONN\n*I *12:Y O *D sg13g2_inv_1\n", "*CONN\n"),
])
def test_garbled_spef_fails(text):
    with pytest.raises(SpefError):
        check(lines(text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpefError):
        check_file(tmp_path / "6_final.spef")
