import random

import pytest

from tb.measure import (TRAIN_WAIT_US, WAKE_WAIT_US, BitDelay, WordChecker, fields, is_unknown, pack,
                        sideband_errors, span_us, training_figures, unknown_outputs)
from tb.reference import best_alignment, distance, widest_centre, windows


def test_span_in_microseconds():
    assert span_us(2_500, 13_702_500) == pytest.approx(13.7)
    assert span_us(0, 1_000_000) == pytest.approx(1.0)


@pytest.mark.parametrize("start, end", [(None, 10), (10, None), (2_000, 1_000)])
def test_span_refuses_missing_or_reversed_times(start, end):
    with pytest.raises(ValueError):
        span_us(start, end)


@pytest.mark.parametrize("text, unknown", [("0101", False), ("1", False), ("01x1", True), ("z", True),
                                           ("X000", True), ("0Z", True), ("U", True), ("0-1", True)])
def test_unknown_bits(text, unknown):
    assert is_unknown(text) is unknown


def test_an_x_counts_and_a_known_value_does_not():
    samples = {"rx_valid": ["0", "0", "0"], "rx_data": ["0000", "00x0", "0000"], "busy": ["1", "0", "1"]}
    assert unknown_outputs(samples) == 1
    samples["link_up"] = ["z"]
    assert unknown_outputs(samples) == 2
    assert unknown_outputs({"busy": ["1"], "phase": ["0110"]}) == 0


@pytest.mark.parametrize("samples", [{}, {"busy": []}, {"busy": [""]}])
def test_unknown_count_refuses_missing_samples(samples):
    with pytest.raises(ValueError):
        unknown_outputs(samples)


def test_lane_fields_round_trip():
    codes = [(3 * k + 1) % 32 for k in range(16)]
    word = pack(codes, 5)
    assert fields(word, 5) == codes
    assert fields(0b01_10_11_00, 2, 4) == [0, 3, 2, 1]
    with pytest.raises(ValueError):
        pack([32] + [0] * 15, 5)


def serial_bits(bytes_):
    return [(b >> k) & 1 for b in bytes_ for k in range(8)]


@pytest.mark.parametrize("delay", [0, 1, 7, 8, 9, 16])
def test_bit_delay_moves_the_stream_later(delay):
    rng = random.Random(delay)
    sent = [rng.getrandbits(8) for _ in range(12)]
    line = BitDelay(delay)
    out = serial_bits([line(b) for b in sent])
    assert out[delay:] == serial_bits(sent)[:len(out) - delay]


def test_bit_delay_range():
    with pytest.raises(ValueError):
        BitDelay(17)


def words(count, seed=5):
    rng = random.Random(seed)
    return [rng.getrandbits(256) for _ in range(count)]


def test_checker_follows_a_run_of_words():
    sent = words(40)
    checker = WordChecker()
    for n, word in enumerate(sent):
        checker.sent(n, word)
    checker.received(False)
    for word in sent[3:30]:
        checker.received(True, word)
    assert (checker.checked, checker.errors, checker.runs) == (27, 0, 1)


def test_checker_catches_a_skipped_a_repeated_and_a_torn_word():
    sent = words(40)
    for bad in (sent[7], sent[4], sent[6] ^ (1 << 200), None):
        checker = WordChecker()
        for n, word in enumerate(sent):
            checker.sent(n, word)
        for word in sent[3:6] + [bad]:
            checker.received(True, word)
        assert checker.errors == 1


def test_checker_places_a_new_run_after_valid_drops():
    sent = words(40)
    checker = WordChecker()
    for n, word in enumerate(sent):
        checker.sent(n, word)
    for word in sent[2:8]:
        checker.received(True, word)
    checker.received(False)
    for word in sent[20:25]:
        checker.received(True, word)
    assert (checker.errors, checker.runs) == (0, 2)


def test_checker_masks_a_failed_lane():
    sent = words(10)
    mask = ((1 << 256) - 1) ^ (0xFFFF << 16 * 6)
    checker = WordChecker(mask)
    for n, word in enumerate(sent):
        checker.sent(n, word)
    for word in sent[1:9]:
        checker.received(True, word ^ (0x1234 << 16 * 6))
    assert checker.errors == 0
    checker.received(True, sent[9] ^ 1)
    assert checker.errors == 1


def test_windows_join_across_phases_by_position():
    # N = 24: phase 1 trims 20..31 and phase 2 trims 0..10 are positions 44..58, one window
    codes = {(1, t) for t in range(20, 32)} | {(2, t) for t in range(0, 11)} | {(0, 3), (0, 4)}
    assert sorted(windows(codes, 24)) == [(3, 2), (44, 15)]
    assert widest_centre(codes, 24) == [51.0]


def test_window_joins_across_the_wrap():
    # phase 3 trims 20..31 run to position 103, which is position 7 of the next period
    codes = {(3, t) for t in range(20, 32)} | {(0, t) for t in range(0, 10)} | {(2, 5)}
    assert sorted(windows(codes, 24)) == [(53, 1), (92, 14)]
    assert widest_centre(codes, 24) == [2.5]
    assert distance(95, 2, 24) == 3
    assert distance(2, 95, 24) == 3


def test_widest_window_in_either_order():
    narrow = {(0, t) for t in range(2, 6)}
    wide = {(2, t) for t in range(0, 12)}
    assert widest_centre(narrow | wide, 24) == [53.5]
    wide_first = {(0, t) for t in range(2, 14)}
    narrow_last = {(2, t) for t in range(2, 6)}
    assert widest_centre(wide_first | narrow_last, 24) == [7.5]
    assert widest_centre(set(), 24) is None


def test_equal_windows_are_all_centres():
    codes = {(p, t) for p in range(4) for t in range(4, 14)}
    assert widest_centre(codes, 24) == [8.5, 32.5, 56.5, 80.5]


def test_alignment_finds_the_offset():
    rng = random.Random(2)
    sent = [rng.getrandbits(1) for _ in range(300)]
    assert best_alignment(sent[13:13 + 140], sent) == (13, 0)
    with pytest.raises(ValueError):
        best_alignment(sent[:50], sent)


def test_sideband_steps_in_gray_order_or_to_idle():
    assert sideband_errors(["00", "01", "11", "10", "00", "01", "11", "00"]) == []
    assert sideband_errors(["00", "11"]) == ["00 to 11"]
    assert sideband_errors(["00", "01", "11", "10", "01"]) == ["10 to 01"]
    assert sideband_errors(["00", "01", "10"]) == ["01 to 10"]


@pytest.fixture(scope="module")
def tables():
    from pirwave import model

    return model.load_tables("tests/cases/model_tables_tt.json")


def test_reference_passes_the_model_eye_and_no_stuck_lane(tables):
    from tb.reference import code_passes, passing_codes

    passing = passing_codes(tables)
    assert 0 < len(passing) < 128
    phase, trim = sorted(passing)[len(passing) // 2]
    assert code_passes(tables, phase, trim, fault=("window", phase, trim))
    other = next((p, t) for p, t in sorted(passing) if (p, t) != (phase, trim))
    assert not code_passes(tables, *other, fault=("window", phase, trim))
    assert not code_passes(tables, phase, trim, fault="stuck0")
    assert not code_passes(tables, phase, trim, fault="stuck1")


def test_training_figures_pass_the_times_through():
    report = {"figures": {"train_us": 12.899, "wake_us": 1.3209}, "status": {"status": 2, "link_up": 1, "busy": 0}}
    got = training_figures(report)
    assert got["train_us"] == pytest.approx(12.899)
    assert got["wake_us"] == pytest.approx(1.3209)
    assert (got["trained"], got["woken"], got["status"]) == (1, 1, 2)


def test_a_link_that_never_came_up_gives_the_waits():
    got = training_figures({"figures": {"words_checked": 0}, "status": {"status": 4, "link_up": 0, "busy": 0}})
    assert got["train_us"] == TRAIN_WAIT_US == 40.0
    assert got["wake_us"] == WAKE_WAIT_US == 20.0
    assert got["train_us"] > 20.0 and got["wake_us"] > 2.0
    assert (got["trained"], got["woken"], got["status"], got["status_name"]) == (0, 0, 4, "lock time-out")


def test_a_wake_that_missed_gives_its_wait_alone():
    got = training_figures({"figures": {"train_us": 12.9}, "status": {"status": 4}})
    assert (got["train_us"], got["wake_us"], got["trained"], got["woken"]) == (12.9, WAKE_WAIT_US, 1, 0)


@pytest.mark.parametrize("report", [None, [], {"figures": [1]}, {"figures": {"train_us": "12"}},
                                    {"figures": {"wake_us": -1.0}}, {"figures": {"train_us": True}}])
def test_training_figures_refuse_a_garbled_report(report):
    with pytest.raises(ValueError):
        training_figures(report)
