"""The encoder's behaviour in Icarus, through tools/encoder_codes.py, and its generated table."""
import cmath
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from tools import encoder_codes as ec
from tools import gen_table

ROOT = ec.ROOT
SYNTHETIC = os.path.join(ROOT, "tests", "cases", "slice_sweep_synthetic.csv")
CODES = ("si", "sq", "ci", "cq")


def outs(record):
    return {k: record[k] for k in CODES}


def test_reset_leaves_no_unknown_output():
    """The reset test: before reset the flops are unknown (so the check can see x), after it none is."""
    before, after = ec.run(["P", "R"])
    assert "x" in "".join(before["raw"].values()).lower(), "the bench cannot show an unknown output"
    bad = {k: v for k, v in after["raw"].items() if re.search(r"[xz]", v, re.I)}
    assert not bad, f"unknown outputs after reset: {bad}"


def test_reset_gives_reference_state():
    """Reset, also after other states were loaded, gives p = 0, a = 0: both signs positive, I at 63."""
    rec = ec.run(["R", "L 80 7", "R", "L 0 0"])
    assert outs(rec[0]) == dict(si=0, sq=0, ci=63, cq=0)
    assert outs(rec[2]) == outs(rec[0])
    assert outs(rec[3]) == outs(rec[0])


def test_load_takes_word_on_clock_edge():
    rec = ec.run(["R", "L 16 0", "L 48 3", "L 127 15"])
    assert outs(rec[1]) != outs(rec[0])
    assert outs(rec[2]) != outs(rec[1])
    assert outs(rec[3]) != outs(rec[2])
    assert [outs(r) for r in rec[1:]] == ec.codes([(16, 0), (48, 3), (127, 15)])


def test_word_without_load_changes_nothing():
    rec = ec.run(["R", "L 16 0", "W 48 5", "W 100 15", "P", "L 48 5"])
    held = outs(rec[1])
    assert outs(rec[2]) == held and outs(rec[3]) == held and outs(rec[4]) == held
    assert outs(rec[5]) != held


def test_quadrants_turn_the_first_quadrant_pair():
    """p + 32 is the entry turned by 90 deg: I and Q codes swap and the signs follow j*V."""
    states = [(p, a) for a in range(16) for p in range(128)]
    got = dict(zip(states, ec.codes(states)))
    entries = read_table(ec.TABLE)
    for a in range(16):
        for p in range(32):
            nq = entries[a * 32 + p][0]
            q0 = got[(p, a)]
            assert (q0["si"], q0["sq"]) == (0, nq)
            assert got[(p + 32, a)] == dict(si=1 - nq, sq=0, ci=q0["cq"], cq=q0["ci"])
            assert got[(p + 64, a)] == dict(si=1, sq=1 - nq, ci=q0["ci"], cq=q0["cq"])
            assert got[(p + 96, a)] == dict(si=nq, sq=1, ci=q0["cq"], cq=q0["ci"])


def leading_sweep(path):
    """A stand-in slice whose phase leads by up to 4 deg at mid codes, as a degenerated pair does."""
    with open(path, "w") as fh:
        fh.write("code,re,im\n")
        for c in range(64):
            g = (c + 0.25) / 63.25 * cmath.exp(1j * math.radians(4.0 * math.sin(math.pi * c / 63)))
            fh.write(f"{c},{g.real:.6f},{g.imag:.6f}\n")


def test_quadrants_of_a_flipped_entry_by_vector(tmp_path, monkeypatch):
    """A flipped entry turned by the encoder is j^q times V1 = G(ci1) - j*G(cq1)."""
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for name in ("vm_encoder.sv", "tb_codes.sv"):
        shutil.copy(os.path.join(ec.RTL, name), rtl / name)
    leading_sweep(tmp_path / "lead.csv")
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_table.py"), str(tmp_path / "lead.csv"),
                    str(rtl / "vm_encoder_table.svh")], check=True, capture_output=True)
    monkeypatch.setattr(ec, "RTL", str(rtl))
    monkeypatch.setattr(ec, "SOURCES", [str(rtl / "vm_encoder.sv"), str(rtl / "tb_codes.sv")])
    entries = read_table(rtl / "vm_encoder_table.svh")
    flipped = [i for i, (nq, ci, cq) in sorted(entries.items()) if nq == 1 and ci != cq]
    assert flipped, "the leading stand-in should need the Q sign bit near p = 0"
    p, a = flipped[0] % 32, flipped[0] // 32
    _, ci1, cq1 = entries[flipped[0]]
    gain = {ci1: 3.0, cq1: 0.5}      # unequal, so a swap or a sign shows
    v1 = gain[ci1] - 1j * gain[cq1]
    for q in range(4):
        c = ec.codes([(p + 32 * q, a)])[0]
        v = (1 - 2 * c["si"]) * gain[c["ci"]] + 1j * (1 - 2 * c["sq"]) * gain[c["cq"]]
        assert abs(v - (1j ** q) * v1) < 1e-9, f"quadrant {q}: {c} gives {v}, want {(1j ** q) * v1}"


def read_table(path):
    entries = {}
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*9'd(\d+)\s*:\s*vm_table = \{1'd([01]), 6'd(\d+)\s*, 6'd(\d+)\s*\};", line)
            if m:
                idx, nq, ci, cq = (int(x) for x in m.groups())
                assert idx not in entries, f"index {idx} twice"
                entries[idx] = (nq, ci, cq)
    return entries


def test_table_entries_in_range_and_complete():
    entries = read_table(ec.TABLE)
    assert sorted(entries) == list(range(512))
    assert all(0 <= c <= 63 for entry in entries.values() for c in entry[1:])
    assert entries[0] == (0, 63, 0), "p = 0, a = 0 is the reference vector G(63) + j*G(0)"


def test_table_matches_encoder():
    """The RTL reads the table as {a, p} -> {ci, cq} for the first quadrant."""
    entries = read_table(ec.TABLE)
    states = [(p, a) for a in (0, 5, 15) for p in range(32)]
    for (p, a), c in zip(states, ec.codes(states)):
        assert (c["sq"], c["ci"], c["cq"]) == entries[a * 32 + p]


def test_table_is_generated_from_the_input_it_names(tmp_path):
    """The committed table is what the generator makes from the sweep its first line names."""
    with open(ec.TABLE) as fh:
        first = fh.readline()
    m = re.match(r"// GENERATED by tools/gen_table\.py from (\S+): do not edit", first)
    assert m, f"first line does not name the generator and its input: {first!r}"
    out = tmp_path / "table.svh"
    subprocess.run([sys.executable, "tools/gen_table.py", m.group(1), str(out)], cwd=ROOT, check=True,
                   capture_output=True)
    with open(ec.TABLE) as fh:
        assert out.read_text() == fh.read(), "rtl/vm_encoder_table.svh is out of date: regenerate it"


def test_generator_inverts_the_synthetic_sweep():
    g = gen_table.read_sweep(SYNTHETIC)
    table, a0, phi0 = gen_table.invert(g)
    s = gen_table.summary(g, table, a0, phi0)
    assert 7.0 <= s["atten_a15_db"] <= 8.0          # the row's window is 6.5 to 8.5 dB
    assert s["ratio_table_atten_a15_db"] < 6.5      # a ratio table misses the window on this sweep
    assert s["rms_phase_a0_deg"] < 0.6              # the quantisation's share of the phase budget
    assert 1.0 <= s["step_min_a0_deg"] and s["step_max_a0_deg"] <= 4.6
    assert s["states_outside_amp_bound"] == 0


def test_generator_refuses_a_bad_sweep(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("code,re,im\n0,1,0\n1,2,0\n")
    r = subprocess.run([sys.executable, "tools/gen_table.py", str(bad), str(tmp_path / "t.svh")], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "need all of 0..63" in r.stderr


def test_cli_writes_params(tmp_path):
    out = tmp_path / "codes.inc"
    subprocess.run([sys.executable, "-m", "tools.encoder_codes", "--states", "0,0", "48,3", "--out", str(out)],
                   cwd=ROOT, check=True)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* GENERATED")
    c = ec.codes([(0, 0), (48, 3)])
    assert lines[-2] == f".param st0_0_si={c[0]['si']} st0_0_sq={c[0]['sq']} st0_0_ci={c[0]['ci']} st0_0_cq={c[0]['cq']}"
    assert lines[-1] == f".param st48_3_si={c[1]['si']} st48_3_sq={c[1]['sq']} st48_3_ci={c[1]['ci']} st48_3_cq={c[1]['cq']}"


def test_missing_iverilog_fails_loudly(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ec.EncoderError, match="iverilog"):
        ec.codes([(0, 0)])


def test_bad_state_is_refused():
    with pytest.raises(ValueError):
        ec.codes([(128, 0)])


def test_compile_error_fails_loudly(monkeypatch, tmp_path):
    broken = tmp_path / "vm_encoder.sv"
    broken.write_text("`timescale 1ns/1ps\nmodule vm_encoder(input logic clk; endmodule\n")
    monkeypatch.setattr(ec, "SOURCES", [str(broken), ec.SOURCES[1]])
    with pytest.raises(ec.EncoderError, match="iverilog failed"):
        ec.codes([(0, 0)])
