"""Logic bench entry point."""

import argparse
import os
import re
import sys
import time

import numpy

from . import deck, measure, reference, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_NAME = re.compile(r"^\s*\.model\s+(\S+)\s+vm_model\b", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    """The bench could not run to its end."""


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m logic",
                                     description="The encoder in ngspice through d_cosim around vm_model, "
                                                 "against the table's codes, then its reset test in Icarus.")
    parser.add_argument("--model", default=os.path.join("model", "vm_model_tt.mod"),
                        help="the model card, relative to the project root (default %(default)s)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/logic_bench)")
    return parser.parse_args(argv)


def model_name(card):
    try:
        with open(card) as handle:
            found = MODEL_NAME.findall(handle.read())
    except OSError as error:
        raise BenchError(f"cannot read the model card: {error}") from None
    if len(found) != 1:
        raise BenchError(f"{card} holds {len(found)} cards of vm_model, not one")
    return found[0]


def vdd12():
    text = os.environ.get("SIGNOFF_VDD12")
    if not text:
        return 1.2
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD12 is '{text}', not a number") from None
    if not 0.5 < value < 2.0:
        raise BenchError(f"SIGNOFF_VDD12 is {value} V")
    return value


def checks(data, words, wanted):
    """One check a window, every window measured or BenchError."""
    tones_a, tones_b, result = [], [], []
    for k, word in enumerate(words):
        start, stop = deck.measured_part(k)
        try:
            index = measure.window_indices(data["time"], start, stop, deck.STEP)
        except measure.MeasureError as error:
            raise BenchError(f"window {k} ({word}) not measured: {error}") from None
        samples = data["time"][index]
        tones_a.append(measure.demodulate(samples, data["out_a"][index], deck.TONE))
        tones_b.append(measure.demodulate(samples, data["out_b"][index], deck.TONE))
        last = index[-1]
        got = reference.Codes(*(int(round(data[f"{n}_a"][last])) for n in ("si", "sq", "ci", "cq")))
        label = f"window {k} ({word}): copy A {got}, table {wanted[k]}"
        try:
            copies = measure.difference(tones_a[k], tones_b[k], deck.VS / 2)
            hold = None
            if not word.load and not word.reset and k > 0:
                hold = measure.difference(tones_a[k], tones_a[k - 1], deck.VS / 2)
        except measure.MeasureError as error:
            raise BenchError(f"window {k} ({word}) not measured: {error}") from None
        pins = float(numpy.max(data["unknown_a"][index]))
        result.append(measure.Check(label, copies, hold, pins))
    return result


def bench(args):
    started = time.monotonic()
    folder = args.dir or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    rtl = os.path.join(ROOT, "rtl")
    card = args.model if os.path.isabs(args.model) else os.path.join(ROOT, args.model)
    if not os.path.isfile(card):
        raise BenchError(f"no model card {card} (give --model)")
    name = model_name(card)
    supply = vdd12()

    # build the encoder and the model afresh
    say(f"run folder {folder}")
    say("compiling rtl/vm_encoder.sv")
    vvp = run.compile_encoder(rtl, os.path.join(folder, "vm_encoder.vvp"))
    say("compiling model/vm_model.va")
    osdi = run.compile_model(os.path.join(ROOT, "model", "vm_model.va"), os.path.join(folder, "vm_model.osdi"))

    # write and run the deck
    entries = reference.read_table(os.path.join(rtl, "vm_encoder_table.svh"))
    words = list(reference.WORDS)
    wanted = reference.expected(entries, words)
    path = os.path.join(folder, "logic.sp")
    data = os.path.join(folder, "logic.dat")
    deck.write(path, entries, words, vvp, osdi, card, name, data, supply)
    say(f"ngspice: {len(words)} windows of {deck.PERIOD * 1e9:g} ns, card {args.model}")
    run.ngspice(path, folder, data, len(words))

    # compare the copies window by window
    try:
        results = checks(measure.read_data(data, deck.COLUMNS), words, wanted)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    failures = measure.count_failures(results)
    for check in results:
        reasons = check.reasons()
        if reasons:
            say(f"FAIL {check.label}: " + "; ".join(reasons))
    worst_phase = max(abs(check.copies[0]) for check in results)
    worst_gain = max(abs(check.copies[1]) for check in results)
    print(f"failures = {failures}")
    print(f"windows = {len(results)}")
    print(f"phase_delta_max_deg = {worst_phase:.4g}")
    print(f"gain_delta_max_db = {worst_gain:.4g}")
    sys.stdout.flush()

    # run the reset test
    say("reset test in Icarus")
    print(f"reset_unknowns = {run.reset_test(rtl, folder)}")
    say(f"done in {time.monotonic() - started:.0f} s")


def main(argv=None):
    args = arguments(argv)
    try:
        bench(args)
    except (BenchError, run.RunError, reference.ReferenceError, OSError) as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
