"""Logic bench arithmetic."""
import math
import os
import re

import numpy
import pytest

from logic import __main__ as bench
from logic import deck, measure, reference, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "rtl", "vm_encoder_table.svh")
SDC = os.path.join(ROOT, "flow", "vm_encoder.sdc")
JOB_LOGIC = os.path.join(ROOT, "benches", "job_logic.sp")


def vector(codes, gain):
    return (1 - 2 * codes.si) * gain[codes.ci] + 1j * (1 - 2 * codes.sq) * gain[codes.cq]


@pytest.mark.parametrize("entry", [(0, 60, 10), (1, 58, 3)])
def test_rotation_turns_the_entry_by_quadrants(entry):
    nq, ci1, cq1 = entry
    gain = {ci1: 3.0, cq1: 0.5}
    first = gain[ci1] + 1j * (-1) ** nq * gain[cq1]
    for quadrant in range(4):
        turned = vector(reference.rotate(entry, quadrant), gain)
        assert abs(turned - 1j ** quadrant * first) < 1e-12, f"quadrant {quadrant}"


def test_rotation_of_known_words():
    entries = {5: (0, 60, 10), 64: (1, 58, 0)}
    assert reference.codes(entries, 5, 0) == reference.Codes(0, 0, 60, 10)
    assert reference.codes(entries, 37, 0) == reference.Codes(1, 0, 10, 60)
    assert reference.codes(entries, 69, 0) == reference.Codes(1, 1, 60, 10)
    assert reference.codes(entries, 101, 0) == reference.Codes(0, 1, 10, 60)

    # Q sign bit set: p = 0 at a = 2 leads with its Q sign swapped
    assert reference.codes(entries, 0, 2) == reference.Codes(0, 1, 58, 0)
    assert reference.codes(entries, 32, 2) == reference.Codes(0, 0, 0, 58)
    assert reference.codes(entries, 64, 2) == reference.Codes(1, 0, 58, 0)
    assert reference.codes(entries, 96, 2) == reference.Codes(1, 1, 0, 58)


def test_committed_table_reads_whole():
    entries = reference.read_table(TABLE)
    assert len(entries) == 512
    assert reference.reset_codes(entries) == reference.Codes(0, 0, 63, 0)


def test_table_with_a_missing_entry_fails(tmp_path):
    lines = open(TABLE).read().splitlines()
    garbled = tmp_path / "table.svh"
    garbled.write_text("\n".join(line for line in lines if "9'd77 " not in line) + "\n")
    with pytest.raises(reference.ReferenceError, match="511 entries"):
        reference.read_table(garbled)


def test_expected_holds_without_load_and_resets():
    entries = reference.read_table(TABLE)
    words = [reference.Word(40, 3), reference.Word(90, 7, False), reference.Word(12, 9, True, True),
             reference.Word(70, 1, False), reference.Word(70, 1)]
    held = reference.codes(entries, 40, 3)
    assert reference.expected(entries, words) == [held, held, reference.reset_codes(entries),
                                                  reference.reset_codes(entries),
                                                  reference.codes(entries, 70, 1)]


def test_word_sequence_covers_the_plan():
    entries = reference.read_table(TABLE)
    words = reference.WORDS
    assert 40 <= len(words) <= 60
    assert sum(word.reset for word in words) == 1
    pairs = {(first.p, second.p, first.a) for first, second in zip(words, words[1:])}
    for low, high in [(31, 32), (63, 64), (95, 96), (127, 0)]:
        for a in (0, 3):
            assert (low, high, a) in pairs and (high, low, a) in pairs, f"{low}/{high} at a = {a}"

    # every word with LOAD low would move the output if it were loaded
    held = reference.expected(entries, words)
    for k, word in enumerate(words):
        if not word.load:
            assert reference.codes(entries, word.p, word.a) != held[k], f"window {k}"


def test_windows_run_at_the_encoder_clock():
    period = re.search(r"^set clk_period (\S+)$", open(SDC).read(), re.MULTILINE)
    window = re.search(r"^\.param jl_tw = (\S+)n\s", open(JOB_LOGIC).read(), re.MULTILINE)
    assert period and window, "no clock period in the SDC or no window in job_logic.sp"
    assert deck.PERIOD == pytest.approx(float(period.group(1)) * 1e-9)
    assert deck.PERIOD == pytest.approx(float(window.group(1)) * 1e-9)


def test_word_changes_at_the_falling_edge_and_settles_before_the_measure():
    words = [reference.Word(0, 0), reference.Word(40, 3), reference.Word(100, 9)]
    steps = deck.stimulus(words)
    assert [time for time, _ in steps["ph3"]] == pytest.approx([0.0, deck.edge(1) - deck.PERIOD / 2,
                                                                deck.edge(2) - deck.PERIOD / 2])
    for k in range(len(words)):
        start, stop = deck.measured_part(k)
        assert stop == pytest.approx(deck.edge(k + 1))
        assert (stop - start) * deck.TONE == pytest.approx(round((stop - start) * deck.TONE))
        assert start - deck.edge(k) > deck.PERIOD / 2


def sampled_tone(amplitude, phase, start=3.7e-9, offset=0.0, harmonic=0.0):
    time = start + deck.STEP * numpy.arange(int(round(deck.MEASURED / deck.STEP)))
    w = 2 * math.pi * deck.TONE
    value = offset + amplitude * numpy.cos(w * time + math.radians(phase)) + harmonic * numpy.cos(2 * w * time)
    return time, value


@pytest.mark.parametrize("phase", [0.0, 37.5, -120.0, 179.0])
def test_demodulation_of_a_known_sine(phase):
    time, value = sampled_tone(0.0123, phase, offset=0.05, harmonic=0.004)
    tone = measure.demodulate(time, value, deck.TONE)
    assert tone.amplitude == pytest.approx(0.0123, rel=1e-6)
    assert measure.wrap(tone.phase - phase) == pytest.approx(0.0, abs=1e-5)


def test_failure_counted_in_both_orders():
    reference_level = deck.VS / 2
    pairs = [(measure.Tone(0.01, 10.0), measure.Tone(0.01, 10.3)),
             (measure.Tone(0.0100, -40.0), measure.Tone(0.0101, -40.0))]
    for first, second in pairs:
        checks = [measure.Check("a-b", measure.difference(first, second, reference_level)),
                  measure.Check("b-a", measure.difference(second, first, reference_level))]
        assert measure.count_failures(checks) == 2


def test_failure_limits_and_wrap():
    level = deck.VS / 2
    near = measure.difference(measure.Tone(0.01, 179.95), measure.Tone(0.01, -179.95), level)
    assert near[0] == pytest.approx(-0.1)
    checks = [measure.Check("wrapped", near),
              measure.Check("held", (0.0, 0.0), hold=(0.0, 0.06)),
              measure.Check("pins", (0.0, 0.0), pins=1.0),
              measure.Check("nan", (float("nan"), 0.0))]
    assert [bool(check.reasons()) for check in checks] == [False, True, True, True]


def test_data_short_of_a_window_fails():
    time = 1e-9 + deck.STEP * numpy.arange(300)
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.window_indices(time, 1.0e-9, 1.0e-9 + deck.MEASURED, deck.STEP)


def test_garbled_or_missing_data_fails(tmp_path):
    path = tmp_path / "logic.dat"
    header = " time " + " ".join(deck.COLUMNS) + "\n"
    row = " ".join(["1e-12"] * (len(deck.COLUMNS) + 1)) + "\n"
    path.write_text(header + row + row.replace("1e-12", "2e-12", 1)[:-5] + "oops\n")
    with pytest.raises(measure.MeasureError, match="not all numbers"):
        measure.read_data(path, deck.COLUMNS)
    path.write_text(" time out_a\n" + row)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_data(path, deck.COLUMNS)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_data(tmp_path / "absent.dat", deck.COLUMNS)


def test_reset_output_counted_and_checked():
    good = ["OUT before si=x sq=x ci=xxxxxx cq=xxxxxx", "OUT reset si=0 sq=0 ci=111111 cq=000000",
            "OUT cycle si=0 sq=z ci=11x111 cq=000000", "DONE"]
    assert run.count_unknowns("\n".join(good)) == 2
    with pytest.raises(run.RunError, match="unparsed"):
        run.count_unknowns("\n".join(good[:2] + ["OUT cycle si=0 sq=0 ci=111 cq=000000"] + good[3:]))
    with pytest.raises(run.RunError, match="did not finish"):
        run.count_unknowns("\n".join(good[:3]))
    with pytest.raises(run.RunError, match="before reset"):
        run.count_unknowns("\n".join([good[1].replace("reset", "before")] + good[1:]))


def test_reset_test_in_icarus(tmp_path):
    assert run.reset_test(os.path.join(ROOT, "rtl"), str(tmp_path)) == 0


def test_missing_card_or_tool_fails(tmp_path, monkeypatch, capsys):
    assert bench.main(["--model", str(tmp_path / "absent.mod"), "--dir", str(tmp_path)]) == 1
    card = tmp_path / "card.mod"
    card.write_text(".model vm_tt vm_model f0=26e9\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bench.main(["--model", str(card), "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out and "iverilog is not on PATH" in captured.err
