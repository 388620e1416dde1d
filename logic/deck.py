"""Transient deck of the logic bench."""

from .reference import reset_codes, timeline

TONE = 26e9             # Hz
VS = 0.02               # V, open-circuit source amplitude
PERIOD = 4e-9           # one window, one clock period (250 MHz)
FIRST_EDGE = 0.4e-9     # loading edge of window 0
MEASURED = 13 / TONE    # last 0.5 ns of a window, whole periods of the tone
STEP = 1e-12            # uniform grid of the written data
EDGE = 10e-12           # stimulus edges, 0/1 V
RAMP = 20e-12           # logic pins' rise and fall
DELAY = 1e-12           # each bridge and d_cosim
RESET_FALL = 0.1e-9     # after the window's loading edge
RESET_RISE = 0.4e-9
QT, GT = 8, 16

INPUTS = ["clk", "rst_n", "load"] + [f"ph{b}" for b in range(6, -1, -1)] + [f"amp{b}" for b in range(3, -1, -1)]
OUTPUTS = ["si", "sq"] + [f"ci{b}" for b in range(5, -1, -1)] + [f"cq{b}" for b in range(5, -1, -1)]
TRIM = [f"qt{b}" for b in range(3, -1, -1)] + [f"gt{b}" for b in range(4, -1, -1)]
COLUMNS = ["out_a", "out_b", "si_a", "sq_a", "ci_a", "cq_a", "unknown_a"]


def edge(k):
    return FIRST_EDGE + k * PERIOD


def measured_part(k):
    return edge(k + 1) - MEASURED, edge(k + 1)


def stop_time(words):
    return edge(len(words))


def bit(value, k):
    return (value >> k) & 1


def pin_bits(codes):
    """Levels of OUTPUTS for one set of codes."""
    return [codes.si, codes.sq] + [bit(codes.ci, b) for b in range(5, -1, -1)] + [bit(codes.cq, b) for b in range(5, -1, -1)]


def pwl(levels, ramp):
    """PWL text of (time, level) steps, each a ramp starting at its time."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if level == points[-1][1]:
            continue
        points += [(time, points[-1][1]), (time + ramp, level)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def stimulus(words):
    """0/1 V steps of every encoder input but the clock."""
    word_time = [0.0] + [edge(k) - PERIOD / 2 for k in range(1, len(words))]
    steps = {name: [] for name in INPUTS[1:]}

    # Pulse RST_N after t = 0, because Icarus sees no edge in a level held from the start.
    steps["rst_n"] = [(0.0, 1), (0.05e-9, 0), (0.15e-9, 1)]
    for k, word in enumerate(words):
        if word.reset:
            steps["rst_n"] += [(edge(k) + RESET_FALL, 0), (edge(k) + RESET_RISE, 1)]

    for time, word in zip(word_time, words):
        steps["load"].append((time, int(word.load)))
        for b in range(7):
            steps[f"ph{b}"].append((time, bit(word.p, b)))
        for b in range(4):
            steps[f"amp{b}"].append((time, bit(word.a, b)))
    return steps


def reference_events(entries, words):
    """(time, codes) of copy B, timed as copy A's pins move after an edge or a reset."""
    lag = 2 * DELAY
    events = [(0.0, reset_codes(entries))]
    for k, (word, (loaded, held)) in enumerate(zip(words, timeline(entries, words))):
        events.append((edge(k) + lag, loaded))
        if word.reset:
            events.append((edge(k) + RESET_FALL + EDGE / 2 + lag, held))
    return events


def write(path, entries, words, vvp, osdi, card, model, data, vdd12):
    steps = stimulus(words)
    events = reference_events(entries, words)
    lines = [
        "* logic bench: vm_encoder through d_cosim against the table's codes, around vm_model",
        f".include {card}",
        f".param vdd12={vdd12:g}",
        "",
        "* supply, enable, source and trim at mid-scale",
        "vdd12 vdd12 0 {vdd12}",
        "ven en 0 {vdd12}",
        f"vsp sp 0 sin(0 {VS / 2:g} {TONE:g})",
        f"vsn sn 0 sin(0 {-VS / 2:g} {TONE:g})",
    ]
    for name, level in zip(TRIM, [bit(QT, b) for b in range(3, -1, -1)] + [bit(GT, b) for b in range(4, -1, -1)]):
        lines.append(f"v{name} {name} 0 {'{vdd12}' if level else '0'}")

    # drive the encoder inputs
    lines += ["", "* encoder inputs, 0/1 V: clock edges at 0.5 V on each window's start",
              f"vclk a_clk 0 pulse(0 1 {FIRST_EDGE - EDGE / 2:.6g} {EDGE:g} {EDGE:g} "
              f"{PERIOD / 2 - EDGE:.6g} {PERIOD:g})"]
    for name in INPUTS[1:]:
        lines.append(f"v{name} a_{name} 0 pwl({pwl(steps[name], EDGE)})")

    # run the encoder in Icarus
    analog_in = " ".join(f"a_{n}" for n in INPUTS)
    digital_in = " ".join(f"d_{n}" for n in INPUTS)
    digital_out = " ".join(f"d_{n}" for n in OUTPUTS)
    pins_a = " ".join(f"{n}_a" for n in OUTPUTS)
    pins_b = " ".join(f"{n}_b" for n in OUTPUTS)
    lines += [
        "",
        "* encoder in Icarus, every delay set (XSPICE defaults to 1 ns)",
        f"ain [{analog_in}] [{digital_in}] to_digital",
        f".model to_digital adc_bridge in_low=0.5 in_high=0.5 rise_delay={DELAY:g} fall_delay={DELAY:g}",
        f"aenc [{digital_in}] [{digital_out}] encoder",
        f'.model encoder d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={DELAY:g}',
        f"aout [{digital_out}] [{pins_a}] to_pins",
        f".model to_pins dac_bridge out_low=0 out_high={{vdd12}} out_undef={{vdd12/2}} "
        f"t_rise={RAMP:g} t_fall={RAMP:g}",
    ]

    # hold copy B's codes
    lines += ["", "* copy B: the table's codes, static in each window"]
    bits = [(time, pin_bits(codes)) for time, codes in events]
    for index, name in enumerate(OUTPUTS):
        levels = [(time, vdd12 * levels[index]) for time, levels in bits]
        lines.append(f"v{name}_b {name}_b 0 pwl({pwl(levels, RAMP)})")

    # place both copies
    trim = " ".join(TRIM)
    lines += [
        "",
        "* two copies of the model",
        f"na sp sn outp_a outn_a {pins_a} {trim} en vdd12 0 {model}",
        f"nb sp sn outp_b outn_b {pins_b} {trim} en vdd12 0 {model}",
    ]

    # Probe copy A's codes and count its pins at mid-supply. The model reads such a pin as 0, so an
    # unknown encoder output would otherwise pass wherever the table holds a 0.
    weights_ci = " + ".join(f"{2 ** b}*v(ci{b}_a)" for b in range(5, -1, -1))
    weights_cq = " + ".join(f"{2 ** b}*v(cq{b}_a)" for b in range(5, -1, -1))
    middle = " + ".join(f"v({n}_a)*({vdd12:g} - v({n}_a))" for n in OUTPUTS)
    lines += [
        "",
        "* copy A's codes, and its pins between the rails (1 for each pin at mid-supply)",
        f"bsi si_code 0 v=v(si_a)/{vdd12:g}",
        f"bsq sq_code 0 v=v(sq_a)/{vdd12:g}",
        f"bci ci_code 0 v=({weights_ci})/{vdd12:g}",
        f"bcq cq_code 0 v=({weights_cq})/{vdd12:g}",
        f"bunknown unknown 0 v=4*({middle})/{vdd12 ** 2:g}",
    ]

    stop = stop_time(words)
    lines += [
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(si_code) v(sq_code) v(ci_code) v(cq_code) v(unknown)",
        f"tran {STEP:g} {stop:.6g} 0 {STEP / 2:g}",
        "linearize",
        "let out_a = v(outp_a) - v(outn_a)",
        "let out_b = v(outp_b) - v(outn_b)",
        "let si_a = v(si_code)",
        "let sq_a = v(sq_code)",
        "let ci_a = v(ci_code)",
        "let cq_a = v(cq_code)",
        "let unknown_a = v(unknown)",
        f"wrdata {data} {' '.join(COLUMNS)}",
        f"echo logic_windows_written = {len(words)}",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
