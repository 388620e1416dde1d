"""make typ on a fresh clone"""

import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("code_si", "code_sq", "code_ci", "code_cq", "gain_26_db", "phase_26_deg", "gain_min_db")
MINUTES = 15
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def git(*args, cwd=ROOT, **kwargs):
    return subprocess.run(["git", *args], cwd=cwd, check=True, capture_output=True, **kwargs).stdout


def test_make_typ_on_fresh_clone(tmp_path, capsys):
    def step(text):
        with capsys.disabled():
            print(f"\nfresh clone: {text}", flush=True)

    # check the tools
    for tool in ("git", "make", "iverilog", "vvp", "ngspice", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH: make typ needs it"
    layout_python = os.environ.get("PYTHON_EXE", "python3")
    found = subprocess.run([layout_python, "-c", "import klayout.db"], capture_output=True)
    assert found.returncode == 0, f"{layout_python} has no klayout module: the core cannot be drawn"

    # clone the committed tree
    clone = tmp_path / "clone" / "noon-vector"
    step(f"cloning {ROOT} into {clone}")
    git("clone", "-q", str(ROOT), str(clone))

    # add the uncommitted changes
    patch = git("diff", "--binary", "HEAD")
    if patch:
        step(f"applying {len(git('diff', '--name-only', 'HEAD').split())} changed files")
        git("apply", "--whitespace=nowarn", cwd=clone, input=patch)
    for name in git("ls-files", "--others", "--exclude-standard", "-z").decode().split("\0"):
        if name:
            step(f"copying new file {name}")
            (clone / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, clone / name)
    assert not (clone / "build").exists()

    # run make typ with an empty HOME
    # Drop the calling make's flags (make test runs this), so that its options and job server
    # do not reach the clone's run.
    home = tmp_path / "home"
    home.mkdir()
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["HOME"] = str(home)
    step(f"running make typ with HOME={home}")
    start = time.monotonic()
    make = subprocess.Popen(["make", "typ"], cwd=clone, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True)
    watchdog = threading.Timer(MINUTES * 60, os.killpg, (make.pid, signal.SIGKILL))
    watchdog.start()
    lines = []
    try:
        for line in make.stdout:
            lines.append(line.rstrip("\n"))
            with capsys.disabled():
                print(f"  {lines[-1]}", flush=True)
        status = make.wait()
    finally:
        watchdog.cancel()
    seconds = time.monotonic() - start
    step(f"make typ ended with status {status} after {seconds:.0f} s")

    # check the status and the figures
    log = "\n".join(lines)
    assert seconds < MINUTES * 60, f"make typ was stopped after {MINUTES} minutes:\n{log}"
    assert status == 0, f"make typ failed on a fresh clone:\n{log}"
    printed = [line for line in lines if line.startswith("typ tt:")]
    assert printed, f"make typ printed no figures of the typ bench:\n{log}"
    for name in FIGURES:
        assert re.search(rf"\b{name}=({NUMBER})(,|$)", printed[-1]), f"{name} is missing from: {printed[-1]}"
